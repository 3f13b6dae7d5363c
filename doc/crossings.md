# Crossings of the operating ranges

Each block's shortest bench was run once by `make crossings` (configuration
`crossings/cosmatch_crossings.toml`, schematics only) on commit 7536af7, at four corners that lie
outside the three sign-off corners: ff_low (ff, 1.08 V, 85 C), ss_high (ss, 1.32 V, -40 C), ss_bcs
(ss transistors with bcs passives, 1.08 V, -40 C) and ff_wcs (ff transistors with wcs passives,
1.32 V, 85 C). No mismatch was drawn. The figures are those the benches printed.

| bench | figure | ff_low | ss_high | ss_bcs | ff_wcs | budget or row |
|---|---|---|---|---|---|---|
| opamp_block | loop margin, code-0 network (deg) | 74.9 | 83.3 | 76.1 | 81.2 | at least 60 |
| opamp_block | GBW (MHz) | 845 | 1013 | 1104 | 728 | at least 750 |
| opamp_block | second pole (MHz) | 859 | 1015 | 987 | 859 | at least 1000 |
| opamp_block | A0 at 0.25 / 0.5 / 0.75 V (dB) | 49.8 / 53.0 / 51.0 | 60.2 / 60.8 / 60.4 | 57.4 / 56.8 / 53.8 | 46.5 / 50.8 / 53.2 | at least 68 |
| opamp_block | offset with the nulling loop settled (mV) | 0.028 | -0.001 | -0.001 | 0.029 | within 0.2 |
| opamp_block | supply current (mA) | 1.51 | 1.46 | 1.37 | 1.58 | at most 1.6 |
| booster | phase margin (deg) | 69.3 | 81.5 | 71.9 | 77.6 | at least 60 |
| test_mirror_block | I_T (uA), I_R / I_T | 5.997, 0.9999 | 6.009, 0.9985 | 6.001, 0.9997 | 6.001, 0.9994 | about 6, within 0.5% |
| test_mirror_block | lowest TI in saturation (V) | 0.15 | 0.10 | 0.10 | 0.15 | at most 0.15 |
| test_mirror_block | I_T error 100 ns after a 12 mV step on TI (%) | 1.41 | 0.06 | 0.02 | 1.48 | none given |
| window_comp_block | window logic errors | 0 | 0 | 0 | 0 | 0 |
| window_comp_block | input capacitance, largest (fF) | 131 | 141 | 135 | 137 | at most 150 |
| comparator | decision delay at 3 mV (ns) | 27.0 | 29.4 | 25.6 | 31.0 | at most 40 |
| ladder | DNL of the ladder alone (LSB) | 0.025 | 0.023 | 0.082 | 0.126 | switches at most 0.2 |

Every block works at every crossing. Three budgets of the op-amp's main path are missed there as at
the sign-off corners (GBW at ff_wcs, the second pole, A0), and these stand in `signoff/pending`. The
ladder row was run again after the msb leg got its series switch and the switches went to 8 um (see
Design failures). Before that the switches cost 0.212 LSB at ss_bcs and 0.195 LSB at ff_wcs, over their
0.2 LSB share of the DNL budget.
