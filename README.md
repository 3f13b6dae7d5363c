# Cosmatch

Cosmatch is an 8-bit current-mode R-2R DAC hard macro for IHP SG13G2 (sg13_lv devices, 1.2 V) with a
resistance-matching built-in self-test. It updates at 32 MS/s and swings 0.5 V full scale (0.25 to
0.748 V, 1 LSB = 1.953 mV) into 1 pF. A self-test checks every 2R unit of the ladder in 34 test
clocks, with no code sweep and no on-chip ramp, by steering a test current into each ladder node in
turn and holding the op-amp output against a window that is a ratio of the same resistors.

## Block diagram

```
 D_IN[7:0] CLK TCLK RST_N BIST_EN                        BIST_PASS BIST_DONE BIST_FAIL
     |      |   |    |     |                                 ^         ^         ^
 +---v------v---v----v-----v---------------------------------+---------+---------+---+
 | cosmatch_logic: data register on CLK, self-test sequencer on TCLK                 |
 +---+----------------------------------+---------------------+------------^-----^---+
     | D TERM HA HB INJ TEN             | DUMP                | WSEL       | A   | B
 +---v--------------------------+  TI  +v-------------+  TR  +v------------+-----+---+
 | r2r_ladder                   |<-----+ test_mirror  +----->| window_comp           |
 | 25 rppd units of 20 kOhm,    |      | 6 uA sink I_T|      | two comparators, taps |
 | NMOS switch and driver each  |      | replica I_R  |      | for W4, W5, W6        |
 +--+-----------+---------------+      +------^-------+      +--^---------^----------+
    | SUM       | Rf, Cf                      | IB_TM           | IB_WC   | IN
 +--v--------+  |                      +------+-----------------+---+     |
 | opamp,    +--+-----> OUT (1 pF) ----|----------------------------|-----+
 | nulled    |<------ IB_OA -----------+ bias_mirror <- IREF 10 uA |
 +-----------+                         +----------------------------+
```

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) |
| VCM | reference | 0.25 V, virtual ground and ladder drive |
| VREFN | reference | 0 V, the ladder's top end |
| IREF | reference | 10 uA into the macro |
| OUT | analog output | 0.25 to 0.748 V into 1 pF |
| CLK, D_IN[7:0] | input | update clock (32 MHz) and code, registered on the rising edge |
| TCLK, BIST_EN | input | test clock (10 MHz) and self-test enable, synchronous to TCLK |
| RST_N | input | asynchronous reset, active low |
| BIST_PASS, BIST_DONE, BIST_FAIL | output | self-test verdict |

## Results

Every figure below comes from one run of `signoff run` on each configuration in `signoff/`, in a clean
clone of the commit named under the table, at tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, resistors and
capacitors wcs) and ff_hot (1.32 V, 85 C, bcs). The ladder is the drawn one, extracted with
capacitance only, in every bench of the macro; the other blocks are schematics. Rows over mismatch use
10 fixed seeds at each corner. The table is written by `scripts/results_table.py` from that run's
`spec/values.csv` and `spec/table.md`.

<!-- results begin -->
(filled in from the run)
<!-- results end -->

Only a run whose last line is SIGNOFF PASS is signed off. The run above ends in SIGNOFF OPEN: what it
misses is listed in `signoff/pending`, with the parts of the specification that are not built yet.

The op-amp's nulling loop needs about 50 us to bring SUM within 0.2 mV of VCM from either clamp of its
integrator (49.4 us at tt, 50.1 us at ss_cold and 43.0 us at ff_hot in `null_startup`, outside the full
run). A self-test or a conversion that needs the full accuracy must start at least 200 us after power-up,
which is the bound of the row null_wakeup.

margin_mv of the self-test is the least distance of OUT to a window's tap at the sampling instant. It is
not the distance to the comparators' trip points: those differ from the taps by the comparator's offset,
which the comparator bench measures over mismatch (rows comparator_offset_a and comparator_offset_b).

The plots below are from `make typical` at tt (no mismatch, 27 C): the DC sweep and the step with the
extracted ladder, and a self-test.

![DC transfer](doc/plots/linearity_tt.png)
![step](doc/plots/step_tt.png)
![self-test](doc/plots/bist_tt.png)

## Operation

In normal operation the ladder's top node is tied to VREFN (0 V) and each 2R leg is switched to the
summing node SUM (bit high) or to VCM (bit low). Both ends of every leg sit at 0.25 V, so the ladder
draws a constant 25 uA, and the op-amp returns the part that leaves SUM through Rf (one 2R unit):
OUT = VCM + VCM (Rf/R) D/256. Every horizontal R is two 2R units in parallel, each with its own NMOS
switch, and every conducting path is one unit plus one switch, so the gain and linearity rest on unit
ratios. D_IN is registered on the rising edge of CLK and reaches the switch drivers 1 ns later in the
simulation model of the logic.

