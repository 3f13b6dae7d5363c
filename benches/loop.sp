Cosmatch loop: loop gain by Tian's probe at codes 0, 1, 128, 255 and in every test step
.include ../circuits/cosmatch.spice
.include supplies.spice

* the blocks of cosmatch wired as there, with the probe between the ladder's SUM and the op-amp's input
XLADDER VDD 0 VREFN VCM SUM OUT TI D7 D6 D5 D4 D3 D2 D1 D0 TERM
+ HA7 HA6 HA5 HA4 HA3 HA2 HA1 HB7 HB6 HB5 HB4 HB3 HB2 HB1 TEN INJ7 INJ6 INJ5 INJ4 INJ3 INJ2 INJ1 INJ0 r2r_ladder
XOPAMP VDD 0 VCM INN OUT IB_OA opamp
XMIRROR VDD 0 VCM IB_TM DUMP TI TR test_mirror
XWINDOW VDD 0 VCM OUT TR IB_WC WSEL1 WSEL0 A B window_comp
XBIAS VDD 0 IREF IB_OA IB_TM IB_WC bias_mirror
XWOA IB_OA 0 cparasitic c=10f
XWTM IB_TM 0 cparasitic c=10f
XWWC IB_WC 0 cparasitic c=10f
XWTR TR 0 cparasitic c=10f

* tian's probe as the two ports of one sp analysis, so that both injections share one operating
* point. port 2 reaches SUM through a capacitor, which keeps it out of the operating point and is
* taken out of z22 again below.
Vprobe SUM INN dc 0 portnum 1
Vinject inject 0 dc 0 portnum 2
Cinject inject SUM 1u

* controls, each through its 50 Ohm driver
VD7 d7_source 0 0
RD7 d7_source D7 50
VD6 d6_source 0 0
RD6 d6_source D6 50
VD5 d5_source 0 0
RD5 d5_source D5 50
VD4 d4_source 0 0
RD4 d4_source D4 50
VD3 d3_source 0 0
RD3 d3_source D3 50
VD2 d2_source 0 0
RD2 d2_source D2 50
VD1 d1_source 0 0
RD1 d1_source D1 50
VD0 d0_source 0 0
RD0 d0_source D0 50
VTERM term_source 0 0
RTERM term_source TERM 50
VHA7 ha7_source 0 0
RHA7 ha7_source HA7 50
VHA6 ha6_source 0 0
RHA6 ha6_source HA6 50
VHA5 ha5_source 0 0
RHA5 ha5_source HA5 50
VHA4 ha4_source 0 0
RHA4 ha4_source HA4 50
VHA3 ha3_source 0 0
RHA3 ha3_source HA3 50
VHA2 ha2_source 0 0
RHA2 ha2_source HA2 50
VHA1 ha1_source 0 0
RHA1 ha1_source HA1 50
VHB7 hb7_source 0 0
RHB7 hb7_source HB7 50
VHB6 hb6_source 0 0
RHB6 hb6_source HB6 50
VHB5 hb5_source 0 0
RHB5 hb5_source HB5 50
VHB4 hb4_source 0 0
RHB4 hb4_source HB4 50
VHB3 hb3_source 0 0
RHB3 hb3_source HB3 50
VHB2 hb2_source 0 0
RHB2 hb2_source HB2 50
VHB1 hb1_source 0 0
RHB1 hb1_source HB1 50
VTEN ten_source 0 0
RTEN ten_source TEN 50
VINJ7 inj7_source 0 0
RINJ7 inj7_source INJ7 50
VINJ6 inj6_source 0 0
RINJ6 inj6_source INJ6 50
VINJ5 inj5_source 0 0
RINJ5 inj5_source INJ5 50
VINJ4 inj4_source 0 0
RINJ4 inj4_source INJ4 50
VINJ3 inj3_source 0 0
RINJ3 inj3_source INJ3 50
VINJ2 inj2_source 0 0
RINJ2 inj2_source INJ2 50
VINJ1 inj1_source 0 0
RINJ1 inj1_source INJ1 50
VINJ0 inj0_source 0 0
RINJ0 inj0_source INJ0 50
VDUMP dump_source 0 0
RDUMP dump_source DUMP 50
VWSEL1 wsel1_source 0 0
RWSEL1 wsel1_source WSEL1 50
VWSEL0 wsel0_source 0 0
RWSEL0 wsel0_source WSEL0 50

.control
setplot new
set book = $curplot
let high = @vsupply[dc]
let block = @cinject[capacitance]
let index = 1
set wr_singlescale

* configurations 1 to 4 are codes 0, 1, 128 and 255 in normal operation, 5 to 38 the test steps
while index <= 38
  let step = index - 4
  let code = 0
  if index = 2
    let code = 1
  end
  if index = 3
    let code = 128
  end
  if index = 4
    let code = 255
  end

  * node under test, pattern (0 A, 1 B), half alone (0 a, 1 b, 2 both) and window (0 W4, 1 W5, 2 W6)
  let node = 0
  let pattern = 0
  let half = 2
  let window = 1
  if step >= 1 & step <= 2
    let node = 7
    let pattern = step - 1
  end
  if step >= 3 & step <= 30
    let node = 7 - floor((step - 3) / 4)
    let pattern = (step - 3) - 2 * floor((step - 3) / 2)
    let half = floor(((step - 3) - 4 * floor((step - 3) / 4)) / 2)
    let window = 2 - 2 * pattern
  end
  if step >= 31
    let pattern = step - 31
  end

  let test = high * (step >= 1)
  alter vten dc = $&test
  let level = high - test
  alter vdump dc = $&level
  let level = high * floor(window / 2)
  alter vwsel1 dc = $&level
  let level = high * (window - 2 * floor(window / 2))
  alter vwsel0 dc = $&level
  let level = high * (step >= 1) * (pattern = 1 | step = 34)
  alter vterm dc = $&level

  let rest = code
  foreach bit 0 1 2 3 4 5 6 7
    let level = high * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    if step >= 1
      let level = high * (((pattern = 1) + ($bit = node)) = 1)
    end
    if step = 33
      let level = 0
    end
    if step = 34
      let level = high * ($bit = 0)
    end
    alter vd$bit dc = $&level
    let level = high * (step >= 1) * ($bit = node)
    alter vinj$bit dc = $&level
  end
  foreach branch 7 6 5 4 3 2 1
    let cut = (step >= 1) * ($branch = node + 1)
    let alone = (step >= 1) * ($branch = node)
    let level = high * (1 - cut) * (1 - alone * (half = 1))
    alter vha$branch dc = $&level
    let level = high * (1 - cut) * (1 - alone * (half = 0))
    alter vhb$branch dc = $&level
  end

  set label = "step $&step"
  if index <= 4
    set label = "code $&code"
  end

  set number = "$&index"
  set name = loop_{$number}.dat
  echo "configuration $number is $label"

  * the network's impedance matrix at the break, for the margin post
  sp dec 20 1k 10g
  let z22 = z_2_2 - 1 / (2 * pi * j(frequency) * {$book}.block)
  wrdata $name z_1_1 z_1_2 z_2_1 z22
  set ports = $curplot
  setplot $book
  destroy $ports
  let index = index + 1
end
rusage time
.endc
.end
