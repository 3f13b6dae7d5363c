* window comparator on the replica tap string
.subckt window_comp VDD VSS VCM IN TR IB WSEL1 WSEL0 A B

* bias diode, 5 um fingers at 5 uA each
XMbias IB IB VDD VDD sg13_lv_pmos w=10u l=1u ng=2 as=2.55p ad=2.55p ps=16.02u pd=16.02u

* tap string
* 26 equal 1.6 kOhm units (0.08 of the ladder 2R unit, same 2.5 um width), so every tap is a unit ratio
* taps at 0.35, 0.43, 0.45, 0.55, 0.57 and 0.65 (TR) of 4R I_T above VCM
XRunit1 VCM string1 VSS rppd w=2.5u l=15.19u b=0
XRunit2 string1 string2 VSS rppd w=2.5u l=15.19u b=0
XRunit3 string2 string3 VSS rppd w=2.5u l=15.19u b=0
XRunit4 string3 string4 VSS rppd w=2.5u l=15.19u b=0
XRunit5 string4 string5 VSS rppd w=2.5u l=15.19u b=0
XRunit6 string5 string6 VSS rppd w=2.5u l=15.19u b=0
XRunit7 string6 string7 VSS rppd w=2.5u l=15.19u b=0
XRunit8 string7 string8 VSS rppd w=2.5u l=15.19u b=0
XRunit9 string8 string9 VSS rppd w=2.5u l=15.19u b=0
XRunit10 string8 string9 VSS rppd w=2.5u l=15.19u b=0
XRunit11 string9 tap35 VSS rppd w=2.5u l=15.19u b=0
XRunit12 string9 tap35 VSS rppd w=2.5u l=15.19u b=0
XRunit13 string9 tap35 VSS rppd w=2.5u l=15.19u b=0
XRunit14 string9 tap35 VSS rppd w=2.5u l=15.19u b=0
XRunit15 tap35 string10 VSS rppd w=2.5u l=15.19u b=0
XRunit16 string10 tap43 VSS rppd w=2.5u l=15.19u b=0
XRunit17 tap43 tap45 VSS rppd w=2.5u l=15.19u b=0
XRunit18 tap43 tap45 VSS rppd w=2.5u l=15.19u b=0
XRunit19 tap45 string11 VSS rppd w=2.5u l=15.19u b=0
XRunit20 string11 string12 VSS rppd w=2.5u l=15.19u b=0
XRunit21 string12 tap55 VSS rppd w=2.5u l=15.19u b=0
XRunit22 string12 tap55 VSS rppd w=2.5u l=15.19u b=0
XRunit23 tap55 tap57 VSS rppd w=2.5u l=15.19u b=0
XRunit24 tap55 tap57 VSS rppd w=2.5u l=15.19u b=0
XRunit25 tap57 string13 VSS rppd w=2.5u l=15.19u b=0
XRunit26 string13 TR VSS rppd w=2.5u l=15.19u b=0

* window decoder, minimum logic
XMwsel0n wsel0_b WSEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMwsel0p wsel0_b WSEL0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMwsel1n wsel1_b WSEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMwsel1p wsel1_b WSEL1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsel6n sel6 wsel1_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsel6p sel6 wsel1_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsel4n1 sel4 WSEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsel4n0 sel4 WSEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsel4p1 sel4_mid WSEL1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pmos doubled
XMsel4p0 sel4 WSEL0 sel4_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pmos doubled
XMsel5n1 sel5 WSEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsel5n0 sel5 wsel0_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsel5p1 sel5_mid WSEL1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pmos doubled
XMsel5p0 sel5 wsel0_b sel5_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pmos doubled

* tap select, nmos only since every tap stays below 0.43 V
* 2 um settles a reference through the string in about a nanosecond
XMselA4 tap35 sel4 ref_a VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMselA5 tap43 sel5 ref_a VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMselA6 tap55 sel6 ref_a VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMselB4 tap45 sel4 ref_b VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMselB5 tap57 sel5 ref_b VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMselB6 TR sel6 ref_b VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* comparator A, preamplifier
* input pair of 9.6 um2 trades offset against its share of the 0.15 pF IN load
XMtailA tail_a IB VDD VDD sg13_lv_pmos w=30u l=1u ng=6 as=5.95p ad=5.95p ps=37.38u pd=37.38u $ 30 uA
XMinA pre_n_a IN tail_a VDD sg13_lv_pmos w=16u l=0.6u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
XMrefA pre_p_a ref_a tail_a VDD sg13_lv_pmos w=16u l=0.6u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
* resistor loads add no threshold mismatch, 20 kOhm keeps the input pair saturated at full tail current
* 2 um width for 0.1% matching
XRloadAn pre_n_a VSS VSS rppd w=2u l=153.6u b=0
XRloadAp pre_p_a VSS VSS rppd w=2u l=153.6u b=0

* comparator A, gain stages
XMtail2A tail2_a IB VDD VDD sg13_lv_pmos w=20u l=1u ng=4 as=4.25p ad=4.25p ps=26.7u pd=26.7u $ 20 uA
XMpairAn second_a pre_n_a tail2_a VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pmos pair for the 0.3 V preamplifier level
XMpairAp mirror_a pre_p_a tail2_a VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pmos pair for the 0.3 V preamplifier level
XMloadA1 mirror_a mirror_a VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small for speed, long enough for matching
XMloadA2 second_a mirror_a VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small for speed, long enough for matching
* copy of the mirror diode against the same 10 uA, so stage three trips where stage two balances
XMthirdAn third_a second_a VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMthirdAp third_a IB VDD VDD sg13_lv_pmos w=10u l=1u ng=2 as=2.55p ad=2.55p ps=16.02u pd=16.02u $ 10 uA
XMoutAn A third_a VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives a logic input
XMoutAp A third_a VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives a logic input

* comparator B, preamplifier
XMtailB tail_b IB VDD VDD sg13_lv_pmos w=30u l=1u ng=6 as=5.95p ad=5.95p ps=37.38u pd=37.38u $ 30 uA
XMinB pre_n_b IN tail_b VDD sg13_lv_pmos w=16u l=0.6u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u $ as comparator A
XMrefB pre_p_b ref_b tail_b VDD sg13_lv_pmos w=16u l=0.6u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u $ as comparator A
XRloadBn pre_n_b VSS VSS rppd w=2u l=153.6u b=0 $ as comparator A
XRloadBp pre_p_b VSS VSS rppd w=2u l=153.6u b=0 $ as comparator A

* comparator B, gain stages
XMtail2B tail2_b IB VDD VDD sg13_lv_pmos w=20u l=1u ng=4 as=4.25p ad=4.25p ps=26.7u pd=26.7u $ 20 uA
XMpairBn second_b pre_n_b tail2_b VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as comparator A
XMpairBp mirror_b pre_p_b tail2_b VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as comparator A
XMloadB1 mirror_b mirror_b VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as comparator A
XMloadB2 second_b mirror_b VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as comparator A
XMthirdBn third_b second_b VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as comparator A
XMthirdBp third_b IB VDD VDD sg13_lv_pmos w=10u l=1u ng=2 as=2.55p ad=2.55p ps=16.02u pd=16.02u $ 10 uA
XMoutBn B third_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives a logic input
XMoutBp B third_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives a logic input

* wire loads
XCwireIN IN VSS cap_cmim w=2u l=2u
XCwireTR TR VSS cap_cmim w=2u l=2u
XCwireA ref_a VSS cap_cmim w=2u l=2u
XCwireB ref_b VSS cap_cmim w=2u l=2u

.ends window_comp
