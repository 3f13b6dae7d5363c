Cosmatch comparator: trip point of both comparators at every tap, and their decision delay at 3 mV of overdrive

Vsupply supply 0 {vdd}
Rsupply supply VDD 0.5
Vcommon common 0 0.25
Rcommon common VCM 2
Vbias bias_supply 0 {vdd}
Ireference bias_supply IREF 10u
Rreference_shunt bias_supply IREF 10meg
XBIAS VDD 0 IREF IB_OA IB_TM IB_WC bias_mirror
XWTM IB_TM 0 cparasitic c=10f
XWWC IB_WC 0 cparasitic c=10f

* replica current into the tap string, test current in the dump as in normal use
Vdump dump_source 0 {vdd}
Rdump dump_source DUMP 50
XMIRROR VDD 0 VCM IB_TM DUMP TI TR test_mirror
XWTR TR 0 cparasitic c=10f

* window comparator, the op-amp output modelled by its source
Vwsel1 wsel1_source 0 0
Rwsel1 wsel1_source WSEL1 50
Vwsel0 wsel0_source 0 0
Rwsel0 wsel0_source WSEL0 50

* input at a trip point, then 100 mV on the wrong side and 3 mV past it, each way
Vin drive step 0.35
Vstep step 0 dc 0 pwl(0 -0.1 50n -0.1 50.1n 0.003 150n 0.003 150.1n 0.1 200n 0.1 200.1n -0.003)
Rin drive IN 50
XWINDOW VDD 0 VCM IN TR IB_WC WSEL1 WSEL0 A B window_comp
XLA A 0 cparasitic c=10f
XLB B 0 cparasitic c=10f

* Sparse: with KLU four ss_cold samples reached an operating point only by the transient fallback
.option sparse

.control
save v(a) v(b) v(vdd) v(supply) v(xwindow.ref_a) v(xwindow.ref_b)
let supply = @vsupply[dc]
set high = "$&supply"
set bad = 0
set worst_offset = 0
set worst_delay = 0
set sum_a = 0
set sum_b = 0

* windows W4, W5 and W6 by their select codes
foreach window 4 5 6
  let level = $high * ($window = 6)
  alter vwsel1 dc = $&level
  let level = $high * ($window = 5)
  alter vwsel0 dc = $&level

  * taps, then both trip points from one slow sweep across them
  op
  let half = v(vdd) / 2
  set half = "$&half"
  set tap_a = "$&v(xwindow.ref_a)"
  set tap_b = "$&v(xwindow.ref_b)"
  let start = $tap_a - 0.01
  let stop = $tap_b + 0.01
  dc vin $&start $&stop 0.1m
  let trip_a = -1
  let trip_b = -1
  meas dc trip_a when v(a)=$half cross=1
  meas dc trip_b when v(b)=$half cross=1
  if trip_a lt 0 or trip_b lt 0
    echo "error: W$window: a comparator does not trip within 10 mV of its tap"
    set bad = 1
    break
  end
  set trip_a = "$&trip_a"
  set trip_b = "$&trip_b"
  let offset_a = ($trip_a - $tap_a) * 1e3
  let offset_b = ($trip_b - $tap_b) * 1e3
  echo "W$window: tap A $tap_a V, offset A $&offset_a mV, tap B $tap_b V, offset B $&offset_b mV"
  let sum = $sum_a + offset_a
  set sum_a = "$&sum"
  let sum = $sum_b + offset_b
  set sum_b = "$&sum"
  let worst = max($worst_offset, max(abs(offset_a), abs(offset_b)))
  set worst_offset = "$&worst"

  * delay from 100 mV on the wrong side to 3 mV past the trip point, each way
  foreach comparator 1 2
    set side = a
    set trip = $trip_a
    if $comparator = 2
      set side = b
      set trip = $trip_b
    end
    alter vin dc = $trip
    tran 0.5n 300n
    let t_rise = -1
    let t_fall = -1
    let before_rise = -1
    let after_rise = -1
    let before_fall = -1
    let after_fall = -1
    meas tran t_rise when v($side)=$half rise=1 td=50n
    meas tran t_fall when v($side)=$half fall=1 td=200n
    meas tran before_rise find v($side) at=49n
    meas tran after_rise find v($side) at=149n
    meas tran before_fall find v($side) at=199n
    meas tran after_fall find v($side) at=299n
    * an output a little below VSS is a found value, only the -1 left by a failed meas is not
    let settled = (before_rise gt -0.5) * (before_rise lt $half) * (after_rise gt $half)
    let settled = settled * (before_fall gt $half) * (after_fall gt -0.5) * (after_fall lt $half)
    if t_rise lt 0 or t_fall lt 0 or settled eq 0
      echo "error: W$window: comparator $side does not decide at 3 mV of overdrive within 100 ns"
      set bad = 1
      break
    end
    let rise_ns = (t_rise - 50.05e-9) * 1e9
    let fall_ns = (t_fall - 200.05e-9) * 1e9
    echo "W$window: comparator $side decides in $&rise_ns ns rising and $&fall_ns ns falling"
    let worst = max($worst_delay, max(rise_ns, fall_ns))
    set worst_delay = "$&worst"
  end
  if $bad eq 1
    break
  end
end

if $bad eq 1
  quit 1
end

* figures, the signed ones are means over each comparator's three taps
let mean_a = $sum_a / 3
let mean_b = $sum_b / 3
echo "offset_mv = $worst_offset"
echo "offset_a_mv = $&mean_a"
echo "offset_b_mv = $&mean_b"
echo "delay_ns = $worst_delay"
rusage time
.endc
.end
