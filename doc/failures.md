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

## DC sweep stalled at the window comparators

The first linearity testbench stepped the code in whole codes. With the window comparators on OUT,
every point of the sweep needed ngspice's gmin stepping, about 2 s a point, so one sweep took over
8 minutes. The comparators alone swept cleanly, and the macro with OUT cut from the comparator inputs
converged at once. The cause is the jump of OUT by up to 0.25 V between two points, which throws the
high-gain comparators across their threshold during Newton iterations.

Fix: each code bit now ramps over 0.4 of a code between integer codes, and the sweep moves in tenths of
a code. Integer codes still see clean logic levels. The sweep takes about a minute, and the
measurement keeps the integer codes only.

## Op-amp second pole short of 1 GHz

The op-amp budget asks for a second pole of at least 1 GHz. The folded first stage needed for 64 dB of
gain and the input pair needed for 1 mV of offset put a cluster of poles at 1 to 2 GHz, and the
second pole came out at 0.41 to 0.48 GHz at every corner. Doubling the output stage's gm only lifted it
to 0.59 GHz. The nulling resistor was set to place its zero near the loop crossover instead, and the
loop margin with the code-0 network is 62 to 75 deg over the corners in the op-amp testbench. The
budget figure stays unmet; the phase margin row is judged on the loop itself.

## Full-scale step slower than 25 ns (attempt 1 of 3)

In the step testbench at tt the full-scale step settled in 25.9, 26.7 and 27.4 ns at -40, 27 and 85 C
(Cf of 0.17 pF), against 25 ns. The falling step settles in about 20 ns. The rising step overshoots
by 13 mV at 16 ns and decays slowly, and a tail of about 0.5 mV remains at 30 ns in both directions.
The closed-loop pole Rf Cf is 3.4 ns, which alone needs 21 ns to reach 0.98 mV of 0.498 V.

Attempt 1 scanned Cf in the macro. At 0.145 pF the step took 24.0, 24.7 and 33.7 ns at -40, 27
and 85 C, and the loop margin at ff_hot fell to 62.4 deg. At 0.13 pF it took 22.7, 32.1 and 34.3 ns,
with 60.3 deg at ff_hot. A smaller Cf speeds the falling step but rings the rising step longer when hot,
so Cf stays at 0.17 pF. The cause left is the op-amp's large-signal recovery on the rising step and its
second pole of 0.45 GHz, short of the 1 GHz budget. The row stays open.

## DNL from the summing node's error at typical

The linearity testbench at tt (no mismatch) gave 0.124 LSB of DNL, against 0.022 LSB for the ladder alone
with an ideal amplifier. The bit weights were 7.1, 3.5 and 1.7% light for bits 0, 1 and 2, and the DNL
alternated in sign from code to code. A scratch run with TI tied to VCM gave the same figures, and one
with a 60 dB behavioural amplifier gave 0.23 LSB. The cause is that SUM does not sit exactly at VCM:
the op-amp's offset and its finite gain (68 to 70 dB, with OUT up to 0.5 V from its balance point) move
SUM by a few tenths of a millivolt. A leg that moves from IOUT2 (VCM) to IOUT1 (SUM) then changes its
current by that voltage over about 3R, about 7 nA for the LSB leg, 7% of its 98 nA.

This is the mechanism of case C1 of the design review. No fix has been made yet: it needs either an op-amp
offset of about 0.4 mV with more gain, or IOUT2 driven to SUM's own level. The DNL row is judged over
mismatch, where the op-amp's random offset (0.81 mV, 1 sigma, from its own testbench) adds to it.

## DC sweep stalled on two ss_cold samples

