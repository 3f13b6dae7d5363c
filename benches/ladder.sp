Cosmatch ladder: output current of the ladder alone at every code

XDUT VDD 0 VREFN VCM SUM OUT TI D7 D6 D5 D4 D3 D2 D1 D0 TERM
+ HA7 HA6 HA5 HA4 HA3 HA2 HA1 HB7 HB6 HB5 HB4 HB3 HB2 HB1 TEN INJ7 INJ6 INJ5 INJ4 INJ3 INJ2 INJ1 INJ0 r2r_ladder

* supply and references
Vsupply supply 0 {vdd}
Rsupply supply VDD 0.5
Vcommon common 0 0.25
Rcommon common VCM 2
Vreference reference 0 0
Rreference reference VREFN 2

* summing node held at vcm in place of the op-amp
Vsum sum_drive 0 0.25
Rsum sum_drive SUM 2

* out at mid-scale: rf adds a constant current to sum, which drops out of every step
Vout OUT 0 0.5

* the test sink resting in its dump, about 70 mV below vcm
Vtest TI 0 0.18

* code bits, each through its 50 Ohm driver
Vcode code 0 0
BD7 d7_source 0 V = {vdd} * (floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))
BD6 d6_source 0 V = {vdd} * (floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
BD5 d5_source 0 V = {vdd} * (floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
BD4 d4_source 0 V = {vdd} * (floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
BD3 d3_source 0 V = {vdd} * (floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
BD2 d2_source 0 V = {vdd} * (floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
BD1 d1_source 0 V = {vdd} * (floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
BD0 d0_source 0 V = {vdd} * (floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
RD7 d7_source D7 50
RD6 d6_source D6 50
RD5 d5_source D5 50
RD4 d4_source D4 50
RD3 d3_source D3 50
RD2 d2_source D2 50
RD1 d1_source D1 50
RD0 d0_source D0 50

.include ladder_controls.spice

.control
save vsum#branch
dc Vcode 0 255 1

* every code solved
let points = length(vsum#branch)
if points <> 256
  echo "error: the sweep solved $&points of 256 codes"
  quit 1
end

* current drawn out of sum, endpoint line
let current = -vsum#branch
let lsb = (current[255] - current[0]) / 255
if lsb <= 0
  echo "error: the full-scale current is not positive"
  quit 1
end
let steps = current[1,255] - current[0,254]
let dnl = steps / lsb - 1
let inl = (current - current[0]) / lsb - vector(256)
let dnl_lsb = vecmax(abs(dnl))
let inl_lsb = vecmax(abs(inl))
let lsb_na = lsb * 1e9
echo "dnl_lsb = $&dnl_lsb"
echo "inl_lsb = $&inl_lsb"
echo "lsb_na = $&lsb_na"
rusage time
.endc
.end
