* code bits from the swept source code, each through its 50 Ohm driver
* between two whole codes every bit moves linearly from its old to its new level over 0.8 code, and the
* sweep steps in tenths of a code: the switch drivers then never jump a rail within one point, which
* throws Newton into gmin stepping, and each whole code, 0.1 code clear of the ramps, sees clean levels
.func bit(code, weight) = floor(code/weight + 1e-6) - 2*floor(code/(2*weight) + 1e-6)
.func whole(code) = floor(code + 1e-6)
.func blend(code) = max(0, min(1, (code - whole(code) - 0.1)/0.8))
.func level(code, weight) = (1 - blend(code))*bit(whole(code), weight) + blend(code)*bit(whole(code) + 1, weight)
Vcode code 0 0
BD7 d7_source 0 V = {vdd} * level(v(code), 128)
BD6 d6_source 0 V = {vdd} * level(v(code), 64)
BD5 d5_source 0 V = {vdd} * level(v(code), 32)
BD4 d4_source 0 V = {vdd} * level(v(code), 16)
BD3 d3_source 0 V = {vdd} * level(v(code), 8)
BD2 d2_source 0 V = {vdd} * level(v(code), 4)
BD1 d1_source 0 V = {vdd} * level(v(code), 2)
BD0 d0_source 0 V = {vdd} * level(v(code), 1)
RD7 d7_source D7 50
RD6 d6_source D6 50
RD5 d5_source D5 50
RD4 d4_source D4 50
RD3 d3_source D3 50
RD2 d2_source D2 50
RD1 d1_source D1 50
RD0 d0_source D0 50
