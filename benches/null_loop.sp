Cosmatch nulling loop: loop gain of the op-amp's nulling path in the macro at codes 0 and 255
.include ../circuits/cosmatch.spice
.include supplies.spice

XDUT VDD 0 VCM VREFN IREF OUT D7 D6 D5 D4 D3 D2 D1 D0 TERM
+ HA7 HA6 HA5 HA4 HA3 HA2 HA1 HB7 HB6 HB5 HB4 HB3 HB2 HB1 TEN INJ7 INJ6 INJ5 INJ4 INJ3 INJ2 INJ1 INJ0
+ DUMP WSEL1 WSEL0 A B cosmatch

* normal operation, code set per run
VCODE code_source 0 0
RD7 code_source D7 50
RD6 code_source D6 50
RD5 code_source D5 50
RD4 code_source D4 50
RD3 code_source D3 50
RD2 code_source D2 50
RD1 code_source D1 50
RD0 code_source D0 50
.include normal_operation.spice

* impedance method at the integrator output: the loop gain is T = Zkilled/Zclosed - 1. both come
* from one sp analysis, port 1 driving the integrator output and port 2 across the nulling
* amplifier's inputs, with Zclosed = z11 and Zkilled = z11 - z12 z21 / z22, so that
* T = -z12 z21 / (z11 z22). each port reaches its nodes through a capacitor, which keeps it out of
* the operating point and is taken out of z11 and z22 again below.
Vinject inject 0 dc 0 portnum 1
Cinject inject xdut.xopamp.int2 1m
Vkill kill xdut.xopamp.nulln dc 0 portnum 2
Ckill kill xdut.xopamp.nullp 1m

* a save line would leave the sp analysis' matrices out of its plot, so every vector is kept
.control
option keepopinfo
set bad = 0
set worst_pm = 1000
set ugf_low = 1e30
set ugf_high = 0
setplot new
set book = $curplot
let high = @vhigh[dc]
let injection = @cinject[capacitance]
let kill = @ckill[capacitance]
set high = "$&high"
foreach code 0 255
  let level = $high*$code/255
  alter vcode dc = $&level
  sp dec 40 1 100meg
  set ports = $curplot

  * keepopinfo puts the sp analysis' own operating point in the plot before it
  setplot previous
  let out_dc = v(out)
  let expected = 0.25 + 0.498*$code/255
  if abs(out_dc - expected) gt 0.05
    echo "error: code $code settles at out = $&out_dc V"
    set bad = 1
  end

  setplot $ports
  let z11 = z_1_1 - 1 / (2 * pi * j(frequency) * {$book}.injection)
  let z22 = z_2_2 - 1 / (2 * pi * j(frequency) * {$book}.kill)
  let loop = -z_1_2 * z_2_1 / (z11 * z22)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let ugf = -1
  let phase_ugf = 1

  * meas sp stops ngspice with a segmentation fault, and meas ac reads the sp plot as well
  meas ac ugf when loop_db=0 fall=1
  meas ac phase_ugf find loop_deg at=ugf
  if ugf gt 0
    let pm = 180 + phase_ugf
    let gain = loop_db[0]
    echo "code $code: crossover $&ugf Hz, margin $&pm deg, gain $&gain dB at 1 Hz"
    if pm lt $worst_pm
      set worst_pm = $&pm
    end
    if ugf lt $ugf_low
      set ugf_low = $&ugf
    end
    if ugf gt $ugf_high
      set ugf_high = $&ugf
    end
  else
    echo "error: no crossover at code $code"
    set bad = 1
  end
end

if $bad = 1
  echo "error: a measurement failed"
  quit 1
end
echo "null_pm_deg = $worst_pm"
echo "null_ugf_low_hz = $ugf_low"
echo "null_ugf_high_hz = $ugf_high"
rusage time
.endc
.end
