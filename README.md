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

RESULTS_TABLE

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
