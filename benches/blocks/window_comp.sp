window_comp block bench: thresholds, decision delay at the lowest and highest taps, offset, current
.option method=gear reltol=1e-4
.param w1=0 w0=0 vlo=0.3 vhi=0.4
.include $ROOT/circuits/window_comp.spice

vdd vdds 0 {vdd}
rdd vdds vdd 0.5
vcm vcms 0 0.25
rcm vcms vcm 2
ib ib 0 10u
itr 0 tr 6u
vw1 wsel1 0 {w1*vdd}
vw0 wsel0 0 {w0*vdd}
vin in 0 dc 0.35 pwl(0 {vlo} 200n {vlo} 200.1n {vhi})
x1 vdd 0 vcm in tr ib wsel1 wsel0 a b window_comp
ca a 0 10f
cb b 0 10f

.control

* thresholds and window logic for each select code
alterparam w1 = 0
alterparam w0 = 0
reset
op
let half = v(vdd)/2
set half = "$&half"
let lower = v(x1.ref_a) - v(vcm)
let upper = v(x1.ref_b) - v(vcm)
let threshold_w4_lower_mv = lower*1e3
let threshold_w4_upper_mv = upper*1e3
echo "threshold_w4_lower_mv = $&threshold_w4_lower_mv"
echo "threshold_w4_upper_mv = $&threshold_w4_upper_mv"
let idd_ua = -i(vdd)*1e6
echo "idd_ua = $&idd_ua"
set ref_low = "$&v(x1.ref_a)"
set ref_next = "$&v(x1.ref_b)"
let level = v(x1.ref_a) - 0.012
set below = "$&level"
let level = (v(x1.ref_a) + v(x1.ref_b))/2
set inside = "$&level"
let level = v(x1.ref_b) + 0.012
set above = "$&level"
alter vin dc = $below
op
let e1 = (v(a) gt $half) + (v(b) gt $half)
set e1 = "$&e1"
alter vin dc = $inside
op
let e2 = (v(a) lt $half) + (v(b) gt $half)
set e2 = "$&e2"
alter vin dc = $above
op
let e3 = (v(a) lt $half) + (v(b) lt $half)
let logic_errors_w4 = $e1 + $e2 + e3
echo "logic_errors_w4 = $&logic_errors_w4"

alterparam w1 = 0
alterparam w0 = 1
reset
op
let half = v(vdd)/2
set half = "$&half"
let lower = v(x1.ref_a) - v(vcm)
let upper = v(x1.ref_b) - v(vcm)
let threshold_w5_lower_mv = lower*1e3
let threshold_w5_upper_mv = upper*1e3
echo "threshold_w5_lower_mv = $&threshold_w5_lower_mv"
echo "threshold_w5_upper_mv = $&threshold_w5_upper_mv"
let level = v(x1.ref_a) - 0.012
set below = "$&level"
let level = (v(x1.ref_a) + v(x1.ref_b))/2
set inside = "$&level"
let level = v(x1.ref_b) + 0.012
set above = "$&level"
alter vin dc = $below
op
let e1 = (v(a) gt $half) + (v(b) gt $half)
set e1 = "$&e1"
alter vin dc = $inside
op
let e2 = (v(a) lt $half) + (v(b) gt $half)
set e2 = "$&e2"
alter vin dc = $above
op
let e3 = (v(a) lt $half) + (v(b) lt $half)
let logic_errors_w5 = $e1 + $e2 + e3
echo "logic_errors_w5 = $&logic_errors_w5"

