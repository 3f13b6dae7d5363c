Design review
=============

The plan was reviewed before design work by reading and hand arithmetic. A second review of the plan
added C1 to C3, a review of the first landed circuit added R10 to R20, a review of the design with
the drawn ladder added R21 to R30, and a reading of the README's pin table added R31. Each finding is
listed with its failing case, its severity, the fix and the test or run of this project that covers
it. R21 to R29 ask for changes to the op-amp, the ladder and the benches that are not made yet, and are
listed once they are.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A sourced test current lifts the node above VCM, so OUT falls below VCM and every good part
       fails at step 1.
     - blocks bist_pass
     - I_T is a cascoded NMOS sink of about 6 uA, and a second 2R unit is switched in series with Rf
       in test, so 4R I_T is about 0.24 V.
     - ``bist`` prints OUT against its window at every step and every corner.
   * - R2
     - C_SUM was undercounted and the loop's own pole left out of the settling budget.
     - blocks settling
     - C_SUM budgeted per code, Cf about 0.3 C_SUM, op-amp GBW at least 500 MHz and second pole at
       least 1 GHz, settling budgeted as a second-order loop.
     - ``step`` at tt, ss_cold and ff_hot, each at -40, 27 and 85 C (schematic ladder; the extracted
       ladder is not built yet).
   * - R3
     - With the code-0 feedback network the loop margin is 55.7 deg.
     - blocks phase_margin
     - The GBW and second-pole raise of R2, and the margin judged with the code-0 network.
     - ``loop``: Tian's probe at codes 0, 1, 128, 255 and in all 34 test steps.
   * - R4
     - 72 serial BIST transients per corner exceed CI's time.
     - blocks CI
     - CI injects six units open and at half value and two 10% off, and each run stops at BIST_FAIL
       or the verdict. ``make faults`` runs every unit.
     - ``bist_faults`` and the CI wall time in the README; ``make faults`` (all 23 units, three kinds, three
       corners) with its result in the README.
   * - R5
     - A 2 by 154 um unit gives 0.133 LSB sigma at the MSB, and ten samples pass only 55% of the time.
     - degrades dnl margin
     - Units of 2.5 by 193 um (482 um2).
     - ``linearity`` with 10 samples at every corner. ``make mc`` is not built yet.
   * - R6
     - Taps span 0.36 to 0.55 V at ss_cold, across the ranges of both input-pair types.
     - blocks bist_pass at ss_cold
     - 4R I_T of about 0.24 V keeps every tap below 0.43 V, so PMOS-input comparators serve.
     - The window comparator testbench at ss_cold with its highest and lowest taps, and ``bist``.
   * - R7
     - The combined self-test error was put at 3 mV, no larger than its comparator term.
     - degrades bist margins
     - Window half-width 12.5%, comparator offset at most 1.5 mV, op-amp offset at most 1 mV,
       decision within 40 ns at 3 mV overdrive.
     - ``bist`` margin_mv with 10 samples at every corner, and the window comparator testbench.
   * - R8
     - BIST_EN sampled at edge 1 loads step 1 one clock late, so the verdict lands at edge 35.
     - blocks bist_pass
     - Step 1 is decoded from BIST_EN while idle, so edge 34 registers the verdict.
     - ``bist`` pass_clocks. The logic's own bench is not built yet.
   * - R9
     - A test mirror biased only in test takes about 70 ns to start, beyond step 1's 100 ns budget.
     - blocks bist_pass
     - The test mirror and comparators stay biased, with I_T dumped to VCM in normal use.
     - ``bist`` starts from normal operation at code 255.
   * - C1
     - SUM sits at VCM plus the op-amp offset and IOUT2 at VCM, so the offset reaches OUT with the
       code-dependent noise gain (1 at code 0, 1.67 at code 1). A 2 mV offset gives 0.68 LSB of DNL
       at code 1.
     - blocks dnl
     - Fixed as R10: the op-amp is offset-stabilized.
     - ``linearity`` with 10 samples at every corner, printing the worst SUM to VCM error.
   * - C2
     - The step testbench times settling from CLK but the logic in d_cosim has no clock-to-output
       delay, so a slow routed path could eat the margin unseen.
     - degrades settling
     - The d_cosim wrapper delays every logic output by 1 ns, the budget of the clock-to-driver
       path. The flow must hold CLK to D[7:0] within 1 ns, load included, at its slow corner.
     - ``step``. The flow is not built yet.
   * - C3
     - BIST_EN was defined neither as a pulse nor as a level, nor what happens after the verdict.
     - blocks bist_pass
     - BIST_EN is held high for the run. The verdict holds without a restart until BIST_EN falls and
       rises again, a low level aborts the run and restores the DAC at once, and each start clears
       every flag.
     - ``bist`` (a held BIST_EN). The logic's own bench, with abort and restart, is not built yet.
   * - R10
     - SUM sits at VCM plus the op-amp's offset and finite-gain error, which reaches OUT with the
       code-dependent noise gain: 1.02 LSB of DNL and 1.60 LSB of INL at ff_hot in the first cut.
     - blocks dnl, inl
     - Offset-stabilized op-amp: a slow nulling amplifier senses SUM against VCM through two equal
       rppd resistors and corrects the main path at its fold nodes, with a clamped correction.
     - ``linearity`` at every corner over 10 samples prints ``sum_error_mv`` beside DNL and INL;
       ``null_loop`` and ``null_startup`` rows. ``make mc`` (100 samples at tt and at ff_hot): three of
       the 200 samples over 0.2 mV, at most 0.297 mV (README).
   * - R11
     - The two fold arms sit at different drain voltages, 0.35 V apart at ff_hot.
     - degrades dnl, inl
     - The PMOS mirror is a scaled copy of the output stage's driver, so its diode sits at the balance
       voltage of the second stage's gate.
     - ``opamp_block`` prints the main path's own offset at each corner.
   * - R12
     - Fold sinks below the tail current, 85 mV of switch charge at SUM, and the output stage's bias
       carried by OUT leave a 38 ns tail.
     - blocks settling
     - Fold sinks at 1.25 times the tail; the load bias is a low-impedance diode with its own
       capacitor; Cf and the Miller return set for the step.
     - ``step`` at every corner and temperature, printing ``sum_excursion_mv``; ``loop``.
   * - R13
     - The loop bench never checked its measurements, so a failed one could pass the row.
     - blocks phase_margin
     - The deck writes both Tian injections of every configuration and a post computes and checks
       each crossover and margin, failing the run when one is missing.
     - ``loop``; ``tests/test_loop_margin.py`` feeds a configuration with no crossing.
   * - R14
     - The booster loop's stability was not shown and its input pair had 0.09 V across it.
     - degrades bist margins
     - Folded booster with a cascoded load, its pair at 0.32 to 0.36 V, compensation with a zero, and
       a clamp of its output to VCM.
     - ``booster`` at every corner and temperature (locked row booster_margin).
   * - R15
     - W5's steps see a noise gain of 2.0, which left 3.8 to 4.3 sigma at ff_hot.
     - degrades bist margins
     - W5 on its own taps at 0.43 and 0.57 of 4R I_T, in a string of 26 equal units.
     - ``bist`` over 10 samples at every corner; ``bist_faults``.
   * - R16
     - margin_mv measured OUT against the taps, and no bench measured the comparators' offset.
     - degrades bist margins
     - ``comparator`` runs in CI over 10 samples at every corner; margin_mv is documented as the
       distance to the taps.
     - ``comparator`` rows comparator_offset_a, comparator_offset_b and comparator_delay.
   * - R17
     - The DNL budget had no room for the worst of 10 samples, with 0.35 LSB of switch leakage at ff_hot.
     - blocks dnl
     - Switches of 8 um, and an msb leg with wider bus switches and a series switch at N7, so its Ron
       follows the horizontal 7 pair's; Ron and gate leakage then cost at most 0.126 LSB without
       mismatch (ff_wcs); mismatch budgeted at 2 sigma.
     - ``ladder`` in the configuration of the drawn ladder and at the crossings; ``linearity`` over 10
       samples; ``make mc``.
   * - R18
     - At 500 MHz and a 1 GHz second pole the code-255 step needs 18.4 ns of linear settling.
     - blocks settling
     - Main path GBW of at least 750 MHz.
     - ``step`` at every corner and temperature; ``opamp_block`` prints GBW and the second pole.
   * - R19
     - A nulling loop recovering from its clamp needs tens of microseconds, which a self-test started
       after power-up would not see.
     - false self-test fail after power-up
     - Clamp near 10 mV at the input; the wake-up time is measured and given in the README.
     - ``null_startup`` from either clamp (row null_wakeup).
   * - R20
     - The DC sweep fell into gmin stepping on two ss_cold samples and did not finish in 30 minutes.
     - blocks dnl, inl at ss_cold and CI time
     - The first op-amp was one cause (an ideal amplifier in its place removed every fallback); with the
       offset-stabilized op-amp the fallbacks stayed, with no cause found. The 256 codes are now a
       staircase in time, 2 us a code, sampled half a code after each edge. Every bench of the macro
       but the comparator's runs on the KLU solver and the staircase at a relative tolerance of 1e-3,
       which give the same figures in about a third of the time. The one fallback left, at the first operating point, starts
       at a singular matrix at the noise node of the op-amp's PSP103 transistors.
     - ``linearity`` over 10 samples at every corner prints ``solver_fallbacks`` (all at the first
       operating point: one a run, three at ff_hot sample 6, which needs source stepping); the CI time
       in the README.
   * - R30
     - The locked staircases and self-tests alone cost 170 CPU minutes on the slower of two machines,
       so a CI run cannot finish within 120 minutes on 2 cores.
     - blocks every landing on a 2-core machine
     - The cost of each run was cut, never a sample, corner or temperature: the self-tests at ngspice's
       default truncation tolerance, which the logic's XSPICE devices had cut to a seventh; Tian's probe
       as the two ports of one ``sp`` analysis, one operating point a configuration; the staircase with
       a breakpoint at every whole code and a looser truncation tolerance. Each was kept only where
       every row's worst value and every self-test verdict held (Design failures).
     - The CI time printed by ``.ci/run`` and the table of each bench's time in the README (5575 s of
       CPU time and 811 s of wall time on 8 cores for 7b0ee90).
   * - R31
     - The pin table gave no source impedance for VCM, whose current moves with the code, or VREFN.
     - blocks inl in the user's system
     - The pin table asks for at most 2 Ohm on both.
     - Every bench drives both through 2 Ohm.
