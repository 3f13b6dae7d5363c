Design review
=============

The plan was reviewed before design work by reading and hand arithmetic. A second review of the plan
added C1 to C3. Each finding is listed with its failing case, its severity, the fix and the test or
run of this project that covers it.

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
     - ``bist_faults`` and the CI wall time in the README. ``make faults`` has not been run yet.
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
     - Not fixed yet. The case holds: at tt with no mismatch the DNL is 0.12 LSB against 0.02 LSB for
       the ladder with an ideal amplifier, and it grows with the op-amp's offset (0.81 mV, 1 sigma)
       over the mismatch samples. The fix needs a lower offset with more gain, or IOUT2 driven to the
       level of SUM.
     - ``linearity`` with 10 samples at every corner; the row stays open.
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
