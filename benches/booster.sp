Cosmatch booster: loop gain of the test mirror's booster by Tian's probe, TI at its lowest and highest node voltage

Vsupply supply 0 {vdd}
Rsupply supply VDD 0.5
Vcommon common 0 0.25
Rcommon common VCM 2
Vbias bias_supply 0 {vdd}
Ireference bias_supply IREF 10u
Rreference_shunt bias_supply IREF 10meg
XBIAS VDD 0 IREF IB_OA IB_TM IB_WC bias_mirror
XWTM IB_TM 0 cparasitic c=10f

* test mirror in test, the probe between the booster output and the cascode gate
Vdump dump_source 0 0
Rdump dump_source DUMP 50
XMIRROR VDD 0 VCM IB_TM DUMP TI TR BOOST GATE test_mirror_core
Vprobe BOOST GATE dc 0 ac 1
Iprobe 0 BOOST dc 0 ac 0

* ladder node seen through the injection switch, and the tap string on TR
Vnode node 0 0.216
Vsink node node_probed 0
XRnode node_probed TI 0 rppd w=2.5u l=105.5u b=0
XRstring TR VCM 0 rppd w=2.5u l=249.7u b=0
XWTR TR 0 cparasitic c=10f

* the closed cell beside it, on the same node source, shows that the probe leaves the operating point alone
XCLOSED VDD 0 VCM IB_WC DUMP TI_CLOSED TR_CLOSED test_mirror
Vsink_closed node node_closed 0
XRnode_closed node_closed TI_CLOSED 0 rppd w=2.5u l=105.5u b=0
XRstring_closed TR_CLOSED VCM 0 rppd w=2.5u l=249.7u b=0
XWIB IB_WC 0 cparasitic c=10f

.control
set wr_singlescale
let index = 1

* node sources for TI at about 0.15 V and at about VCM
foreach level 0.216 0.316
  alter vnode dc = $level
  op
  let offset_mv = (v(xmirror.out_mid) - v(xmirror.ref_mid)) * 1e3
  let probed_ua = i(vsink) * 1e6
  let closed_ua = i(vsink_closed) * 1e6
  echo "configuration $&index: TI at $&v(ti) V, out_mid less ref_mid $&offset_mv mV, I_T $&probed_ua uA, closed cell $&closed_ua uA"

  * tian's probe: voltage injection, then current injection
  ac dec 20 1k 10g
  set first = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 20 1k 10g
  alter vprobe ac = 1
  alter iprobe ac = 0

  * both injections, for the margin post
  set number = "$&index"
  set name = booster_{$number}.dat
  wrdata $name {$first}.v(boost) {$first}.i(vprobe) v(boost) i(vprobe)
  let index = index + 1
end
rusage time
.endc
.end
