* bias distribution from the reference current at IREF
* every leg is one or two 4 by 8 um fingers, so the ratios rest on equal devices
* VDD has no device on it because the block holds nmos only
.subckt bias_mirror VDD VSS IREF IB_OA IB_TM IB_WC

* reference diode, 10 uA
XMref IREF IREF VSS VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ l=8 um for matching and output resistance

* sinks
XMoa IB_OA IREF VSS VSS sg13_lv_nmos w=8u l=8u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u $ two fingers, 20 uA
XMtm IB_TM IREF VSS VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 uA
XMwc IB_WC IREF VSS VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 uA

* wire loads of the bias lines
XCoa IB_OA VSS cap_cmim w=2u l=2u
XCtm IB_TM VSS cap_cmim w=2u l=2u
XCwc IB_WC VSS cap_cmim w=2u l=2u

.ends bias_mirror
