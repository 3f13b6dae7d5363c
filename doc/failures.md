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
The ladder bench later put the balance at 8.5 um (horizontal switches scaled by the same factor), where
the schematic ladder gives 0.175 LSB at ss_cold and 0.177 LSB at ff_hot without mismatch.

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
The worst systematic offset was then 0.74 mV (ff, 1.32 V, 85 C, TI near VCM) and the random part 0.58 mV
(1 sigma over 10 samples at tt), against the budget of 0.5 mV. Three later attempts are in Booster
offset against the 0.5 mV budget.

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

## Nulling loop of the op-amp

The first nulling loop had the wrong sign and settled on its limit; the integrator's inputs were
swapped. An NMOS correction pair with its gates near 0.23 V ran its tails in triode, so the clamp was
only about 1.5 mV; the correction now draws from the top nodes of the fold (the sources of the PMOS
fold cascodes), driven by a second integrator stage near 0.7 V. A single-stage integrator had a gain of
64 with its load barely saturated, so the nulling loop's DC gain was only 1.6; a two-stage Miller
integrator gives about 52 dB at 1 Hz. Gate leakage of the nulling amplifier's large NMOS loads (0.37 nA
at tt, 3.2 nA at ff_hot), all drawn from its diode node, gave 58 uV of systematic offset; a leakage
dummy on the other output leaves -1.6 uV at tt and +27 uV at ff_hot. A correction pair referenced to
the integrator's diode node made a second loop path (35 dB instead of about 51 dB in the margin bench);
it now has a quiet replica reference. One sample's main-path offset of 8.3 mV sat at the first 9 mV
clamp, so the correction tails were doubled (clamp about 15 mV).

## Op-amp second pole with plain Miller compensation

With the Miller capacitor returned to the second stage's gate, the second pole stayed at 0.6 to
0.75 GHz. Returning it through the cascode at the fold node leaves the driver's gate with its own
capacitance only and gives 0.93 GHz at tt, 0.89 to 0.96 GHz over the corners, still short of 1 GHz.

## Op-amp second pole with a lead in the fold's mirror (attempt 3 of 3)

In the op-amp testbench at tt the main path's phase reaches -135 deg at 0.93 GHz through a pole pair
near 1.2 to 1.3 GHz with a damping of about 0.5, read from a rational fit of the loop gain (about 10%
error). The driver (7.4 mS) sets it against STAGE1 (about 0.10 pF, of which the driver's gate is 74 fF
with 22 fF to OUT) and OUT (about 1.7 pF), and the nulling resistor's zero sits near 0.8 GHz. The half
of the signal that passes the fold's mirror reaches STAGE1 about 50 deg late. In scratch copies of the
bench at ss and 85 C, 20 fF less on STAGE1 gave 10% more, and twice the output stage's current gave
only 0.96 GHz, over the op-amp's 1.6 mA. The attempt put a 110 fF capacitor from TOPN to VDD, so the
mirror leads above about 1 GHz. Run with `signoff sim` of the op-amp block bench at tt, ss_cold, ff_hot
and ss at 85 C (a scratch configuration) and at the four crossings, it lifted the second pole to 1.01
to 1.27 GHz at every corner. GBW stayed at 0.72 GHz at ss and 85 C, and the gain margin fell from 9.7
to 13.1 dB to between -1.5 and 7.1 dB, negative at ss, 1.32 V and -40 C, because the lead raises the
loop gain where the phase passes -180 deg. At 11.5 um the code-255 step became a limit cycle. Not
kept; the budget stays unmet. The macro benches were not run on it.

## Op-amp main-path gain (attempts 1 to 3 of 3)

The main path gives 56.5 to 57.5 dB at tt, 52.1 dB at ss_cold, 49.7 dB at ff_hot and about 46 dB at
ss and 85 C, against 68 dB. More drain voltage across the top mirror, longer loads, cascodes and input
devices, and a wider driver each gave 1 to 2 dB at a cost in second pole or GBW; a cascoded output
stage does not fit under 1.08 V with OUT at 0.75 V. The nulling loop removes the DC part of the
finite-gain error (SUM within 51 uV of VCM over 10 samples), so the DC rows do not see it; what remains
is the error within one update at 32 MS/s.

## Full-scale step over 25 ns with the offset-stabilized op-amp (attempt 2 of 3)

