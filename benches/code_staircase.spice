* code bits as a binary count, one code every code_time, each through its 50 Ohm driver
* a bit of weight w first rises half a code before code w: every whole code is sampled half a code (1 us)
* after the last edge, settled, while the nulling loop follows the slow ramp of OUT with a lag of
* tens of microvolts at SUM
* 2 ns edges: with 5 ns edges three runs of 33 stopped on a timestep too small in the middle of a carry's edge
.param code_time = 2u edge = 2n
Vcode code 0 pwl(0 0 {256*code_time} 256)
* Vbreak drives nothing: its corners are breakpoints at every whole code, so each code has a time point at
* its sampling instant, and 100 ns before every edge, so no step much longer than 100 ns runs into an edge
* (with steps of up to 1 us into the edges, an ss_cold run stopped on a timestep too small at the code 4 to 5 edge)
Vbreak break 0 pulse(0 1 0 {code_time/2 - 100n} {code_time/2} 100n {code_time})
VD7 d7_source 0 pulse(0 {vdd} {127.5*code_time} {edge} {edge} {128*code_time - edge} {256*code_time})
VD6 d6_source 0 pulse(0 {vdd} {63.5*code_time} {edge} {edge} {64*code_time - edge} {128*code_time})
VD5 d5_source 0 pulse(0 {vdd} {31.5*code_time} {edge} {edge} {32*code_time - edge} {64*code_time})
VD4 d4_source 0 pulse(0 {vdd} {15.5*code_time} {edge} {edge} {16*code_time - edge} {32*code_time})
VD3 d3_source 0 pulse(0 {vdd} {7.5*code_time} {edge} {edge} {8*code_time - edge} {16*code_time})
VD2 d2_source 0 pulse(0 {vdd} {3.5*code_time} {edge} {edge} {4*code_time - edge} {8*code_time})
VD1 d1_source 0 pulse(0 {vdd} {1.5*code_time} {edge} {edge} {2*code_time - edge} {4*code_time})
VD0 d0_source 0 pulse(0 {vdd} {0.5*code_time} {edge} {edge} {code_time - edge} {2*code_time})
RD7 d7_source D7 50
RD6 d6_source D6 50
RD5 d5_source D5 50
RD4 d4_source D4 50
RD3 d3_source D3 50
RD2 d2_source D2 50
RD1 d1_source D1 50
RD0 d0_source D0 50