In the first sign-off run, samples 5 and 10 of the DC sweep at ss_cold did not finish in 30 minutes.
Codes 32 to 64 of sample 5, swept alone in tenths of a code, fell back to gmin stepping 20 times and
took 125 s, against 3 fallbacks and 33 s for sample 1 and about 60 s for the whole sweep at tt. A
sweep five times finer gave the same 20 fallbacks, and so did one with the window comparators' input
tied to a fixed level, so neither the code steps nor the comparators were the cause. With the first
op-amp replaced by an ideal amplifier in a scratch copy of the same deck, the segment took 8 s with
no fallback after the first operating point. ngspice also reported a singular matrix at the first
op-amp's Miller node during the failed solves. Whole-code steps (no ramps) were tried too and were far
worse, because every driver chain then jumps a rail within one point: a tt sweep did not finish in
10 minutes, and raising the iteration limit (itl2 = 300) only doubled the time of the segment.

Fix: the first op-amp was replaced (see the op-amp entries). The sweep keeps its ramps in tenths of a
code, now written once in an include, and the post-processing counts every fallback to gmin or source
stepping or to a transient operating point in the run's log and prints it beside DNL and INL.

## Booster offset of the folded test-mirror booster

The first folded booster showed 0.4 to 1.3 mV of systematic offset, because short PMOS mirror loads and
cascodes of 2 um moved its fold nodes apart by up to 15 mV as VDD changed. Fix: cascoded PMOS loads,
4 um cascodes, long fold sinks, and a cascode bias that holds the fold nodes 20 mV below the sink gates.
The worst systematic offset is now 0.74 mV (ff, 1.32 V, 85 C, TI near VCM) and the random part 0.58 mV
(1 sigma over 10 samples at tt), against the budget of 0.5 mV. It stays open.

## Main cascode of the test mirror in triode

A strong-inversion main cascode (W/L of 2 to 3) raised the booster's output but fell into triode at TI
of 0.18 V, and the test current's error 100 ns after a step on TI rose from 0.24% to 0.77%. Fix: the
weak-inversion cascode (20 by 4 um) stays, and the booster's fold nodes were lowered instead.

## Booster phase margin with a plain capacitor

The first compensation of the folded booster, a plain 1.35 pF, gave 53 to 60 deg at tt, because the load
mirror's pole sat at 4 to 8 MHz. Twice the capacitor gave about 70 deg but settled slowly. Fix: 1.63 pF
in series with 15 kOhm, a zero near 6 MHz, which gives 69 to 81 deg over the corners and temperatures.

## Self-test failed after the booster redesign

The fault-free self-test failed at tt (BIST_PASS never rose). In the operating point at time 0 the
logic's outputs are still low, so DUMP and every INJ are off and TI has no path, and the new booster
drove its output to 1.17 V. It needed over 1 us to recover, and step 1 read 165 mV against 122 mV.
Fix: a diode clamps the booster's output to VCM, which limits it to about 0.65 V.

## Loop and comparator decks

The first loop deck that wrote its data read `$&index` after `ac` had changed the current plot, so the
run voided. Fix: the file name is formed before the two ac runs. In the comparator deck, `<` and `>`
inside `let` were taken as file redirections and a validity check passed silently. Fix: `lt`, `gt` and
`ge`. A settled comparator output of -0.5 nV failed the check "at or above 0 V" at one crossing. Fix:
the sentinel is -1 V and the check is above -0.5 V.

## Window comparator B offset (attempts 1 to 3 of 3)

Over the 10 fixed samples, comparator B's offset has a sigma of 1.62 mV at tt and 1.76 mV at ff_hot,
against 1.5 mV; over 40 samples at tt the sigma is 1.21 mV (A) and 1.48 mV (B). The input pair of
9.6 um2 gives about 1.0 mV from threshold and 0.37 mV from length mismatch, and the 0.15 pF input
budget is used (142 fF). Attempts in a scratch copy: a second stage of 16 times the area gave 0.94 and
1.20 mV but 90 ns of delay; 4 times the area at twice the current, 1.02 and 1.37 mV at 48 ns; 2.25 times
the area at 1.5 times the current, 1.09 and 1.45 mV at 36.6 ns; a 40 kOhm preamplifier into an NMOS
second stage, 1.40 and 1.06 mV at 42 ns over 40 samples. None meets both the offset and the 40 ns
delay, so the comparator is left as it was and the row stays open.
