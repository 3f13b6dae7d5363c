Cosmatch bist: fault-free self-test started from normal operation at code 255
.include ../circuits/cosmatch.spice
.include ../rtl/cosmatch_logic.spice
.include supplies.spice

XDUT VDD 0 VCM VREFN IREF OUT D7 D6 D5 D4 D3 D2 D1 D0 TERM
+ HA7 HA6 HA5 HA4 HA3 HA2 HA1 HB7 HB6 HB5 HB4 HB3 HB2 HB1 TEN INJ7 INJ6 INJ5 INJ4 INJ3 INJ2 INJ1 INJ0
+ DUMP WSEL1 WSEL0 A B cosmatch
XLOGIC CLK TCLK RST_N BIST_EN DI DI DI DI DI DI DI DI A B D7 D6 D5 D4 D3 D2 D1 D0 TERM
+ HA7 HA6 HA5 HA4 HA3 HA2 HA1 HB7 HB6 HB5 HB4 HB3 HB2 HB1 TEN INJ7 INJ6 INJ5 INJ4 INJ3 INJ2 INJ1 INJ0
+ DUMP WSEL1 WSEL0 BIST_PASS BIST_DONE BIST_FAIL cosmatch_logic_cosim

Vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 15.525n 31.25n)
Rclk clk_source CLK 50
Vtclk tclk_source 0 pulse(0 {vdd} 2n 100p 100p 49.9n 100n)
Rtclk tclk_source TCLK 50
Vreset reset_source 0 pwl(0 0 20n 0 20.1n {vdd})
Rreset reset_source RST_N 50
Vdata data_source 0 {vdd}
Rdata data_source DI 50

* BIST_EN launched 1 ns after the test clock edge at 502 ns, once the test mirror has settled from
* power-up, and held for the run
Vbist bist_source 0 pwl(0 0 503n 0 503.1n {vdd})
Rbist bist_source BIST_EN 50

* a self-test is judged to a millivolt, so a tolerance ten times looser than the DC sweep's serves and
* halves the run
.option reltol=1e-3

.control
* ngspice cuts trtol from 7 to 1 for the whole circuit when it holds XSPICE devices (the logic). The
* default of the other benches gives the same verdicts and margins within 0.02 mV in a third less time.
set xtrtol=7
tran 100p 3.95u 0 5n
wrdata bist.dat v(out) v(tclk) v(bist_en) v(bist_pass) v(bist_fail) v(xdut.xwindow.ref_a) v(xdut.xwindow.ref_b)
rusage time
.endc
.end
