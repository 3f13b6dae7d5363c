Cosmatch step: full-scale step up and down through the logic, timed from the CLK edge
.include ../circuits/cosmatch.spice
.include ../rtl/cosmatch_logic.spice
.include supplies.spice

XDUT VDD 0 VCM VREFN IREF OUT D7 D6 D5 D4 D3 D2 D1 D0 TERM
+ HA7 HA6 HA5 HA4 HA3 HA2 HA1 HB7 HB6 HB5 HB4 HB3 HB2 HB1 TEN INJ7 INJ6 INJ5 INJ4 INJ3 INJ2 INJ1 INJ0
+ DUMP WSEL1 WSEL0 A B cosmatch
XLOGIC CLK TCLK RST_N BIST_EN DI DI DI DI DI DI DI DI A B D7 D6 D5 D4 D3 D2 D1 D0 TERM
+ HA7 HA6 HA5 HA4 HA3 HA2 HA1 HB7 HB6 HB5 HB4 HB3 HB2 HB1 TEN INJ7 INJ6 INJ5 INJ4 INJ3 INJ2 INJ1 INJ0
+ DUMP WSEL1 WSEL0 BIST_PASS BIST_DONE BIST_FAIL cosmatch_logic_cosim

* 32 MHz update clock and 10 MHz test clock, 100 ps edges through 50 Ohm
Vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 15.525n 31.25n)
Rclk clk_source CLK 50
Vtclk tclk_source 0 pulse(0 {vdd} 2n 100p 100p 49.9n 100n)
Rtclk tclk_source TCLK 50
Vreset reset_source 0 pwl(0 0 20n 0 20.1n {vdd})
Rreset reset_source RST_N 50
Vbist bist_source 0 0
Rbist bist_source BIST_EN 50

* code 0 to 255 registered at the edge at 67.5 ns, back to 0 at 255 ns
Vdata data_source 0 pwl(0 0 52n 0 52.1n {vdd} 240n {vdd} 240.1n 0)
Rdata data_source DI 50

.control
* steps of up to 200 ps: against 50 ps, the settling times of the nine runs moved by at most 0.02 ns
* (0.07 ns falling) and the excursion at SUM not at all
save out clk d7 xdut.sum vcm
tran 10p 420n 0 200p
let sum_error = v(xdut.sum) - v(vcm)
wrdata step.dat v(out) v(clk) v(d7) sum_error
rusage time
.endc
.end
