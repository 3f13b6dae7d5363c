Cosmatch power: supply current at 32 MS/s full-scale updating and during a self-test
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

* full-scale code toggling at every update until 400 ns, then a self-test from 503 ns
Vtoggle toggle 0 pulse(0 {vdd} 20n 100p 100p 31.15n 62.5n)
Bdata data_source 0 V = time < 400n ? v(toggle) : 0
Rdata data_source DI 50
Vbist bist_source 0 pwl(0 0 503n 0 503.1n {vdd})
Rbist bist_source BIST_EN 50

* a supply current is judged to tens of microamperes, so the self-test bench's looser tolerance serves
.option reltol=1e-3

.control
* the default trtol, which ngspice cuts to 1 for the logic's XSPICE devices, as in the self-test bench
set xtrtol=7
save i(vsupply)
tran 100p 1.6u 0 5n

* a failed meas keeps the value it had, and a drawn current is negative
let update_current = 1
let test_current = 1
meas tran update_current avg i(vsupply) from=150n to=400n
meas tran test_current avg i(vsupply) from=600n to=1600n
if update_current >= 0 or test_current >= 0
  echo "error: no supply current measured"
  quit 1
end

let idd_update_ma = -1000 * update_current
let idd_bist_ma = -1000 * test_current
let idd_ma = idd_update_ma
if idd_bist_ma > idd_ma
  let idd_ma = idd_bist_ma
end
print idd_update_ma idd_bist_ma idd_ma
rusage time
.endc
.end
