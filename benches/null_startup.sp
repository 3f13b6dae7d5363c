Cosmatch nulling loop wake-up: the macro at code 255 with the op-amp's integrator at either clamp
.include ../circuits/cosmatch.spice

* integrator held at the low clamp by the initial operating point
Vsupply_low supply_low 0 {vdd}
Rsupply_low supply_low vdd_low 0.5
Vcommon_low common_low 0 0.25
Rcommon_low common_low vcm_low 2
Vreference_low reference_low 0 0
Rreference_low reference_low vrefn_low 2
Vbias_low bias_supply_low 0 {vdd}
Ireference_low bias_supply_low iref_low 10u
Rreference_shunt_low bias_supply_low iref_low 10meg
Cload_low out_low 0 1p
XDUT_low vdd_low 0 vcm_low vrefn_low iref_low out_low d7_low d6_low d5_low d4_low d3_low d2_low
+ d1_low d0_low term_low ha7_low ha6_low ha5_low ha4_low ha3_low ha2_low ha1_low hb7_low hb6_low
+ hb5_low hb4_low hb3_low hb2_low hb1_low ten_low inj7_low inj6_low inj5_low inj4_low inj3_low
+ inj2_low inj1_low inj0_low dump_low wsel1_low wsel0_low a_low b_low cosmatch
VHIGH_low high_low 0 {vdd}
RD7_low high_low d7_low 50
RD6_low high_low d6_low 50
RD5_low high_low d5_low 50
RD4_low high_low d4_low 50
RD3_low high_low d3_low 50
RD2_low high_low d2_low 50
RD1_low high_low d1_low 50
RD0_low high_low d0_low 50
RHA7_low high_low ha7_low 50
RHA6_low high_low ha6_low 50
RHA5_low high_low ha5_low 50
RHA4_low high_low ha4_low 50
RHA3_low high_low ha3_low 50
RHA2_low high_low ha2_low 50
RHA1_low high_low ha1_low 50
RHB7_low high_low hb7_low 50
RHB6_low high_low hb6_low 50
RHB5_low high_low hb5_low 50
RHB4_low high_low hb4_low 50
RHB3_low high_low hb3_low 50
RHB2_low high_low hb2_low 50
RHB1_low high_low hb1_low 50
RDUMP_low high_low dump_low 50
VLOW_low low_low 0 0
RTERM_low low_low term_low 50
RTEN_low low_low ten_low 50
RINJ7_low low_low inj7_low 50
RINJ6_low low_low inj6_low 50
RINJ5_low low_low inj5_low 50
RINJ4_low low_low inj4_low 50
RINJ3_low low_low inj3_low 50
RINJ2_low low_low inj2_low 50
RINJ1_low low_low inj1_low 50
RINJ0_low low_low inj0_low 50
RWSEL1_low low_low wsel1_low 50
RWSEL0_low low_low wsel0_low 50

* integrator held at the high clamp by the initial operating point
Vsupply_high supply_high 0 {vdd}
Rsupply_high supply_high vdd_high 0.5
Vcommon_high common_high 0 0.25
Rcommon_high common_high vcm_high 2
Vreference_high reference_high 0 0
Rreference_high reference_high vrefn_high 2
Vbias_high bias_supply_high 0 {vdd}
Ireference_high bias_supply_high iref_high 10u
Rreference_shunt_high bias_supply_high iref_high 10meg
Cload_high out_high 0 1p
XDUT_high vdd_high 0 vcm_high vrefn_high iref_high out_high d7_high d6_high d5_high d4_high d3_high
+ d2_high d1_high d0_high term_high ha7_high ha6_high ha5_high ha4_high ha3_high ha2_high ha1_high
+ hb7_high hb6_high hb5_high hb4_high hb3_high hb2_high hb1_high ten_high inj7_high inj6_high
+ inj5_high inj4_high inj3_high inj2_high inj1_high inj0_high dump_high wsel1_high wsel0_high a_high
+ b_high cosmatch
VHIGH_high high_high 0 {vdd}
RD7_high high_high d7_high 50
RD6_high high_high d6_high 50
RD5_high high_high d5_high 50
RD4_high high_high d4_high 50
RD3_high high_high d3_high 50
RD2_high high_high d2_high 50
RD1_high high_high d1_high 50
RD0_high high_high d0_high 50
RHA7_high high_high ha7_high 50
RHA6_high high_high ha6_high 50
RHA5_high high_high ha5_high 50
RHA4_high high_high ha4_high 50
RHA3_high high_high ha3_high 50
RHA2_high high_high ha2_high 50
RHA1_high high_high ha1_high 50
RHB7_high high_high hb7_high 50
RHB6_high high_high hb6_high 50
RHB5_high high_high hb5_high 50
RHB4_high high_high hb4_high 50
RHB3_high high_high hb3_high 50
RHB2_high high_high hb2_high 50
RHB1_high high_high hb1_high 50
RDUMP_high high_high dump_high 50
VLOW_high low_high 0 0
RTERM_high low_high term_high 50
RTEN_high low_high ten_high 50
RINJ7_high low_high inj7_high 50
RINJ6_high low_high inj6_high 50
RINJ5_high low_high inj5_high 50
RINJ4_high low_high inj4_high 50
RINJ3_high low_high inj3_high 50
RINJ2_high low_high inj2_high 50
RINJ1_high low_high inj1_high 50
RINJ0_high low_high inj0_high 50
RWSEL1_high low_high wsel1_high 50
RWSEL0_high low_high wsel0_high 50

.ic v(xdut_low.xopamp.int2)=0 v(xdut_high.xopamp.int2)={vdd}

.control
set bad = 0
save v(xdut_low.sum) v(vcm_low) v(xdut_high.sum) v(vcm_high)
tran 20n 400u 0 100n
let error_low = abs(v(xdut_low.sum)-v(vcm_low))
let error_high = abs(v(xdut_high.sum)-v(vcm_high))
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
.endc
.end