SUM must sit at VCM to a fraction of a millivolt at every code, because any voltage between SUM and VCM
reaches OUT with the code-dependent noise gain (0.34 LSB of DNL and 0.74 LSB of INL per mV). The op-amp
is therefore offset-stabilized. Its main path is a folded-cascode two-stage amplifier sized for speed,
and a slow nulling amplifier with a large input pair senses SUM against VCM through two equal 41.7 kOhm
rppd resistors, integrates the difference and steers a clamped correction current into the fold. The
nulling loop crosses over at 9 to 21 kHz, far below the main loop, and holds SUM within 0.05 mV of VCM
at DC over mismatch. Within one update at 32 MS/s the main path's own finite gain still acts.

The self-test is started by raising BIST_EN, synchronous to TCLK, and holding it high. The reference
switch opens, Rf gets a second unit in series, and a 6 uA test current is drawn from one ladder node
at a time. The branch above the node is opened, so the current is split between the node's own leg and
the rest of the ladder below it, and OUT = VCM + 4R I1, where I1 is the part drawn through SUM. Two
comparators check OUT against a window cut from a tap string of the same rppd, which carries a replica
of the test current, so every window is a resistor ratio: W4 spans 0.35 to 0.45, W5 0.43 to 0.57 and
W6 0.55 to 0.65 of 4R I_T. The 34 steps and their windows are those of the architecture. BIST_FAIL rises
at the first failing step and stays high. The verdict (BIST_DONE, and BIST_PASS when no step failed) is
registered at the 34th TCLK edge after BIST_EN's rise and holds until BIST_EN falls and rises again. A
low BIST_EN aborts a run and returns the DAC to normal operation at once, and a new start clears every
flag.

| step | node | configuration | expected OUT - VCM |
|---|---|---|---|
| 1, 2 | N7 | whole ladder, leg 7 on SUM (1) or the rest on SUM (2) | 0.5 of 4R I_T, inside W5 |
| 3 to 30 | N7 to N1, four each | branch above open, half a then half b of the branch below alone, patterns A and B | 0.6 (W6) and 0.4 (W4) |
| 31, 32 | N0 | branch above open, leg 0 against the terminator | 0.5, inside W5 |
| 33, 34 | N0 | leg 0 and terminator both on VCM, then both on SUM | below W5, then above W5 |

## Layout

The ladder and its switches are drawn by `layout/r2r_ladder.py`, one klayout.db script that places the
kit's PCells and draws every wire. The 25 units, Rf and the second feedback unit form one array of 27
units at a 6 um pitch with a dummy at each end, the MSB leg at the centre with Rf and the test unit
beside it, and each pair of horizontal halves mirrored about the centre. Each unit's switches sit under
it, with the drivers to the left, and Cf lies under the feedback switches. The layout is DRC clean in the
kit's KLayout deck and matches the schematic in LVS (237 devices); `signoff/r2r_ladder.toml` holds the
drawn ladder to its own DNL row with SUM held at VCM by the bench.

![layout of the ladder](doc/plots/r2r_ladder_layout.png)

## Departures from the architecture

| item | architecture | built | reason |
|---|---|---|---|
| leg switch | Ron about 1% of 2R at ss_cold | 8.5 um, about 1.2% | Ron at ss_cold and gate leakage at ff_hot then cost about the same, 0.175 and 0.177 LSB of DNL without mismatch (see Design failures) |
| op-amp main path | A0 at least 68 dB, second pole at least 1 GHz | 50 to 58 dB, 0.89 to 0.96 GHz | short-channel devices at 1.08 V; the nulling loop removes the DC error (see Design failures) |
| nulling correction | into the fold nodes | into the top nodes of the fold | at the fold nodes the correction pair's tails had no headroom at ss_cold |
| test current dump | switch to VCM | switch and a 10 kOhm rppd to VCM | TI then rests near a ladder node's voltage, so a step does not start with a 75 mV jump |
| booster | not specified | folded, with its output clamped to VCM by a diode | at time 0 the logic's outputs are low, so TI has no path until reset, and an unclamped booster took over 1 us to recover |
| logic outputs in d_cosim | one output vector | two 19-bit words | ngspice's Icarus shim carries at most 32 bits a port |
| WSEL = 3 | unused | selects W6 | the decoder's simplest form; the logic never sets it |
| pass_clocks | TCLK periods | rising TCLK edges after BIST_EN's rise, up to BIST_PASS's rise | a launch delay of BIST_EN shorter than the macro's output delay would count 34.001 periods for a verdict at the 34th edge |

## Commands

The project needs the sign-off command `signoff`, installed on the machine. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`.

| command | what it does |
|---|---|
| `make typical` | the main job at typical: the 256-code DC sweep, the full-scale step and a self-test run, with plots in `doc/plots/`; a missed row is reported and the job goes on, a run that gives no value stops it |
| `make check` | the tests: builds the logic and the layout, runs the measurement tests and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` (`.ci/run` calls it) |
| `make layout` | draws the ladder into `build/layout/r2r_ladder.gds` |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI |
| `make mc` | the DC sweep over 100 mismatch samples at tt and at ff_hot, with its distribution, outside CI |
| `make faults` | every ladder unit open, at half value and 10% low, at each corner, outside CI |

`.ci/run` installs the Python packages in `requirements.txt` and checks that ngspice, Icarus, Yosys,
KLayout, Magic, Netgen, `signoff` and the IHP SG13G2 kit are present before it runs `make check`.
