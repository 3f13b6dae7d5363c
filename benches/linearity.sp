Cosmatch linearity: 256-code staircase in normal operation
.include ../circuits/cosmatch.spice
.include supplies.spice

XDUT VDD 0 VCM VREFN IREF OUT D7 D6 D5 D4 D3 D2 D1 D0 TERM
+ HA7 HA6 HA5 HA4 HA3 HA2 HA1 HB7 HB6 HB5 HB4 HB3 HB2 HB1 TEN INJ7 INJ6 INJ5 INJ4 INJ3 INJ2 INJ1 INJ0
+ DUMP WSEL1 WSEL0 A B cosmatch

.include code_staircase.spice

* normal operation: both halves on, no test current, window W5
Vhigh high 0 {vdd}
Vlow low 0 0
RHA7 high HA7 50
RHA6 high HA6 50
RHA5 high HA5 50
RHA4 high HA4 50
RHA3 high HA3 50
RHA2 high HA2 50
RHA1 high HA1 50
RHB7 high HB7 50
RHB6 high HB6 50
RHB5 high HB5 50
RHB4 high HB4 50
RHB3 high HB3 50
RHB2 high HB2 50
RHB1 high HB1 50
RDUMP high DUMP 50
RWSEL0 high WSEL0 50
RWSEL1 low WSEL1 50
RTERM low TERM 50
RTEN low TEN 50
RINJ7 low INJ7 50
RINJ6 low INJ6 50
RINJ5 low INJ5 50
RINJ4 low INJ4 50
RINJ3 low INJ3 50
RINJ2 low INJ2 50
RINJ1 low INJ1 50
RINJ0 low INJ0 50

* the whole codes lie on settled plateaus, where a tolerance ten times looser than the sign-off's moves
* OUT by at most 0.0002 LSB (all 33 runs of the three corners) and halves the run
.option reltol=1e-3

.control
* code_time 2 us: codes 0 to 255 and a quarter code more; at most 100 ns a step, so each whole code has
* a point within 0.05 code
tran 100n 510.5u 0 100n
let sum_error = v(xdut.sum) - v(vcm)
wrdata linearity.dat v(code) v(out) sum_error
.endc
.end
