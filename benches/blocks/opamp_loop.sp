opamp loop gain with the code-0 network, open-loop gain, slew, code-255 settling and offset

.include $ROOT/circuits/opamp.spice
.option method=gear reltol=1e-4

* loop bench, code-0 network
vdd_a supply_a 0 {vdd}
rdd_a supply_a vdd_a 0.5
vcm_a ref_a 0 0.25
rcm_a ref_a vcm_a 2
iib_a ib_a 0 20u
xamp_a vdd_a 0 vcm_a sum_a out_a ib_a opamp

* tian probe between the op-amp output and its load, ac magnitudes set per run
vprobe out_a load_a dc 0 ac 0
iprobe 0 out_a dc 0 ac 0

xcl_a load_a 0 cap_cmim w=25.8u l=25.8u
xcw_a load_a 0 cap_cmim w=10u l=10u
xrf_a load_a rfs_a 0 rppd w=2.5u l=193u b=0
xsw_a rfs_a vdd_a sum_a 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcf_a load_a sum_a cap_cmim w=10.5u l=10.5u
xcs_a sum_a 0 cap_cmim w=12.9u l=12.9u
iout_a sum_a 0 dc 0

* switched to 1 ohm, this ties the integrator output to its reference inside the op-amp, so the
* correction is zero and the main path is measured alone
rhold_a xamp_a.int2 xamp_a.corrref 1e12

* step bench, code-255 network
vdd_b supply_b 0 {vdd}
rdd_b supply_b vdd_b 0.5
vcm_b ref_b 0 0.25
rcm_b ref_b vcm_b 2
iib_b ib_b 0 20u
xamp_b vdd_b 0 vcm_b sum_b out_b ib_b opamp

xcl_b out_b 0 cap_cmim w=25.8u l=25.8u
xcw_b out_b 0 cap_cmim w=10u l=10u
xrf_b out_b rfs_b 0 rppd w=2.5u l=193u b=0
xsw_b rfs_b vdd_b sum_b 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcf_b out_b sum_b cap_cmim w=10.5u l=10.5u
xcs_b sum_b 0 cap_cmim w=22.4u l=22.4u
xrl_b sum_b vcm_b 0 rppd w=2.5u l=70.8u b=0
istep_b sum_b 0 dc 0 pulse(0 25u 5n 100p 100p 60n 200n)

* slew bench, open loop with 100 mV of overdrive each way
vdd_c supply_c 0 {vdd}
rdd_c supply_c vdd_c 0.5
vcm_c ref_c 0 0.25
rcm_c ref_c vcm_c 2
vin_c drive_c 0 dc 0.15 pulse(0.15 0.35 10n 100p 100p 60n 200n)
rin_c drive_c in_c 2
iib_c ib_c 0 20u
xamp_c vdd_c 0 in_c vcm_c out_c ib_c opamp

xcl_c out_c 0 cap_cmim w=25.8u l=25.8u
xcw_c out_c 0 cap_cmim w=10u l=10u
xrf_c out_c rfs_c 0 rppd w=2.5u l=193u b=0
xsw_c rfs_c vdd_c sum_c 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcf_c out_c sum_c cap_cmim w=10.5u l=10.5u
xcs_c sum_c 0 cap_cmim w=12.9u l=12.9u

.control
save v(out_a) v(sum_a) v(vcm_a) v(load_a) i(vprobe) i(vdd_a) v(out_b) v(out_c)
set bad = 0

* operating point, nulling loop settled and then held
op
let offset = 1e3*(v(vcm_a)-v(sum_a))
let idd = -1e3*i(vdd_a)
let out_dc = v(out_a)
set offset_mv = $&offset
set idd_ma = $&idd
if abs(out_dc-0.25) gt 0.01
  echo "error: code-0 operating point has out = $&out_dc V"
  set bad = 1
end
alter rhold_a = 1
op
let offset = 1e3*(v(vcm_a)-v(sum_a))
set offset_main_mv = $&offset
alter rhold_a = 1e12

* loop gain from tian's two injections
alter @vprobe[acmag] = 1
ac dec 50 1k 20g
set run_v = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1k 20g
let va = {$run_v}.v(out_a)
let ia = {$run_v}.i(vprobe)
let loop = -1/(1-1/(2*(ia*v(out_a)-va*i(vprobe))+va+i(vprobe)))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* the network is passive, so the open-loop gain into the load is the loop gain over v(sum)/v(load).
* gbw is |a| f at 20 MHz and p2 is where the phase of a reaches -135 deg.
let amp = loop*v(load_a)/v(sum_a)
let amp_db = db(amp)
let amp_deg = 180/pi*cph(amp)
let ugf = -1
let phase_ugf = 1
let f180 = -1
let loop_180 = 1
let gain_20meg = -1
let p2 = -1
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf
meas ac f180 when loop_deg=-180 fall=1
meas ac loop_180 find loop_db at=f180
meas ac gain_20meg find amp_db at=20e6
meas ac p2 when amp_deg=-135 fall=1
if ugf gt 0
  let pm = 180+phase_ugf
  set ugf_hz = $&ugf
  set pm_deg = $&pm
