test_mirror block bench: I_T, I_R, ratio, TI compliance, dump, settling
.option method=gear reltol=1e-4
.include $ROOT/circuits/test_mirror.spice

* ladder node model on TI, dump off
vdd1 vdd1s 0 {vdd}
rdd1 vdd1s vdd1 0.5
vcm1 vcm1s 0 0.25
rcm1 vcm1s vcm1 2
ib1 ib1 0 10u
vdump1 dump1 0 0
x1 vdd1 0 vcm1 ib1 dump1 ti1 tr1 test_mirror
vit1 ladder1 ti1 0
xrl1 vcm1 ladder1 0 rppd w=2.5u l=105.5u b=0
vir1 tr1 tap1 0
xrt1 tap1 vcm1 0 rppd w=2.5u l=249.7u b=0

* TI forced by a source, dump off
vdd2 vdd2s 0 {vdd}
rdd2 vdd2s vdd2 0.5
vcm2 vcm2s 0 0.25
rcm2 vcm2s vcm2 2
ib2 ib2 0 10u
vdump2 dump2 0 0
x2 vdd2 0 vcm2 ib2 dump2 ti2 tr2 test_mirror
vti2 ti2 0 dc 0.19 pwl(0 0.17 1u 0.17 1.001u 0.182)
xrt2 tr2 vcm2 0 rppd w=2.5u l=249.7u b=0

* dumped, no ladder node on TI
vdd3 vdd3s 0 {vdd}
rdd3 vdd3s vdd3 0.5
vcm3 vcm3s 0 0.25
rcm3 vcm3s vcm3 2
ib3 ib3 0 10u
vdump3 dump3 0 {vdd}
x3 vdd3 0 vcm3 ib3 dump3 ti3 tr3 test_mirror
vcm3t vcm3ts 0 0.25
rcm3t vcm3ts vcm3t 2
xrt3 tr3 vcm3t 0 rppd w=2.5u l=249.7u b=0

* dump released onto the ladder node model
vdd4 vdd4s 0 {vdd}
rdd4 vdd4s vdd4 0.5
vcm4 vcm4s 0 0.25
rcm4 vcm4s vcm4 2
ib4 ib4 0 10u
vdump4 dump4 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
x4 vdd4 0 vcm4 ib4 dump4 ti4 tr4 test_mirror
vit4 ladder4 ti4 0
xrl4 vcm4 ladder4 0 rppd w=2.5u l=105.5u b=0
xrt4 tr4 vcm4 0 rppd w=2.5u l=249.7u b=0

.control
* operating point
op
let i_t_ua = i(vit1)*1e6
let i_r_ua = i(vir1)*1e6
let ratio_r_t = i(vir1)/i(vit1)
let v_ti = v(ti1)
let v_tr = v(tr1)
let idd_ua = -i(vdd1)*1e6
let i_t_dump_ua = -i(vcm3)*1e6
let v_ti_dump = v(ti3)
echo "i_t_ua = $&i_t_ua"
echo "i_r_ua = $&i_r_ua"
echo "ratio_r_t = $&ratio_r_t"
echo "v_ti = $&v_ti"
echo "v_tr = $&v_tr"
echo "idd_ua = $&idd_ua"
echo "i_t_dump_ua = $&i_t_dump_ua"
echo "v_ti_dump = $&v_ti_dump"

* TI compliance, I_T against its value at 0.19 V
dc vti2 0.10 0.25 0.001
let itsw = -i(vti2)
let vsw = v(ti2)
let iref = itsw[90]
let r = itsw/iref
let n = length(r)
let k = 0
let last = -1
while k < n
  if abs(r[k]-1) > 0.005
    let last = k
  end
  let k = k + 1
end
let ti_min_v = vsw[last+1]
let err_015_pct = (r[50]-1)*100
let err_025_pct = (r[150]-1)*100
echo "ti_min_v = $&ti_min_v"
echo "err_015_pct = $&err_015_pct"
echo "err_025_pct = $&err_025_pct"

* settling after a 12 mV step on TI and after the dump is released
tran 0.2n 2u
let its = -i(vti2)
meas tran iafter find its at=1.95u
let e2 = abs(its - iafter)/iafter
meas tran e50 find e2 at=1.051u
meas tran e100 find e2 at=1.101u
let step_err_50ns_pct = e50*100
let step_err_100ns_pct = e100*100
let il4 = i(vit4)
meas tran ifinal find il4 at=1.95u
let e4 = abs(il4 - ifinal)/ifinal
meas tran d50 find e4 at=1.05u
meas tran d100 find e4 at=1.1u
let release_err_50ns_pct = d50*100
let release_err_100ns_pct = d100*100
echo "step_err_50ns_pct = $&step_err_50ns_pct"
echo "step_err_100ns_pct = $&step_err_100ns_pct"
echo "release_err_50ns_pct = $&release_err_50ns_pct"
echo "release_err_100ns_pct = $&release_err_100ns_pct"
rusage time
.endc
.end
