Cosmatch linearity: 256-code DC sweep in normal operation
.include ../circuits/cosmatch.spice
.include supplies.spice

XDUT VDD 0 VCM VREFN IREF OUT D7 D6 D5 D4 D3 D2 D1 D0 TERM
+ HA7 HA6 HA5 HA4 HA3 HA2 HA1 HB7 HB6 HB5 HB4 HB3 HB2 HB1 TEN INJ7 INJ6 INJ5 INJ4 INJ3 INJ2 INJ1 INJ0
+ DUMP WSEL1 WSEL0 A B cosmatch

* code bits, each through its 50 Ohm driver
* each bit ramps over 0.8 code between integer codes: a sweep in tenths of a code then converges
* without gmin stepping, and integer codes, 0.1 code clear of every ramp, see clean levels
Vcode code 0 0
BD7 d7_source 0 V = {vdd} * max(0, min(1, (((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256)) < 0.5 ? 0.5 - (((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))*160 : ((((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256)) < 1.5 ? 0.5 + ((((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))-1)*160 : 0.5 + (2-(((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256)))*320)))
BD6 d6_source 0 V = {vdd} * max(0, min(1, (((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128)) < 0.5 ? 0.5 - (((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))*80 : ((((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128)) < 1.5 ? 0.5 + ((((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))-1)*80 : 0.5 + (2-(((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128)))*160)))
BD5 d5_source 0 V = {vdd} * max(0, min(1, (((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64)) < 0.5 ? 0.5 - (((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))*40 : ((((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64)) < 1.5 ? 0.5 + ((((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))-1)*40 : 0.5 + (2-(((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64)))*80)))
BD4 d4_source 0 V = {vdd} * max(0, min(1, (((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32)) < 0.5 ? 0.5 - (((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))*20 : ((((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32)) < 1.5 ? 0.5 + ((((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))-1)*20 : 0.5 + (2-(((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32)))*40)))
BD3 d3_source 0 V = {vdd} * max(0, min(1, (((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16)) < 0.5 ? 0.5 - (((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))*10 : ((((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16)) < 1.5 ? 0.5 + ((((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))-1)*10 : 0.5 + (2-(((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16)))*20)))
BD2 d2_source 0 V = {vdd} * max(0, min(1, (((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8)) < 0.5 ? 0.5 - (((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))*5 : ((((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8)) < 1.5 ? 0.5 + ((((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))-1)*5 : 0.5 + (2-(((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8)))*10)))
BD1 d1_source 0 V = {vdd} * max(0, min(1, (((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4)) < 0.5 ? 0.5 - (((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))*2.5 : ((((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4)) < 1.5 ? 0.5 + ((((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))-1)*2.5 : 0.5 + (2-(((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4)))*5)))
BD0 d0_source 0 V = {vdd} * max(0, min(1, (((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2)) < 0.5 ? 0.5 - (((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))*1.25 : ((((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2)) < 1.5 ? 0.5 + ((((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))-1)*1.25 : 0.5 + (2-(((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2)))*2.5)))
RD7 d7_source D7 50
RD6 d6_source D6 50
RD5 d5_source D5 50
RD4 d4_source D4 50
RD3 d3_source D3 50
RD2 d2_source D2 50
RD1 d1_source D1 50
RD0 d0_source D0 50

* normal operation: both halves on, no test current, window W5
Vhigh high 0 {vdd}
Vlow low 0 0
RHA7 high HA7 50
RHA6 high HA6 50
RHA5 high HA5 50
RHA4 high HA4 50
RHA3 high HA3 50
RHA2 high HA2 50
RHA1 high HA1 50
RHB7 high HB7 50
RHB6 high HB6 50
RHB5 high HB5 50
RHB4 high HB4 50
RHB3 high HB3 50
RHB2 high HB2 50
RHB1 high HB1 50
RDUMP high DUMP 50
RWSEL0 high WSEL0 50
RWSEL1 low WSEL1 50
RTERM low TERM 50
RTEN low TEN 50
RINJ7 low INJ7 50
RINJ6 low INJ6 50
RINJ5 low INJ5 50
RINJ4 low INJ4 50
RINJ3 low INJ3 50
RINJ2 low INJ2 50
RINJ1 low INJ1 50
RINJ0 low INJ0 50

.control
dc Vcode 0 255 0.1
wrdata linearity.dat v(out)
.endc
.end