else
  set bad = 1
end
if f180 gt 0
  let margin = -loop_180
  set gain_margin_db = $&margin
end
if gain_20meg gt 0
  let gbw = 20e6*10^(gain_20meg/20)
  set gbw_hz = $&gbw
else
  set bad = 1
end
if p2 gt 0
  set p2_hz = $&p2
else
  set bad = 1
end
alter @iprobe[acmag] = 0

* main path's dc gain at out = 0.25, 0.5 and 0.75 V, set by a current out of sum (feedback factor
* 1 at dc), with the nulling integrator held
alter rhold_a = 1
alter @iout_a[dc] = 12.5u
op
let rf = (v(out_a)-v(sum_a))/12.5u
set rf_ohm = $&rf
foreach level 0.25 0.5 0.75
  let iout = ($level - 0.25)/$rf_ohm
  alter @iout_a[dc] = $&iout
  op
  let out_dc = v(out_a) + 1e-3*$offset_main_mv
  if abs(out_dc-$level) gt 0.005
    echo "error: out = $&out_dc V, wanted $level V"
    set bad = 1
  end
  alter @vprobe[acmag] = 1
  ac dec 5 10 100
  set run_v = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 5 10 100
  alter @iprobe[acmag] = 0
  let va = {$run_v}.v(out_a)
  let ia = {$run_v}.i(vprobe)
  let loop = -1/(1-1/(2*(ia*v(out_a)-va*i(vprobe))+va+i(vprobe)))
  let a0 = db(loop[0])
  set a0_$level = $&a0
end
alter @iout_a[dc] = 0
alter rhold_a = 1e12

* step and slew
tran 10p 125n 0 20p

* settling runs from the start of each current edge to the last 0.98 mV crossing, worse edge kept
let v_low = -1
let v_high = -1
meas tran v_low find v(out_b) at=4.9n
meas tran v_high find v(out_b) at=64.9n
let err_rise = abs(v(out_b)-v_high)*(time lt 64.9e-9)
let err_fall = abs(v(out_b)-v_low)*(time gt 65e-9) + (time le 65e-9)
let t_rise = -1
let t_fall = -1
meas tran t_rise when err_rise=0.98m cross=last
meas tran t_fall when err_fall=0.98m cross=last
if t_rise gt 5e-9 and t_fall gt 65e-9
  let settle = 1e9*max(t_rise-5e-9, t_fall-65e-9)
  set settle_ns = $&settle
else
  set bad = 1
end

* slew between 0.35 and 0.65 V, slower edge kept
let t_up1 = -1
let t_up2 = -1
let t_down1 = -1
let t_down2 = -1
meas tran t_up1 when v(out_c)=0.35 rise=1
meas tran t_up2 when v(out_c)=0.65 rise=1
meas tran t_down1 when v(out_c)=0.65 fall=1
meas tran t_down2 when v(out_c)=0.35 fall=1
if t_up1 gt 0 and t_down1 gt 0 and t_up2 gt t_up1 and t_down2 gt t_down1
  let slew = 0.3e-6/max(t_up2-t_up1, t_down2-t_down1)
  set slew_v_us = $&slew
else
  set bad = 1
end

* figures
if $?pm_deg
  echo "pm_deg = $pm_deg"
  echo "ugf_hz = $ugf_hz"
end
if $?gain_margin_db
  echo "gain_margin_db = $gain_margin_db"
end
if $?gbw_hz
  echo "gbw_hz = $gbw_hz"
end
if $?p2_hz
  echo "p2_hz = $p2_hz"
end
echo "a0_db = $a0_0.5"
echo "a0_low_db = $a0_0.25"
echo "a0_high_db = $a0_0.75"
if $?slew_v_us
  echo "slew_v_us = $slew_v_us"
end
echo "offset_mv = $offset_mv"
echo "offset_main_mv = $offset_main_mv"
echo "idd_ma = $idd_ma"
if $?settle_ns
  echo "settle_ns = $settle_ns"
end
if $bad = 1
  echo "error: a measurement failed"
  quit 1
end
rusage time
.endc
.end
