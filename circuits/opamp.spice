.subckt opamp VDD VSS INP INN OUT IB

* bias
XMREF IB IB VDD VDD sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit of every pmos source, 20 uA
XMBIASN BIASN IB VDD VDD sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNBIASN BIASN BIASN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one finger of the fold sinks
XMBIASC CASCN IB VDD VDD sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNCASC CASCN CASCN CASCN_SRC VSS sg13_lv_nmos w=2.7u l=0.2u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u $ cascode replica at 20 uA
XRCASCN CASCN_SRC VSS VSS rppd w=1u l=48u b=0 $ 12.5 kohm sets the fold nodes near 0.25 V
XMNBIASP CASCP BIASN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPCASC CASCP CASCP CASCP_SRC VDD sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode replica at 20 uA
XRCASCP VDD CASCP_SRC VSS rppd w=1u l=60u b=0 $ 15.6 kohm leaves 0.31 V across the top mirror
XMBIASL BIASL IB VDD VDD sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ two units
XMNBIASL BIASL BIASL VSS VSS sg13_lv_nmos w=7.5u l=1.5u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u $ one finger of the load
* the load bias is a diode at 40 uA with a capacitor, not an rc filter. Its low impedance
* returns the charge that the load's gate-drain capacitance takes from OUT within about 2 ns.
XCBIASL BIASL VSS cap_cmim w=25.8u l=25.8u

* input pair
XMTAIL TAIL IB VDD VDD sg13_lv_pmos w=48u l=0.3u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ 12 units
* sized for speed, not for offset, because the nulling path removes the offset
XMINN FOLDN INN TAIL VDD sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMINP FOLDP INP TAIL VDD sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* folded cascode
XMSINKN FOLDN BIASN VSS VSS sg13_lv_nmos w=30u l=0.5u ng=15 as=6p ad=6p ps=38u pd=38u $ 15 units, 1.25 times the tail
XMSINKP FOLDP BIASN VSS VSS sg13_lv_nmos w=30u l=0.5u ng=15 as=6p ad=6p ps=38u pd=38u $ 15 units, 1.25 times the tail
XMCASN MIRROR CASCN FOLDN VSS sg13_lv_nmos w=16u l=0.2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMCASP STAGE1 CASCN FOLDP VSS sg13_lv_nmos w=16u l=0.2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMTOPCN MIRROR CASCP TOPN VDD sg13_lv_pmos w=24u l=0.2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMTOPCP STAGE1 CASCP TOPP VDD sg13_lv_pmos w=24u l=0.2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
* the mirror is a scaled copy of the output stage's driver (same length and current density),
* so MIRROR sits at the balance voltage of STAGE1 at every corner and supply
XMTOPN TOPN MIRROR VDD VDD sg13_lv_pmos w=15.2u l=0.13u ng=2 as=5.168p ad=2.888p ps=31.76u pd=15.96u
XMTOPP TOPP MIRROR VDD VDD sg13_lv_pmos w=15.2u l=0.13u ng=2 as=5.168p ad=2.888p ps=31.76u pd=15.96u

* output stage
XMDRIVE OUT STAGE1 VDD VDD sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XMLOAD OUT BIASL VSS VSS sg13_lv_nmos w=150u l=1.5u ng=20 as=30.75p ad=28.5p ps=173.2u pd=157.6u $ 20 fingers, 800 uA

* miller compensation
* the capacitor returns through the cascode at FOLDP, not to STAGE1, so the driver's gate carries
* only its own capacitance and the second pole stays near 1 GHz
XRZ FOLDP COMP VSS rppd w=2u l=2u b=0
XCC COMP OUT cap_cmim w=13u l=13u

* nulling amplifier
* equal sense resistors keep the large gates off SUM and cancel their leakage
XRSENSEP INP NULLP VSS rppd w=1u l=160u b=0
XRSENSEN INN NULLN VSS rppd w=1u l=160u b=0
XMNULLT NULLTAIL IB VDD VDD sg13_lv_pmos w=1u l=2.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pair in weak inversion and load in strong inversion, both large, set the residual offset
XMNULLA NULLD NULLP NULLTAIL VDD sg13_lv_pmos w=200u l=20u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
XMNULLB INT1 NULLN NULLTAIL VDD sg13_lv_pmos w=200u l=20u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
XMNLOADA NULLD NULLD VSS VSS sg13_lv_nmos w=8u l=160u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNLOADB INT1 NULLD VSS VSS sg13_lv_nmos w=8u l=160u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* both load gates leak from NULLD, so INT1 carries a gate that leaks as much. With its drain at
* VSS it leaks 2.5 times more per area than a load, hence its width.
XMNDUMMY VSS INT1 VSS VSS sg13_lv_nmos w=6.4u l=160u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u

* integrator stage
XMNTAILREF NTAILREF IB VDD VDD sg13_lv_pmos w=1u l=1.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNTAILDIODE NTAILREF NTAILREF VSS VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMNTAIL2 TAIL2 NTAILREF VSS VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMAMP2A INT2 INT1 TAIL2 VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMAMP2B PDIODE2 NULLD TAIL2 VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPLOAD2A PDIODE2 PDIODE2 VDD VDD sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMPLOAD2B INT2 PDIODE2 VDD VDD sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XCINT INT2 INT1 cap_cmim w=68u l=68u

* correction, a degenerated split pair whose tails clamp it near 15 mV at the input (the main
* path's own offset is about 4.5 mV, 1 sigma). It draws from the fold's top nodes, because at
* FOLDN and FOLDP the pair's tails would have no headroom at ss_cold.
* the pair's reference is a quiet replica of PDIODE2, so the loop has a single path through INT2
XMNREF2 CORRREF NTAILREF VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPREF2 CORRREF CORRREF VDD VDD sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMCTAILA CORRA NTAILREF VSS VSS sg13_lv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XMCTAILB CORRB NTAILREF VSS VSS sg13_lv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XMCORRA TOPN INT2 CORRA VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMCORRB TOPP CORRREF CORRB VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XRDEGEN CORRA CORRB VSS rppd w=1u l=20u b=0 $ 5.5 kohm, so the tails limit the correction before INT2 reaches the rail at ff_hot

* estimated wire loads
XWTAIL TAIL VSS cparasitic c=5f
XWFOLDN FOLDN VSS cparasitic c=3f
XWFOLDP FOLDP VSS cparasitic c=3f
XWMIRROR MIRROR VSS cparasitic c=3f
XWSTAGE1 STAGE1 VSS cparasitic c=3f
XWOUT OUT VSS cparasitic c=5f
XWINN INN VSS cparasitic c=3f
XWINP INP VSS cparasitic c=3f

.ends opamp