With the new op-amp and Cf of 0.17 pF the step took 24.5 / 25.6 / 26.5 ns at tt (-40 / 27 / 85 C),
27.3 / 28.8 / 29.9 ns at ss_cold and 21.4 / 22.2 / 22.8 ns at ff_hot. Rf Cf was 3.4 ns against the
2.5 ns budget, and the switch charge kicked SUM by 75 to 100 mV against 30 mV. Cf was cut to 0.12 pF
(Rf Cf 2.4 ns).

## Drawn ladder

Each of these was met while drawing the ladder and fixed in the script: a VSS tie 0.3 um from a driver's
input stub joined VSS to a gate net in LVS (the tie was moved past the end of the row); neighbouring
ntap1 cells drew their nBuLay closer than 1.5 um (NBL.b; a strip now runs along the VDD rail); the VSS
rail ran 0.2 um from the switches' source bars (M1.e; its edge was lowered); the VDD rail was open
across gaps, which split the well net in LVS twice (it now crosses every gap); stacked via pads of
0.12 um2 broke M2.d and M3.d (now 0.3 by 0.5 um); the via_stack PCell crashed on integer parameters
given as strings. The first floorplan, with the array beside the switch row and 0.4 um tracks, gave a
DNL of 0.227 LSB at tt and 0.416 LSB at ff_hot with wire resistance extracted, bit 0 10% heavy from
drops along SUM and VCM; each unit's switches now sit under it and the ladder-current tracks are wider.
A 4 um SUM track across the whole row put C_SUM at 0.40 pF at code 0; SUM is now 1.5 um wide over the
leg region only, with a TopMetal1 strap. Moving Cf to 0.12 pF first left the OUT via's Metal4 stub
0.21 um from a unit's stub (M4.b); the via keeps its old place.

## Full-scale step with the extracted ladder (attempt 3 of 3)

With the ladder extracted (C_SUM of 0.886 pF at code 255 read at 100 MHz, against 0.70 pF for the
schematic), the step at tt and 27 C took 27.3 ns with Cf of 0.12 pF and 30.5 ns with 0.17 pF, and
31.6 ns at ss_cold and 27 C with 0.12 pF. The falling step settles in 18 to 22 ns. The rising step
reaches its final value at 10 ns, overshoots by 12 mV at 14 ns and decays with about 6 ns, and SUM is
kicked by 70 to 100 mV by the switches' charge. Cf stays at 0.12 pF and the row stays open. The next
steps are the switch charge at SUM (complementary dummies or a slower gate edge on the legs that turn
on) and the op-amp's large-signal recovery on the rising edge.

## Nulling correction out of range at ff_hot

In the first full run, ff_hot sample 6 gave 0.63 LSB of DNL and 1.32 LSB of INL with SUM 1.92 mV from
VCM. The integrator's output sat at the supply (1.316 V) with the correction pair only partly steered
(33 against 11 uA), because its 17 kOhm degeneration needed more than the 0.27 V between the rail and
the pair's reference. Fix: 5.5 kOhm, so the tails limit the correction as intended. The same sample
then holds SUM within 12 uV of VCM at code 0. The nulling loop's margin at ff_hot fell from 78 to 81 deg
to 68 to 75 deg, and its wake-up time fell to 25 to 31 us.

## DC sweep at ss_cold with the offset-stabilized op-amp

In the same run, six of the ten ss_cold samples of the DC sweep fell into a transient operating point
after dynamic gmin, true gmin and source stepping had failed at one code step, and none of them had
finished after 20 minutes. The other samples fell back to gmin stepping 8 to 30 times. With the Sparse
solver in place of KLU, three such samples had 10 to 17 fallbacks after 10 minutes but no transient
operating point. Holding the nulling integrator's output at a fixed voltage, removing the window
comparators or removing the test mirror (scratch copies of the deck) left the fallbacks at codes 0 to
32 of sample 1 unchanged (9), so the cause lies in the op-amp's main path or in its interplay with the
ladder at ss_cold. Not fixed; the sweep is back on the Sparse solver and the rows stay open.

## DC sweep replaced by a code staircase

