.subckt cosmatch_logic_cosim CLK TCLK RST_N BIST_EN D_IN7 D_IN6 D_IN5 D_IN4 D_IN3 D_IN2
+ D_IN1 D_IN0 A B D7 D6 D5 D4 D3 D2 D1 D0 TERM HA7 HA6 HA5 HA4 HA3 HA2 HA1 HB7 HB6 HB5
+ HB4 HB3 HB2 HB1 TEN INJ7 INJ6 INJ5 INJ4 INJ3 INJ2 INJ1 INJ0 DUMP WSEL1 WSEL0 BIST_PASS
+ BIST_DONE BIST_FAIL

* inputs
Ainputs [CLK TCLK RST_N BIST_EN D_IN7 D_IN6 D_IN5 D_IN4 D_IN3 D_IN2 D_IN1 D_IN0 A B]
+ [clk_in tclk_in rst_n_in bist_en_in d_in7_in d_in6_in d_in5_in d_in4_in d_in3_in
+ d_in2_in d_in1_in d_in0_in a_in b_in] logic_adc

* logic
Alogic [clk_in tclk_in rst_n_in bist_en_in d_in7_in d_in6_in d_in5_in d_in4_in d_in3_in
+ d_in2_in d_in1_in d_in0_in a_in b_in]
+ [d7_out d6_out d5_out d4_out d3_out d2_out d1_out d0_out term_out ha7_out ha6_out
+ ha5_out ha4_out ha3_out ha2_out ha1_out hb7_out hb6_out hb5_out hb4_out hb3_out
+ hb2_out hb1_out ten_out inj7_out inj6_out inj5_out inj4_out inj3_out inj2_out inj1_out
+ inj0_out dump_out wsel1_out wsel0_out bist_pass_out bist_done_out bist_fail_out] logic_vvp

* outputs
Aoutputs [d7_out d6_out d5_out d4_out d3_out d2_out d1_out d0_out term_out ha7_out
+ ha6_out ha5_out ha4_out ha3_out ha2_out ha1_out hb7_out hb6_out hb5_out hb4_out
+ hb3_out hb2_out hb1_out ten_out inj7_out inj6_out inj5_out inj4_out inj3_out inj2_out
+ inj1_out inj0_out dump_out wsel1_out wsel0_out bist_pass_out bist_done_out
+ bist_fail_out]
+ [D7 D6 D5 D4 D3 D2 D1 D0 TERM HA7 HA6 HA5 HA4 HA3 HA2 HA1 HB7 HB6 HB5 HB4 HB3 HB2 HB1
+ TEN INJ7 INJ6 INJ5 INJ4 INJ3 INJ2 INJ1 INJ0 DUMP WSEL1 WSEL0 BIST_PASS BIST_DONE
+ BIST_FAIL] logic_dac

* one threshold at mid-supply: an input between two thresholds reaches the
* logic as x, and Verilog takes 0 to x and x to 1 as two clock edges
.model logic_adc adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay=50p fall_delay=50p)

* delay at its minimum because the wrapper already holds the clock-to-driver delay
.model logic_vvp d_cosim simulation="ivlng" delay=1p
+ sim_args=["$ROOT/build/rtl/cosmatch_logic.vvp"]

.model logic_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p)

.ends cosmatch_logic_cosim
