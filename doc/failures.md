# Design failures

Each entry is a failure met while designing, with its cause and the fix that was made.

## Ladder DNL at ff_hot from switch gate leakage

The first ladder used 20 um leg switches (87.5 Ohm at ss_cold, inside the 0.5% budget). With an ideal
amplifier in a scratch testbench, DNL at code 128 was 0.035 LSB at tt but 0.35 LSB at ff_hot, with no
mismatch. The bit weights showed the low bits 2 to 4% light. The cause is gate tunnelling current: a
20 um switch that is on leaks 1.9 nA at ff_hot (0.16 nA at tt), half into each side of its channel.
The horizontal switches inject this into the ladder nodes, and the leg switches on IOUT1 inject it into
SUM, so each adds a code-dependent error of the order of 2% of an LSB current (98 nA).

Fix: every switch was halved to 10 um, with the horizontal switches scaled to the leg's on-resistance
at their node voltage at tt. The scratch sweep then gave 0.021, 0.136 and 0.206 LSB at tt, ss_cold
and ff_hot. The leg on-resistance at ss_cold is now about 1% of 2R, twice the ladder budget of the
architecture. The two errors have opposite signs at the two extreme corners, so 9 to 10 um balances them.
