* r2r_ladder: switched R-2R of 2R rppd units, with REF, INJ and feedback switches

.subckt ladder_inverter VDD VSS IN OUT
XMP OUT IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN OUT IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ladder_inverter

* inverting driver and its nmos switch, on while IN is low
.subckt ladder_switch VDD VSS IN D S w=8u ng=4
* strong pull-up, weak pull-down: a gate rises faster than its partner falls, so legs make before they break
XMP G IN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN G IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* drain side with less diffusion faces the bus
XMS D G S VSS sg13_lv_nmos w={w} l=0.13u ng={ng} as={w/ng*(0.68u+(ng/2-1)*0.38u)} ad={w*0.19u}
+ ps={2*(w/ng*(ng/2+1)+0.68u+(ng/2-1)*0.38u)} pd={(w/ng+0.38u)*ng}
.ends ladder_switch

* injection switch, off while IN is high; long channel keeps its leakage off the nodes
.subckt injection_switch VDD VSS IN D S
XMP G IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN G IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 6 uA through it: a few mV of drop leaves the test sink in saturation
XMS D G S VSS sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends injection_switch

.subckt r2r_ladder VDD VSS VREFN VCM SUM OUT TI D7 D6 D5 D4 D3 D2 D1 D0 TERM
+ HA7 HA6 HA5 HA4 HA3 HA2 HA1 HB7 HB6 HB5 HB4 HB3 HB2 HB1 TEN INJ7 INJ6 INJ5 INJ4 INJ3 INJ2 INJ1 INJ0

* every unit is 2.5u x 193u = 20 kOhm, 482 um2 for 0.074% matching
* legs, bit high on sum; the VCM switch turns its narrow drain to the leg, which sum sees while the bit is high
XIDN7 VDD VSS D7 DN7 ladder_inverter
XIDP7 VDD VSS DN7 DP7 ladder_inverter
XRL7 NL7 L7 VSS rppd w=2.5u l=193u b=0
* the msb leg must match ron_h7 / 2 + ron_leg / 2, and ron_h7 falls less than ron_leg from ss_cold to
* ff_hot. bus switches of 1.5 times the width and a series switch at N7, whose source sits near 0 V,
* follow it within 4 Ohm at tt, ss_cold and ff_hot; one leg switch was 26 Ohm high at ss_cold
XSL7A VDD VSS DN7 SUM L7 ladder_switch w=12u ng=6
XSL7B VDD VSS DP7 L7 VCM ladder_switch w=12u ng=6
XSL7N VDD VSS VSS N7 NL7 ladder_switch w=13.56u ng=6

XIDN6 VDD VSS D6 DN6 ladder_inverter
XIDP6 VDD VSS DN6 DP6 ladder_inverter
XRL6 N6 L6 VSS rppd w=2.5u l=193u b=0
XSL6A VDD VSS DN6 SUM L6 ladder_switch w=8u
XSL6B VDD VSS DP6 L6 VCM ladder_switch w=8u

XIDN5 VDD VSS D5 DN5 ladder_inverter
XIDP5 VDD VSS DN5 DP5 ladder_inverter
XRL5 N5 L5 VSS rppd w=2.5u l=193u b=0
XSL5A VDD VSS DN5 SUM L5 ladder_switch w=8u
XSL5B VDD VSS DP5 L5 VCM ladder_switch w=8u

XIDN4 VDD VSS D4 DN4 ladder_inverter
XIDP4 VDD VSS DN4 DP4 ladder_inverter
XRL4 N4 L4 VSS rppd w=2.5u l=193u b=0
XSL4A VDD VSS DN4 SUM L4 ladder_switch w=8u
XSL4B VDD VSS DP4 L4 VCM ladder_switch w=8u

XIDN3 VDD VSS D3 DN3 ladder_inverter
XIDP3 VDD VSS DN3 DP3 ladder_inverter
XRL3 N3 L3 VSS rppd w=2.5u l=193u b=0
XSL3A VDD VSS DN3 SUM L3 ladder_switch w=8u
XSL3B VDD VSS DP3 L3 VCM ladder_switch w=8u

XIDN2 VDD VSS D2 DN2 ladder_inverter
XIDP2 VDD VSS DN2 DP2 ladder_inverter
XRL2 N2 L2 VSS rppd w=2.5u l=193u b=0
XSL2A VDD VSS DN2 SUM L2 ladder_switch w=8u
XSL2B VDD VSS DP2 L2 VCM ladder_switch w=8u

XIDN1 VDD VSS D1 DN1 ladder_inverter
XIDP1 VDD VSS DN1 DP1 ladder_inverter
XRL1 N1 L1 VSS rppd w=2.5u l=193u b=0
XSL1A VDD VSS DN1 SUM L1 ladder_switch w=8u
XSL1B VDD VSS DP1 L1 VCM ladder_switch w=8u

XIDN0 VDD VSS D0 DN0 ladder_inverter
XIDP0 VDD VSS DN0 DP0 ladder_inverter
XRL0 N0 L0 VSS rppd w=2.5u l=193u b=0
XSL0A VDD VSS DN0 SUM L0 ladder_switch w=8u
XSL0B VDD VSS DP0 L0 VCM ladder_switch w=8u

* horizontal halves, switch at the upper node, sized to the leg ron at the node voltage at tt
XIHA7 VDD VSS HA7 HAN7 ladder_inverter
XRHA7 N7 MA7 VSS rppd w=2.5u l=193u b=0
XSHA7 VDD VSS HAN7 N6 MA7 ladder_switch w=6.02u
XIHB7 VDD VSS HB7 HBN7 ladder_inverter
XRHB7 N7 MB7 VSS rppd w=2.5u l=193u b=0
XSHB7 VDD VSS HBN7 N6 MB7 ladder_switch w=6.02u