The DC sweep of the offset-stabilized macro kept falling back to gmin stepping. At tt without mismatch,
raising the DC iteration limit to 400 (itl2) still left five fallbacks in the first part of the sweep,
so more Newton iterations alone do not help. Beside the fallbacks ngspice reported a singular matrix at
an internal node of a rppd unit of the window tap string; the cause was not found further. Fix:
`linearity` now runs a staircase in time, one code every 2 us, each bit switching half a code
before the code is sampled, and the measurement interpolates OUT and SUM at every whole code from
points at most 0.05 code away. Only the first operating point falls back to gmin stepping (one fallback
a run). At tt without mismatch it gave DNL 0.0211 LSB and INL 0.0278 LSB against 0.0181 and 0.0233 LSB
for the DC sweep of the same blocks, and SUM sat up to 11.5 uV from VCM against 2.0 uV: the nulling
loop lags the slow ramp of OUT. While that lag builds up over the first 20 codes the INL drifts by about
0.015 LSB, and DNL shows a code-to-code ripple of about 0.004 LSB that the DC sweep does not. A sample
takes 7 to 10 minutes with eight runs on eight cores, against 1.5 to 3.5 minutes for a DC sweep that
converged, but every ss_cold sample now finishes: all ten gave DNL 0.023 to 0.300 LSB and INL 0.032 to
0.170 LSB in a first run. In that first run, with 5 ns edges, 3 of the 33 runs (tt samples 9 and 10,
ff_hot sample 8) stopped on a timestep too small, each 1 to 1.5 ns into an edge where D5 rises and D4 to
D0 fall (codes 159 to 160 and 223 to 224). A shunt of 1 TOhm at every node or a gmin of 1e-11 did not
help ff_hot sample 8. Trapezoidal integration ran all three through, but at tt samples 1, 4 and 6 it
moved single codes by up to 140 uV (0.07 LSB) from gear's values, so it was not kept. 2 ns edges ran
ff_hot sample 8 and tt sample 10 through, and the staircase now switches its bits in 2 ns. A second run
of all 33 (`signoff sim` of the bench alone, 8 cores, 35 minutes) finished every one, with figures equal
to those of the 5 ns edges within 1e-5 LSB where both finished: DNL up to 0.378 LSB and INL up to
0.207 LSB (ff_hot sample 1).

## Planted Rf fault lost with the drawn ladder

The first full run of the drawn ladder failed its planted circuit fault: the patch that draws Rf as
one R edited the ladder's schematic, which no longer applied after the switches were resized, and
which the macro's benches no longer simulate since they take the extracted ladder. Fix: the slip is now
made in the layout script (the second feedback unit drawn from F to OUT instead of G, so Rf is R in normal operation),
and the fault rebuilds the layout before its run.

## Sign-off run over its time aim

The CI run of ee7d453 took 71 minutes of wall time and 496 minutes of user CPU time on eight cores,
against 30 and 200 minutes. In the next CI run (021200a) the benches spent, summed over their runs, 178
minutes in the code staircases, 61 in the self-tests and 37 in the loop bench, and the planted-unit
self-tests took 12 to 14 minutes a corner on two workers. ngspice's own account (`rusage all`) of a
staircase run at tt showed 40% of the time in factoring the matrix and half in evaluating the devices.
First fix: the KLU solver in place of Sparse for every bench of the macro. On the same decks it gave the
same figures (staircase OUT within 0.00002 LSB at tt, phase margins, settling, self-test margin, wake-up
time and supply current equal to the printed digits) with the same iterations, and cut a staircase from
8.3 to about 4.4 minutes and a full-scale step from 132 to 63 s; the self-test run, which spends 80% of
its time in the devices, gained less. Second fix: the staircase at a relative tolerance of 1e-3, which
halves its Newton iterations again. All 33 staircases of the three corners ran through and moved OUT at
the whole codes by at most 0.00016 LSB against the Sparse runs of the sign-off tolerance. A step of at
most 500 ns (a quarter code) in place of 100 ns saves a further 15% of the points, but with the looser
tolerance the ss_cold run stopped on a timestep too small at the code 4 to 5 edge, and so did 200 ns;
the staircase keeps 100 ns. The loop bench stays slow: each of its 77 operating points starts from zero,
meets a singular matrix at an internal node of the op-amp's PSP103 transistors (the noise node NOI) and
falls back to gmin stepping, some 580 Newton iterations each. A shunt of 1 TOhm at every node removes
the singular matrix but not the fallback, nor does an iteration limit of 500.

