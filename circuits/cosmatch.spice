* cosmatch: the macro's analog level, wiring its five blocks

.include r2r_ladder.spice
.include opamp.spice
.include test_mirror.spice
.include window_comp.spice
.include bias_mirror.spice

.subckt cosmatch VDD VSS VCM VREFN IREF OUT D7 D6 D5 D4 D3 D2 D1 D0 TERM
+ HA7 HA6 HA5 HA4 HA3 HA2 HA1 HB7 HB6 HB5 HB4 HB3 HB2 HB1 TEN INJ7 INJ6 INJ5 INJ4 INJ3 INJ2 INJ1 INJ0
+ DUMP WSEL1 WSEL0 A B

XLADDER VDD VSS VREFN VCM SUM OUT TI D7 D6 D5 D4 D3 D2 D1 D0 TERM
+ HA7 HA6 HA5 HA4 HA3 HA2 HA1 HB7 HB6 HB5 HB4 HB3 HB2 HB1 TEN INJ7 INJ6 INJ5 INJ4 INJ3 INJ2 INJ1 INJ0 r2r_ladder
XOPAMP VDD VSS VCM SUM OUT IB_OA opamp
XMIRROR VDD VSS VCM IB_TM DUMP TI TR test_mirror
XWINDOW VDD VSS VCM OUT TR IB_WC WSEL1 WSEL0 A B window_comp
XBIAS VDD VSS IREF IB_OA IB_TM IB_WC bias_mirror

* bias and replica routing
XWOA IB_OA VSS cparasitic c=10f
XWTM IB_TM VSS cparasitic c=10f
XWWC IB_WC VSS cparasitic c=10f
XWTR TR VSS cparasitic c=10f
.ends cosmatch