XIHA6 VDD VSS HA6 HAN6 ladder_inverter
XRHA6 N6 MA6 VSS rppd w=2.5u l=193u b=0
XSHA6 VDD VSS HAN6 N5 MA6 ladder_switch w=6.86u
XIHB6 VDD VSS HB6 HBN6 ladder_inverter
XRHB6 N6 MB6 VSS rppd w=2.5u l=193u b=0
XSHB6 VDD VSS HBN6 N5 MB6 ladder_switch w=6.86u

XIHA5 VDD VSS HA5 HAN5 ladder_inverter
XRHA5 N5 MA5 VSS rppd w=2.5u l=193u b=0
XSHA5 VDD VSS HAN5 N4 MA5 ladder_switch w=7.38u
XIHB5 VDD VSS HB5 HBN5 ladder_inverter
XRHB5 N5 MB5 VSS rppd w=2.5u l=193u b=0
XSHB5 VDD VSS HBN5 N4 MB5 ladder_switch w=7.38u

XIHA4 VDD VSS HA4 HAN4 ladder_inverter
XRHA4 N4 MA4 VSS rppd w=2.5u l=193u b=0
XSHA4 VDD VSS HAN4 N3 MA4 ladder_switch w=7.68u
XIHB4 VDD VSS HB4 HBN4 ladder_inverter
XRHB4 N4 MB4 VSS rppd w=2.5u l=193u b=0
XSHB4 VDD VSS HBN4 N3 MB4 ladder_switch w=7.68u

XIHA3 VDD VSS HA3 HAN3 ladder_inverter
XRHA3 N3 MA3 VSS rppd w=2.5u l=193u b=0
XSHA3 VDD VSS HAN3 N2 MA3 ladder_switch w=7.84u
XIHB3 VDD VSS HB3 HBN3 ladder_inverter
XRHB3 N3 MB3 VSS rppd w=2.5u l=193u b=0
XSHB3 VDD VSS HBN3 N2 MB3 ladder_switch w=7.84u

XIHA2 VDD VSS HA2 HAN2 ladder_inverter
XRHA2 N2 MA2 VSS rppd w=2.5u l=193u b=0
XSHA2 VDD VSS HAN2 N1 MA2 ladder_switch w=7.90u
XIHB2 VDD VSS HB2 HBN2 ladder_inverter
XRHB2 N2 MB2 VSS rppd w=2.5u l=193u b=0
XSHB2 VDD VSS HBN2 N1 MB2 ladder_switch w=7.90u

XIHA1 VDD VSS HA1 HAN1 ladder_inverter
XRHA1 N1 MA1 VSS rppd w=2.5u l=193u b=0
XSHA1 VDD VSS HAN1 N0 MA1 ladder_switch w=7.96u
XIHB1 VDD VSS HB1 HBN1 ladder_inverter
XRHB1 N1 MB1 VSS rppd w=2.5u l=193u b=0
XSHB1 VDD VSS HBN1 N0 MB1 ladder_switch w=7.96u

XIINJ7 VDD VSS INJ7 INJN7 ladder_inverter
XSINJ7 VDD VSS INJN7 TI N7 injection_switch
XIINJ6 VDD VSS INJ6 INJN6 ladder_inverter
XSINJ6 VDD VSS INJN6 TI N6 injection_switch
XIINJ5 VDD VSS INJ5 INJN5 ladder_inverter
XSINJ5 VDD VSS INJN5 TI N5 injection_switch
XIINJ4 VDD VSS INJ4 INJN4 ladder_inverter
XSINJ4 VDD VSS INJN4 TI N4 injection_switch
XIINJ3 VDD VSS INJ3 INJN3 ladder_inverter
XSINJ3 VDD VSS INJN3 TI N3 injection_switch
XIINJ2 VDD VSS INJ2 INJN2 ladder_inverter
XSINJ2 VDD VSS INJN2 TI N2 injection_switch
XIINJ1 VDD VSS INJ1 INJN1 ladder_inverter
XSINJ1 VDD VSS INJN1 TI N1 injection_switch
XIINJ0 VDD VSS INJ0 INJN0 ladder_inverter
XSINJ0 VDD VSS INJN0 TI N0 injection_switch

* terminator, on sum only in the last test step
XITN VDD VSS TERM TERMN ladder_inverter
XITP VDD VSS TERMN TERMP ladder_inverter
XRT N0 LT VSS rppd w=2.5u l=193u b=0
XSTA VDD VSS TERMN SUM LT ladder_switch w=8u
XSTB VDD VSS TERMP LT VCM ladder_switch w=8u

* reference switch, open in test
* carries the whole 25 uA at 0 V, where its ron only scales the gain
XSREF VDD VSS TEN VREFN N7 ladder_switch w=20u ng=8

* feedback: rf alone in use, rf plus a second unit in test, both switches at the sum end
XRF OUT F VSS rppd w=2.5u l=193u b=0
XSF VDD VSS TEN SUM F ladder_switch w=8.5u
XRFT F G VSS rppd w=2.5u l=193u b=0
XITEN VDD VSS TEN TENN ladder_inverter
XSFT VDD VSS TENN SUM G ladder_switch w=8.5u
* 0.12 pF: rf cf of 2.4 ns, about 0.15 of the summing-node capacitance at code 255
XCF OUT SUM cap_cmim w=8.8u l=8.8u

.ends r2r_ladder