alterparam w1 = 1
alterparam w0 = 0
reset
op
let half = v(vdd)/2
set half = "$&half"
let lower = v(x1.ref_a) - v(vcm)
let upper = v(x1.ref_b) - v(vcm)
let threshold_w6_lower_mv = lower*1e3
let threshold_w6_upper_mv = upper*1e3
echo "threshold_w6_lower_mv = $&threshold_w6_lower_mv"
echo "threshold_w6_upper_mv = $&threshold_w6_upper_mv"
set ref_high = "$&v(x1.ref_b)"
let level = v(x1.ref_a) - 0.012
set below = "$&level"
let level = (v(x1.ref_a) + v(x1.ref_b))/2
set inside = "$&level"
let level = v(x1.ref_b) + 0.012
set above = "$&level"
alter vin dc = $below
op
let e1 = (v(a) gt $half) + (v(b) gt $half)
set e1 = "$&e1"
alter vin dc = $inside
op
let e2 = (v(a) lt $half) + (v(b) gt $half)
set e2 = "$&e2"
alter vin dc = $above
op
let e3 = (v(a) lt $half) + (v(b) lt $half)
let logic_errors_w6 = $e1 + $e2 + e3
echo "logic_errors_w6 = $&logic_errors_w6"

* decision delay, 100 mV on the wrong side to 3 mV past the tap
* an empty value means the comparator did not resolve
alterparam w1 = 0
alterparam w0 = 0
let from = $ref_low - 0.1
let to = $ref_low + 0.003
alterparam vlo = $&from
alterparam vhi = $&to
reset
tran 0.05n 300n
meas tran t_cross when v(a)=$half cross=last
let delay_a_lowest_rise_ns = (t_cross - 200.05e-9)*1e9
echo "delay_a_lowest_rise_ns = $&delay_a_lowest_rise_ns"

alterparam w1 = 0
alterparam w0 = 0
let from = $ref_low + 0.1
let to = $ref_low - 0.003
alterparam vlo = $&from
alterparam vhi = $&to
reset
tran 0.05n 300n
meas tran t_cross when v(a)=$half cross=last
let delay_a_lowest_fall_ns = (t_cross - 200.05e-9)*1e9
echo "delay_a_lowest_fall_ns = $&delay_a_lowest_fall_ns"

alterparam w1 = 1
alterparam w0 = 0
let from = $ref_high - 0.1
let to = $ref_high + 0.003
alterparam vlo = $&from
alterparam vhi = $&to
reset
tran 0.05n 300n
meas tran t_cross when v(b)=$half cross=last
let delay_b_highest_rise_ns = (t_cross - 200.05e-9)*1e9
echo "delay_b_highest_rise_ns = $&delay_b_highest_rise_ns"

alterparam w1 = 1
alterparam w0 = 0
let from = $ref_high + 0.1
let to = $ref_high - 0.003
alterparam vlo = $&from
alterparam vhi = $&to
reset
tran 0.05n 300n
meas tran t_cross when v(b)=$half cross=last
let delay_b_highest_fall_ns = (t_cross - 200.05e-9)*1e9
echo "delay_b_highest_fall_ns = $&delay_b_highest_fall_ns"

* trip points against the W4 taps and input capacitance
alterparam w1 = 0
alterparam w0 = 0
reset
let start = $ref_low - 0.01
let stop = $ref_next + 0.01
dc vin $&start $&stop 0.05m
meas dc trip_a when v(a)=$half cross=1
meas dc trip_b when v(b)=$half cross=1
let offset_a_mv = (trip_a - $ref_low)*1e3
let offset_b_mv = (trip_b - $ref_next)*1e3
echo "offset_a_mv = $&offset_a_mv"
echo "offset_b_mv = $&offset_b_mv"
set trip = "$&trip_a"
alter vin dc = $trip
alter vin ac = 1
ac lin 1 1meg 1meg
let c_in_at_trip_ff = imag(-i(vin))/(2*pi*1e6)*1e15
echo "c_in_at_trip_ff = $&c_in_at_trip_ff"
set c_in_max = 0
foreach level 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75
  alter vin dc = $level
  ac lin 1 1meg 1meg
  let c_in = imag(-i(vin))/(2*pi*1e6)*1e15
  if c_in gt $c_in_max
    set c_in_max = "$&c_in"
  end
end
echo "c_in_max_ff = $c_in_max"
rusage time
.endc
.end
