Cosmatch nulling loop wake-up: the macro at code 255 with the op-amp's integrator at either clamp
.include ../circuits/cosmatch.spice

* the macro at code 255 in normal operation, with its supplies and load
.subckt full_scale
.include supplies.spice
XDUT VDD 0 VCM VREFN IREF OUT D7 D6 D5 D4 D3 D2 D1 D0 TERM
+ HA7 HA6 HA5 HA4 HA3 HA2 HA1 HB7 HB6 HB5 HB4 HB3 HB2 HB1 TEN INJ7 INJ6 INJ5 INJ4 INJ3 INJ2 INJ1 INJ0
+ DUMP WSEL1 WSEL0 A B cosmatch
.include normal_operation.spice
RD7 high D7 50
RD6 high D6 50
RD5 high D5 50
RD4 high D4 50
RD3 high D3 50
RD2 high D2 50
RD1 high D1 50
RD0 high D0 50
.ends full_scale

* one copy with the integrator held at its low clamp by the initial operating point, one at its high
Xlow full_scale
Xhigh full_scale
.ic v(xlow.xdut.xopamp.int2)=0 v(xhigh.xdut.xopamp.int2)={vdd}

.control
set bad = 0
save v(xlow.xdut.sum) v(xlow.vcm) v(xhigh.xdut.sum) v(xhigh.vcm)
tran 20n 400u 0 500n
let error_low = abs(v(xlow.xdut.sum)-v(xlow.vcm))
let error_high = abs(v(xhigh.xdut.sum)-v(xhigh.vcm))
let start_low = -1
let start_high = -1
let wake_low = -1
let wake_high = -1
meas tran start_low find error_low at=1n
meas tran start_high find error_high at=1n
meas tran wake_low when error_low=0.2m cross=last
meas tran wake_high when error_high=0.2m cross=last
let end_low = error_low[length(error_low)-1]
let end_high = error_high[length(error_high)-1]
if start_low lt 1m or start_high lt 1m
  echo "error: an integrator did not start at its clamp"
  set bad = 1
end
if end_low gt 0.1m or end_high gt 0.1m
  echo "error: the nulling loop had not settled at the end of the run"
  set bad = 1
end
if wake_low le 0 or wake_high le 0
  set bad = 1
end
if $bad = 1
  echo "error: a measurement failed"
  quit 1
end
let wake = 1e6*max(wake_low, wake_high)
let start = 1e3*max(start_low, start_high)
echo "null_wake_us = $&wake"
echo "null_start_mv = $&start"
rusage time
.endc
.end
