* test current sink I_T and its replica source I_R, both mirrored from IB
.subckt test_mirror VDD VSS VCM IB DUMP TI TR

* pmos reference and mirrors
* 8 um fingers at l=12 um carry 2 uA each, the test and replica legs are three fingers
XMref ref_p IB VDD VDD sg13_lv_pmos w=40u l=12u ng=5 as=8.16p ad=8.16p ps=50.04u pd=50.04u
XMrefc IB pcas ref_p VDD sg13_lv_pmos w=30u l=1u ng=5 as=6.12p ad=6.12p ps=38.04u pd=38.04u $ cascodes share 6 um fingers, so every leg sees the same drain voltage
XMtest test_p IB VDD VDD sg13_lv_pmos w=24u l=12u ng=3 as=5.44p ad=5.44p ps=33.36u pd=33.36u
XMtestc ngate pcas test_p VDD sg13_lv_pmos w=18u l=1u ng=3 as=4.08p ad=4.08p ps=25.36u pd=25.36u $ short and wide, leaves 0.3 V for TR at ss_cold
XMrep rep_p IB VDD VDD sg13_lv_pmos w=24u l=12u ng=3 as=5.44p ad=5.44p ps=33.36u pd=33.36u
XMrepc TR pcas rep_p VDD sg13_lv_pmos w=18u l=1u ng=3 as=4.08p ad=4.08p ps=25.36u pd=25.36u $ as the test leg cascode

* cascode biases
XMpcas pcas pcas VDD VDD sg13_lv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ narrow and long, sets about 0.4 V across the pmos mirror
XMpcasn pcas ncas VSS VSS sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 1 uA
XMncasp ncas IB VDD VDD sg13_lv_pmos w=8u l=12u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one finger, 2 uA
* copy of a booster load at the same current, so the booster balances at the reference cascode gate
XMncas ncas ncas VSS VSS sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* nmos mirror, reference side through its cascode
* 800 um2 each for 0.2% matching, about 90 mV across them
XMsinkr ref_mid ngate VSS VSS sg13_lv_nmos w=40u l=20u ng=4 as=8.5p ad=8.5p ps=51.7u pd=51.7u
XMsinkrc ngate ncas ref_mid VSS sg13_lv_nmos w=20u l=4u ng=2 as=5.1p ad=5.1p ps=31.02u pd=31.02u $ weak inversion, tracks the booster load over corners
XMsink out_mid ngate VSS VSS sg13_lv_nmos w=40u l=20u ng=4 as=8.5p ad=8.5p ps=51.7u pd=51.7u
XMsinkc TI boost out_mid VSS sg13_lv_nmos w=20u l=4u ng=2 as=5.1p ad=5.1p ps=31.02u pd=31.02u $ as the reference cascode

* booster, forces out_mid onto ref_mid
* the plain cascode has a gain of about 4 at 0.1 V, so TI down to 0.15 V needs the loop
XMtail tail IB VDD VDD sg13_lv_pmos w=16u l=12u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u $ two fingers, 4 uA
XMboost1 boost out_mid tail VDD sg13_lv_pmos w=40u l=4u ng=4 as=8.5p ad=8.5p ps=51.7u pd=51.7u $ 160 um2 for 0.25 mV offset
XMboost2 boost_diode ref_mid tail VDD sg13_lv_pmos w=40u l=4u ng=4 as=8.5p ad=8.5p ps=51.7u pd=51.7u $ 160 um2 for 0.25 mV offset
XMload1 boost_diode boost_diode VSS VSS sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ strong inversion, low gain for its mismatch
XMload2 boost boost_diode VSS VSS sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ strong inversion, low gain for its mismatch
* dominant pole, about 60 deg of margin against the load mirror pole
XCboost boost VSS cap_cmim w=30u l=30u

* dump path
* the series unit drops about 70 mV, so TI sits near a ladder node while dumped
XMdump dump_r dump_b VCM VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ l=0.5 um keeps its leakage out of I_T at ff_hot
XRdump TI dump_r VSS rppd w=2.5u l=96u b=0
XMinv1n dump_n DUMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum buffer
XMinv1p dump_n DUMP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum buffer
XMinv2n dump_b dump_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum buffer
XMinv2p dump_b dump_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum buffer

.ends test_mirror
