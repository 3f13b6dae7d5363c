.subckt opamp VDD VSS INP INN OUT IB

* bias
XMREF IB IB VDD VDD sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit of every pmos source, 20 uA
XMBIASN BIASN IB VDD VDD sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit
XMNBIASN BIASN BIASN VSS VSS sg13_lv_nmos w=19u l=3u ng=1 as=6.46p ad=6.46p ps=38.68u pd=38.68u $ one finger of the fold sinks
XMBIASC CASCN IB VDD VDD sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit
XMNCASC CASCN CASCN CASCN_SRC VSS sg13_lv_nmos w=6.8u l=0.2u ng=1 as=2.312p ad=2.312p ps=14.28u pd=14.28u $ cascode replica at 20 uA
XRCASCN CASCN_SRC VSS VSS rppd w=1u l=50u b=0 $ 13 kohm sets the fold nodes near 0.26 V
XMNBIASP CASCP BIASN VSS VSS sg13_lv_nmos w=19u l=3u ng=1 as=6.46p ad=6.46p ps=38.68u pd=38.68u $ one finger of the fold sinks
XMPCASC CASCP CASCP CASCP_SRC VDD sg13_lv_pmos w=6.8u l=0.2u ng=1 as=2.312p ad=2.312p ps=14.28u pd=14.28u $ cascode replica at 20 uA
XRCASCP VDD CASCP_SRC VSS rppd w=1u l=58u b=0 $ 15 kohm keeps 0.3 V across the top mirror

* input pair
XMTAIL TAIL IB VDD VDD sg13_lv_pmos w=48u l=0.3u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ 12 units
* twelve units per side average the per-device length draw of the models
XMINN0 FOLDN INN TAIL VDD sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMINN1 FOLDN INN TAIL VDD sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMINN2 FOLDN INN TAIL VDD sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMINN3 FOLDN INN TAIL VDD sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMINN4 FOLDN INN TAIL VDD sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMINN5 FOLDN INN TAIL VDD sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMINN6 FOLDN INN TAIL VDD sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMINN7 FOLDN INN TAIL VDD sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMINN8 FOLDN INN TAIL VDD sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMINN9 FOLDN INN TAIL VDD sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMINN10 FOLDN INN TAIL VDD sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMINN11 FOLDN INN TAIL VDD sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMINP0 FOLDP INP TAIL VDD sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMINP1 FOLDP INP TAIL VDD sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMINP2 FOLDP INP TAIL VDD sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMINP3 FOLDP INP TAIL VDD sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMINP4 FOLDP INP TAIL VDD sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMINP5 FOLDP INP TAIL VDD sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMINP6 FOLDP INP TAIL VDD sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMINP7 FOLDP INP TAIL VDD sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMINP8 FOLDP INP TAIL VDD sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMINP9 FOLDP INP TAIL VDD sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMINP10 FOLDP INP TAIL VDD sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMINP11 FOLDP INP TAIL VDD sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* folded cascode
XMSINKN FOLDN BIASN VSS VSS sg13_lv_nmos w=152u l=3u ng=8 as=34.58p ad=28.88p ps=193.6u pd=155u $ 8 fingers, long l for matching
XMSINKP FOLDP BIASN VSS VSS sg13_lv_nmos w=152u l=3u ng=8 as=34.58p ad=28.88p ps=193.6u pd=155u $ 8 fingers, long l for matching
XMCASN MIRROR CASCN FOLDN VSS sg13_lv_nmos w=16u l=0.2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ weak inversion for a fast fold node
XMCASP STAGE1 CASCN FOLDP VSS sg13_lv_nmos w=16u l=0.2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ weak inversion for a fast fold node
XMTOPCN MIRROR CASCP TOPN VDD sg13_lv_pmos w=16u l=0.2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ short l for a fast mirror
XMTOPCP STAGE1 CASCP TOPP VDD sg13_lv_pmos w=16u l=0.2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ short l for a fast mirror
* four units per side at high overdrive for matching
XMTOPN0 TOPN MIRROR VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMTOPN1 TOPN MIRROR VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMTOPN2 TOPN MIRROR VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMTOPN3 TOPN MIRROR VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMTOPP0 TOPP MIRROR VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMTOPP1 TOPP MIRROR VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMTOPP2 TOPP MIRROR VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMTOPP3 TOPP MIRROR VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* output stage
XMDRIVE OUT STAGE1 VSS VSS sg13_lv_nmos w=90u l=0.13u ng=15 as=18p ad=18p ps=102u pd=102u $ 12 mS into 1.3 pF
XMLOAD OUT OUTBIAS VDD VDD sg13_lv_pmos w=168u l=0.3u ng=42 as=33.12p ad=31.92p ps=192.6u pd=184u $ 42 units
* the load's gate is filtered apart from IB. Its gate-drain capacitance otherwise carries OUT onto the
* tail bias and leaves a slow tail in the step response.
XRFILTER IB OUTBIAS VSS rppd w=1u l=77u b=0 $ 20 kohm
XCFILTER OUTBIAS VDD cap_cmim w=25.8u l=25.8u $ 1 pF, corner near 5 MHz

* miller compensation
* the 2.9 kohm nulling resistor puts the zero near 0.22 GHz, at the loop crossover, for phase lead
XRZ STAGE1 COMP VSS rppd w=2u l=22u b=0
XCC COMP OUT cap_cmim w=13u l=13u $ 0.26 pF for about 0.7 GHz gbw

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
