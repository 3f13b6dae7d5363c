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
 | opamp     +--+-----> OUT (1 pF) ----|----------------------------|-----+
 | (+) = VCM |<------ IB_OA -----------+ bias_mirror <- IREF 10 uA |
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

Every figure is from the schematic (no layout is drawn yet) and from one CI run of `signoff run
signoff/cosmatch.toml` on commit c834ea2, at tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, resistors and
capacitors wcs) and ff_hot (1.32 V, 85 C, bcs). Rows over mismatch use 10 fixed seeds at each corner.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| DNL, 10 samples (LSB) | at most 0.5 | 0.10 to 0.45 | 0.08 to 0.49 (8 samples) | 0.48 to 1.02 | open |
| INL, endpoint line, 10 samples (LSB) | at most 1.0 | 0.09 to 0.66 | 0.13 to 0.91 (8 samples) | 0.71 to 1.60 | open |
| full-scale swing, no mismatch (V) | 0.488 to 0.508 at tt, 0.473 to 0.523 | 0.4953 | 0.4981 | 0.4914 | met |
| full-scale step settling, worst direction, -40/27/85 C (ns) | at most 25 | 25.9 / 26.7 / 27.4 | 30.8 / 31.8 / 32.7 | 21.5 / 22.1 / 29.4 | open |
| loop phase margin, worst of codes and test steps, -40/27/85 C (deg) | at least 60 | 68.2 / 71.4 / 70.5 | 63.0 / 73.2 / 75.0 | 67.2 / 66.5 / 64.4 | met |
| BIST pass, 10 samples (test clocks) | at most 34 | 34 | 34 | 34 | met |
| BIST least margin of OUT to a threshold, 10 samples (mV) | none | 8.3 to 10.3 | 8.0 to 10.7 | 6.7 to 8.2 | |
| supply current, worse of updating and self-test (mA) | at most 3 at tt | 1.46 | | | met |
| opens flagged, six units (%) | 100 | 100 | 100 | 100 | met |
| half values flagged, six units (%) | 100 | 100 | 100 | 100 | met |
| 10% low flagged, two units (%), stretch | 100 | 0 | 0 | 50 | unmet, gates nothing |

Two ss_cold samples of the DC sweep (seeds 5 and 10) did not finish within the run's 30-minute limit,
because ngspice fell back to gmin stepping at nearly every point; their DNL and INL are missing, and
the two rows are open at ff_hot anyway. The DNL at tt without mismatch is 0.12 LSB (at code 224), the
INL 0.16 LSB. The self-test logic draws no current in the simulation, since it runs in d_cosim.

The CI run took 2634 s (44 minutes) of wall time on 8 cores, against an aim of 30 minutes. The DC
sweeps that fall back to gmin stepping at ss_cold, two of which time out, account for much of it.

The plots below are from the same run: the DC sweep and the step at tt without mismatch (27 C), and the
self-test at tt with the first mismatch sample. `make typical` draws them again from its own runs.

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

The self-test is started by raising BIST_EN, synchronous to TCLK, and holding it high. The reference
switch opens, Rf gets a second unit in series, and a 6 uA test current is drawn from one ladder node
at a time. The branch above the node is opened, so the current is split between the node's own leg and
the rest of the ladder below it, and OUT = VCM + 4R I1, where I1 is the part drawn through SUM. Two
comparators check OUT against a window cut from a tap string of the same rppd, which carries a replica
of the test current, so every window is a resistor ratio. The 34 steps and their windows are those of
the architecture. BIST_FAIL rises at the first failing step and stays high. The verdict (BIST_DONE,
and BIST_PASS when no step failed) is registered at the 34th TCLK edge after BIST_EN's rise and holds
until BIST_EN falls and rises again. A low BIST_EN aborts a run and returns the DAC to normal operation at
once, and a new start clears every flag.

| step | node | configuration | expected OUT - VCM |
|---|---|---|---|
| 1, 2 | N7 | whole ladder, leg 7 on SUM (1) or the rest on SUM (2) | 0.5 of 4R I_T, inside W5 |
| 3 to 30 | N7 to N1, four each | branch above open, half a then half b of the branch below alone, patterns A and B | 0.6 (W6) and 0.4 (W4) |
| 31, 32 | N0 | branch above open, leg 0 against the terminator | 0.5, inside W5 |
| 33, 34 | N0 | leg 0 and terminator both on VCM, then both on SUM | below W5, then above W5 |

## Departures from the architecture

| item | architecture | built | reason |
|---|---|---|---|
| leg switch | Ron at most 0.5% of 2R at ss_cold | 10 um, about 1% | gate leakage of wider switches gave 0.35 LSB of DNL at ff_hot (see Design failures) |
| op-amp second pole | at least 1 GHz | 0.41 to 0.48 GHz | the folded first stage needed for gain and offset; the nulling zero sits near crossover instead |
| test current dump | switch to VCM | switch and a 10 kOhm rppd to VCM | TI then rests near a ladder node's voltage, so a step does not start with a 75 mV jump |
| logic outputs in d_cosim | one output vector | two 19-bit words | ngspice's Icarus shim carries at most 32 bits a port |
| WSEL = 3 | unused | selects W6 | the decoder's simplest form; the logic never sets it |
| pass_clocks | TCLK periods | rising TCLK edges after BIST_EN's rise, up to BIST_PASS's rise | a launch delay of BIST_EN shorter than the macro's output delay would count 34.001 periods for a verdict at the 34th edge |

## Commands

The project needs the sign-off command `signoff`, installed on the machine. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`.

| command | what it does |
|---|---|
| `make typical` | the main job at typical: the 256-code DC sweep, the full-scale step and a self-test run, with plots in `doc/plots/` |
| `make check` | the tests: builds the logic, runs the measurement tests and `signoff run signoff/cosmatch.toml`, then prints `signoff/pending` (`.ci/run` calls it) |
| `make faults` | every ladder unit open, at half value and 10% low, at each corner (outside CI) |

`.ci/run` installs the Python packages in `requirements.txt` and checks that ngspice, Icarus, Yosys,
`signoff` and the IHP SG13G2 kit are present before it runs `make check`.
