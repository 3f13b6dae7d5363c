Cosmatch linearity: 256-code staircase in normal operation
.include ../circuits/cosmatch.spice
.include supplies.spice

XDUT VDD 0 VCM VREFN IREF OUT D7 D6 D5 D4 D3 D2 D1 D0 TERM
+ HA7 HA6 HA5 HA4 HA3 HA2 HA1 HB7 HB6 HB5 HB4 HB3 HB2 HB1 TEN INJ7 INJ6 INJ5 INJ4 INJ3 INJ2 INJ1 INJ0
+ DUMP WSEL1 WSEL0 A B cosmatch

.include code_staircase.spice

.include normal_operation.spice

* the whole codes lie on settled plateaus, where a tolerance ten times looser than the sign-off's moves
* OUT by at most 0.0002 LSB (all 33 runs of the three corners) and halves the run
* trtol=100 (7 by default) loosens the truncation-error limit on the settling after each edge; with the
* breakpoints of the stimulus it moved every code of the 33 runs by at most 0.0003 LSB and halved the run again
.option reltol=1e-3 trtol=100

.control
* code_time 2 us: codes 0 to 255 and a quarter code more, with a time point at every whole code
save code out xdut.sum vcm
tran 100n 510.5u 0 1u
let sum_error = v(xdut.sum) - v(vcm)
wrdata linearity.dat v(code) v(out) sum_error
rusage time
.endc
.end