The same fallback is the staircase's one at its first operating point. Node sets at 46 nodes of the
op-amp and the test mirror, taken from the tt solution, let Newton converge directly at tt (34
iterations against about 650) but not at ff_hot or ss_cold. Dropping one node at a time showed 11 of
them each needed at tt, and those 11 alone did not converge there; no node set was kept.

In the first CI run on KLU (commit c5d07bc, 2069 s of wall time and 14785 s of user CPU time) four
ss_cold samples of the comparator bench (4, 5, 8 and 10) reached an operating point only through
ngspice's transient fallback, after both gmin steppings and source stepping had failed; on Sparse none
did. Their trip points stayed within 4 uV of the Sparse run, but a transient operating point can leave
a latch unsettled, so the comparator bench sets Sparse for itself; at ss_cold it then gave the Sparse
figures again (offset sigmas 1.212503 and 1.482653 mV, delays 29.83 to 30.157 ns) with no fallback of
that kind.

## Switch charge at SUM in the full-scale step (attempts 1 to 3 of 3)

Run for each: `signoff sim signoff/cosmatch.toml step --corner tt --at temp=27 --schematic` on a scratch
copy whose circuits/r2r_ladder.spice carried the change (the schematic ladder, so C_SUM is smaller than
the extracted one's). Unchanged, SUM rose by 95.2 mV about 1.3 ns after the rising step's clock edge and
fell by 90.9 mV on the falling step, each at the instant the legs switch: the sign follows the SUM-side
switches' gates, so it is their charge, not the ladder current, that makes the peak. Attempt 1: drivers
four times weaker on the rising and two times on the falling gate edge (pull-up 0.5 um, pull-down 0.15
um): 103.9 mV at worst, on the falling step (83.7 mV on the rising), and the step settled 2.3 ns later.
Attempt 2: a dummy NMOS on the bus side of every switch, source and drain shorted, its gate on the
driver's input so that it turns off as the switch turns on: at half the switch's width the kick reversed
(106.1 mV, negative), at a quarter 67.5 mV and at a sixth 76.1 mV. The dummy's gate moves one inverter
delay (about 50 ps) before the switch's, so the two charges reach SUM as a doublet that the op-amp
cannot follow, and its peak stays at one of the halves. Attempt 3: the weaker drivers with half-width
dummies: 128.9 mV. Each figure is the larger excursion of the two steps. None was kept, and the row
stays open at 70 to 100 mV. Not tried: each dummy driven by its partner switch's gate, which moves on
the same edge; any dummy adds gate leakage at SUM, which would move the leakage and Ron balance of the
ladder at ff_hot.

## Booster offset against the 0.5 mV budget (attempts 1 to 3 of 3)

Before these attempts the booster testbench gave an offset (out_mid less ref_mid, no mismatch) of 0.18
to 0.23 mV at tt, up to 0.48 mV with TI near VCM at ff_hot and 85 C, and -0.62 mV (ff_hot, 85 C) to
-2.29 mV (ff_wcs) with TI at its lowest. Over the 10 samples at tt the sigma was 0.58 mV. The
systematic part had two causes. The diode side's NMOS cascode drained into the load mirror's gate,
0.28 V (tt) to 0.51 V (ff_hot) above BOOST, so the fold nodes settled 7 to 12 mV apart, and the fold
sinks, within 10 mV of saturation at ff_hot, turned this into 0.25 to 0.73 mV. With that drain forced to
BOOST's voltage by an ideal source in a scratch deck, the offset fell below 0.08 mV. The diode clamp on
BOOST leaked 40 nA into VCM at 85 C, which the pair must supply, so about 1 mV at the input. It partly
cancelled the first cause with TI near VCM and dominated with TI at its lowest, where BOOST is higher.
The random part came from the fold sinks (0.37 mV), the loads (0.34 mV) and the pair (0.25 mV), the
first two referred to the input by their gm over the pair's.

Attempt 1: the diode side's cascode drained into a level-shift device whose gate sat one matched diode
drop above ncas, so its drain followed the reference cascode's gate, where BOOST settles. The clamp
became a limiter: a sense device loading BOOST with its gate only, a 2 uA pull-up and an inverter that
turned on a weak shunt to VCM. The pair went to 80 by 2 um (the same area with 40% more gm), the fold
sinks to 64 by 32 um, and the compensation to 2.28 pF with 16 kOhm. The offset without mismatch fell to
at most 0.083 mV and the sigma at tt to 0.40 mV, but the zero at 4.4 MHz left a slow doublet: the test
current's error 100 ns after a 12 mV step on TI rose from 0.27% to 0.31% at tt. Not kept.

Attempt 2: the same with 2.05 pF and 13 kOhm (a zero near 6 MHz). Run with `signoff sim` at tt, ss_cold
and ff_hot (each at -40, 27 and 85 C) and at the four crossings, without mismatch, and over 10 samples
at tt: offset at most 0.083 mV, sigma 0.40 mV, booster margin at least 67.8 deg, the test-mirror bench
as good as before or better, and the fault-free self-test passing at tt, ss_cold and ff_hot. In the
full sign-off run of 0a82024, however, the self-test of ss_cold sample 2 could not find its operating
point: dynamic and true gmin stepping, source stepping and the transient operating point all failed.
With the old test mirror in the same netlist the operating point converged at the first gmin
stepping. The limiter's inverter puts a high-gain loop around BOOST at DC, where the diode was one
smooth device. Not kept.

Attempt 3: attempt 2 with the limiter replaced by a PMOS clamp, gate on VCM and source and well on BOOST,
which conducts only above about 0.7 V. At 1 by 0.5 um all 10 ss_cold self-test samples found their
operating point at the first gmin stepping, and the offset at ff with wcs passives (1.32 V, 85 C) was
-0.47 mV with TI at its lowest; at 0.5 by 2 um it was -0.16 mV. But the higher clamp level left the
booster too slow to recover from the start of the run, where TI has no path: at 1 by 0.5 um six of 10
ff_hot samples never raised BIST_PASS, and at 0.5 by 2 um the self-test failed at tt, ss_cold and ff_hot
without mismatch. Not kept.

The test mirror is the one before these attempts, and the row stays open.

## Ladder switch balance and C_SUM (attempts 1 to 3 of 3)

With 8.5 um switches the ladder bench gave 0.175 LSB at ss_cold and 0.173 LSB at ff_hot on the drawn
ladder, and 0.212 LSB at ss_bcs and 0.195 LSB at ff_wcs on the schematic, all without mismatch, against
the switches' 0.2 LSB share of the DNL budget. The extracted ladder put 0.887 pF on SUM at code 255 and
0.246 pF at code 0, against 0.75 and 0.25 pF. C_SUM is read at tt and 100 MHz with an AC source on SUM
and every other port held as in the ladder bench, as the imaginary part of the admittance at SUM less
that of the drawn Cf (117.6 fF). Leaving out all capacitance to OUT reads up to 0.016 pF lower.

The error was split with a copy of the models in which chosen switches have no gate current. At ff_wcs
Ron gave 0.042 LSB, the gate current of the SUM-side switches 0.052 LSB (it reaches SUM in proportion to
the number of high bits), that of the horizontal switches 0.101 LSB, and the VCM-side, reference and
feedback switches nothing. At ss the msb is light because the horizontal 7 switches, at 0.125 V, keep
more of their drive in the cold than the leg switches at 0.25 V (185 against 237 Ohm at ss_bcs). A
linear model fitted to these runs put the best choice of leg width and horizontal sizing at about 0.198
LSB at both extremes, so sizing alone left no margin.

Attempt 1: the msb leg got bus switches of 1.5 times the width and a series switch at N7, whose source
sits near 0 V. Its Ron then follows half that of a horizontal 7 switch plus half that of a leg switch
within 4 Ohm at tt, ss_cold and ff_hot, which the split of current between the msb and the rest of the
ladder needs. A single leg switch was 26 Ohm high at ss_cold. The VCM-side switches also turn their
narrow drain to the leg, the leg nets were moved next to SUM and VCM in the track stack, and the SUM
track was narrowed to 0.6 um under its strap. DNL was 0.024, 0.063 and 0.112 LSB at tt, ss_cold and
ff_hot (`signoff sim signoff/r2r_ladder.toml ladder --corner C --samples 0`) and 0.025, 0.023, 0.077
and 0.133 LSB at ff_low, ss_high, ss_bcs and ff_wcs (`signoff sim crossings/cosmatch_crossings.toml
ladder --corner C`). C_SUM only fell to 0.848 pF (0.249 pF at code 0), because every leg net still
crossed the track stack between the switch row and the array.

Attempt 2: the switches that join a unit to SUM (legs, terminator and feedback) moved with their
drivers to a row above the array, in the order of their units, with the SUM and VCM straps along it and
Cf at its end. Their units were turned over so that the end on a switch faces that row, and along the
switches SUM runs on its strap alone. A leg net now carries about 8 fF of wiring instead of 20 fF. C_SUM
fell to 0.751 pF at code 255 and 0.205 pF at code 0, and the DNL was that of attempt 1.

Attempt 3: the leg and terminator switches went from 8.5 to 8 um, and the horizontal switches, the msb
leg's bus switches (12 um) and its series switch (13.56 um) were scaled with them. Leg Ron at ss_cold is
now 255 Ohm, 1.17% of 2R (237 Ohm and 1.09% before). DNL was 0.024, 0.068 and 0.106 LSB at tt, ss_cold
and ff_hot and 0.025, 0.023, 0.082 and 0.126 LSB at ff_low, ss_high, ss_bcs and ff_wcs. C_SUM is 0.739
pF at code 255 and 0.202 pF at code 0. `signoff run signoff/r2r_ladder.toml` passes, with ladder_dnl
from 0.029 to 0.173 LSB at tt, 0.045 to 0.179 LSB at ss_cold and 0.081 to 0.269 LSB at ff_hot over the
10 samples, and the planted dummy fault is caught. In the macro the full-scale step settles in 23.9 to
25.3 ns at tt over temperature (26.4 to 28.0 ns before), 27.8 to 29.5 ns at ss_cold and 20.5 to 21.6 ns
at ff_hot. With less capacitance on SUM the same switch charge kicks it by 107 to 110 mV at tt (96 mV
before), and the rising step overshoots by 17 mV at tt and 27 C (12.5 mV before). At tt the code
staircase without mismatch gives 0.014 LSB of DNL and 0.024 LSB of INL (0.021 and 0.028 before), the
loop keeps 80.4 to 82.3 deg of phase margin (80.0 to 82.0 before) and the self-test passes with 11.39 mV
of margin (11.44 mV before). All three changes are kept.
## Loop bench operating points after the ladder's change

In the sign-off run of f87ef3f, the first with the msb leg's series switch and the 8 um switches, the
loop bench needed source stepping at four of its 693 operating points (step 12 at ff_hot and -40 C,
step 16 at ss_cold and -40 C), and the two of ss_cold step 16 were found only by ngspice's transient
fallback, which signoff notes. Every configuration of the bench alters the controls and solves its
operating point from zero, so each meets the first operating point's singular matrix at the op-amp's
noise nodes and falls back to gmin stepping. That configuration's margin, 107.66 deg, equals those of
the same pattern at its neighbours. The loop bench now solves one operating point a configuration (see
'Sign-off run over its time aim on two cores'); in the CI of 7b0ee90 none needed the transient fallback,
and the gmin stepping of every operating point stands in the open items beside the staircase's first
operating point.

## Sign-off run over its time aim on two cores

The CI run of 0039897 (`bash .ci/run` in a clean clone with an empty HOME, 8 cores) took 1513 s of wall
time and 10309 s of user CPU time, against 120 CPU minutes, the most that a machine with 2 cores finishes
within 120 minutes. The decks of that commit printed no time of their own, so the time of a run was read
from its folder's file times: the staircases took 3375 s (33 runs), the self-tests 2073 s (30), the
planted-unit self-tests about 3240 s (42, two at a time a corner for 1620 s), the loop 962 s (9), the
comparator 384 s, the step 403 s, null_startup 182 s, null_loop 132 s and power 104 s. Device
evaluation took about 85% of every run, at about 1.7 ms a Newton iteration of the macro.

Fixes, each kept only where every row's worst value moved by less than 2% of its distance to the limit
and every self-test verdict stayed, over all the runs of its bench:

- Self-tests, planted-unit self-tests and power: ngspice cuts trtol from 7 to 1 for the whole circuit
  when XSPICE devices (the logic) are present. `set xtrtol=7` restores the default: 44 to 53 s a
  self-test against 65 to 75 s, margins within 0.013 mV. About 57% of a self-test's time points follow
  the 100 ps corners of the 32 MHz CLK, which reaches only the logic; CLK keeps running with its real
  edges. The power bench also runs at a tolerance of 1e-3 and a 5 ns largest step (25 s against 70 s).
- The planted open on the msb leg left the unit hanging on NL7, near 0 V at the top of the ladder, and
  Newton then needed about 25 iterations a time point (324 to 445 s a corner). The open is now cut at the
  unit's NL7 end, which leaves the same unit open; the run takes 7 to 8 s and is flagged at the same
  instant (603.18 ns at tt).
- Loop: each `ac` solves its operating point from zero (ngspice resets the circuit for every analysis)
  and falls back to gmin stepping, about 600 Newton iterations. Tian's probe is now the two ports of one
  `sp` analysis, port 2 reaching SUM through 1 uF that is taken out of z22 again, so a configuration needs
  one operating point instead of two. All 342 margins but one moved by less than 1e-6 deg. The one,
  step 16 at ss_cold and -40 C, moved from 107.6641 to 107.6681 deg: its old operating points came from
  ngspice's transient fallback, and its crossover now matches its neighbours'. null_loop takes its closed
  and killed impedances from one `sp` analysis in the same way, and null_startup runs at a 500 ns largest
  step (null_wake_us within 0.07 us).
- Staircase: a truncation tolerance of 100 with a breakpoint at every whole code and 100 ns before every
  edge, steps of up to 1 us between them, and only the vectors that wrdata needs. Every code of the 33 runs
  stayed within 0.0003 LSB. With the breakpoints at the whole codes alone and 1 us steps, an ss_cold run
  stopped on a timestep too small.
- Step: steps of up to 200 ps in place of 50 ps, and only the vectors that wrdata needs; the settling
  times moved by at most 0.02 ns.

Tried and not kept: a code time of 1 us (11% less time at tt, but INL 0.0243 to 0.0331 LSB and SUM's
tracking error doubled); `set xtrtol=7` on the step (the SUM excursion fell from 109.06 to 108.56 mV at
tt); a 20 ns largest step, fewer saved vectors, `vntol=1e-5` and `minbreak` on the self-test (no gain, or
the TCLK edge seen 3 ns late); BIST_EN at 303 ns in place of 503 ns (ss_cold sample 6 failed at step 1,
22 mV off); source stepping alone, other gmin stepping factors and node sets on the loop (slower, or
another operating point); 1, 2 and 5 ns steps in the comparator (delay 0.12 to 0.65 ns shorter).

The CI run of 7b0ee90 took 811 s of wall time and 5575 s of user CPU time. Its worst values against
those of 0039897 (the same circuits), with the move allowed:

| row | 0039897 | 7b0ee90 | moved | allowed |
|---|---|---|---|---|
| dnl | 0.303251 (ff_hot sample 6) | 0.303376 | +0.000125 LSB | 0.0039 |
| inl | 0.185234 (ff_hot sample 6) | 0.185316 | +0.000082 LSB | 0.016 |
| settling | 29.5408 (ss_cold, 85 C) | 29.557 | +0.016 ns | 0.091 |
| phase_margin | 76.83 (ff_hot, 85 C) | 76.83 | 0 | 0.34 |
| booster_margin | 69.17 (ff_hot, 85 C) | 69.17 | 0 | 0.18 |
| supply_current | 1.752383 | 1.752878 | +0.0005 mA | 0.025 |
| fs_swing_tt | 0.496087 | 0.496086 | -0.000001 V | 0.00016 |
| fs_swing | 0.495349 (ff_hot) | 0.495349 | 0 | 0.00045 |
| null_margin | 68.0541 (ff_hot, -40 C) | 68.0541 | 0 | 0.16 |
| null_wakeup | 30.5298 (ss_cold) | 30.4746 | -0.055 us | 3.4 |
| comparator_offset_a | 1.345378 (ff_hot) | 1.345378 | 0 | 0.0031 |
| comparator_offset_b | 1.760194 (ff_hot) | 1.760194 | 0 | 0.0052 |
| comparator_delay | 30.1574 (ss_cold sample 2) | 30.1574 | 0 | 0.20 |

Every one of the 30 self-tests gave pass_clocks 34 and no BIST_FAIL in both runs, and the least margin
went from 7.513 to 7.505 mV (largest change of a run 0.013 mV). Each of the 42 planted units was flagged
or not exactly as before (bist_open and bist_half 100%, bist_ten 0, 0 and 50% at tt, ss_cold and ff_hot).
Each staircase still falls back to gmin stepping at its first operating point only; in the loop bench one
of the 342 operating points (step 7 at tt and -40 C) went on to source stepping and none to the transient
fallback.
