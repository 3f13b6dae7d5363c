* test current sink I_T and its replica source I_R, both mirrored from IB
* the booster output and the cascode gate it drives are separate ports, for the loop probe
.subckt test_mirror_core VDD VSS VCM IB DUMP TI TR BOOST GATE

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
* reference cascode gate, puts about 90 mV across the sink mirror
XMncas ncas ncas VSS VSS sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* nmos mirror, reference side through its cascode
* 800 um2 each for 0.2% matching, about 90 mV across them
XMsinkr ref_mid ngate VSS VSS sg13_lv_nmos w=40u l=20u ng=4 as=8.5p ad=8.5p ps=51.7u pd=51.7u
XMsinkrc ngate ncas ref_mid VSS sg13_lv_nmos w=20u l=4u ng=2 as=5.1p ad=5.1p ps=31.02u pd=31.02u $ weak inversion, tracks the ncas diode over corners
XMsink out_mid ngate VSS VSS sg13_lv_nmos w=40u l=20u ng=4 as=8.5p ad=8.5p ps=51.7u pd=51.7u
XMsinkc TI GATE out_mid VSS sg13_lv_nmos w=20u l=4u ng=2 as=5.1p ad=5.1p ps=31.02u pd=31.02u $ as the reference cascode

* booster, forces out_mid onto ref_mid
* the plain cascode has a gain of about 4 at 0.1 V, so TI down to 0.15 V needs the loop
* folded, because BOOST sits near 0.4 V and a plain pair would have under 0.15 V across it
XMtail tail IB VDD VDD sg13_lv_pmos w=16u l=12u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u $ two fingers, 4 uA
XMboost1 fold1 out_mid tail VDD sg13_lv_pmos w=40u l=4u ng=4 as=8.5p ad=8.5p ps=51.7u pd=51.7u $ 160 um2 against offset
XMboost2 fold2 ref_mid tail VDD sg13_lv_pmos w=40u l=4u ng=4 as=8.5p ad=8.5p ps=51.7u pd=51.7u $ 160 um2 against offset
XMfold1 fold1 fold_bias VSS VSS sg13_lv_nmos w=32u l=16u ng=4 as=6.8p ad=6.8p ps=41.7u pd=41.7u $ four fingers, 4 uA, long for a flat current at fold nodes down to 0.18 V
XMfold2 fold2 fold_bias VSS VSS sg13_lv_nmos w=32u l=16u ng=4 as=6.8p ad=6.8p ps=41.7u pd=41.7u $ four fingers, 4 uA, long for a flat current at fold nodes down to 0.18 V
XMcasc1 BOOST casc_bias fold1 VSS sg13_lv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMcasc2 load casc_bias fold2 VSS sg13_lv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMload1 load_top1 load VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ small for a fast mirror, the pair's larger gm divides its offset
XMload2 load_top2 load VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ small for a fast mirror, the pair's larger gm divides its offset
* cascodes on the shared pmos bias hold both loads at about 0.4 V, so BOOST can move without changing their currents
XMloadc1 load pcas load_top1 VDD sg13_lv_pmos w=6u l=3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMloadc2 BOOST pcas load_top2 VDD sg13_lv_pmos w=6u l=3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* dominant pole, with a zero near 6 MHz against the mirror and fold poles
XCboost boost_zero VSS cap_cmim w=33u l=33u
XRzero BOOST boost_zero VSS rppd w=1u l=57u b=0
* clamp, so a TI left without a path cannot hold the cascode gate at the rail for microseconds
XMclamp BOOST BOOST VCM VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* booster biases
XMbiasp casc_bias IB VDD VDD sg13_lv_pmos w=8u l=12u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one finger, 2 uA
XMcascb casc_bias casc_bias fold_bias VSS sg13_lv_nmos w=32u l=4u ng=2 as=8.16p ad=8.16p ps=49.02u pd=49.02u $ twice the cascode width, sets the fold nodes about 20 mV below the sink gates
XMfoldb fold_bias fold_bias VSS VSS sg13_lv_nmos w=16u l=16u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u

* dump path
* the series unit drops about 70 mV, so TI sits near a ladder node while dumped
XMdump dump_r dump_b VCM VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ l=0.5 um keeps its leakage out of I_T at ff_hot
XRdump TI dump_r VSS rppd w=2.5u l=96u b=0
XMinv1n dump_n DUMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum buffer
XMinv1p dump_n DUMP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum buffer
XMinv2n dump_b dump_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum buffer
XMinv2p dump_b dump_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum buffer

.ends test_mirror_core

.subckt test_mirror VDD VSS VCM IB DUMP TI TR
Xcore VDD VSS VCM IB DUMP TI TR boost boost test_mirror_core
.ends test_mirror
