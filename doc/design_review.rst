.. ---------------------------------------------------------------------------
.. design_review.rst    Review findings, fixes and covering runs
.. ---------------------------------------------------------------------------

Winlux design review
====================

1 Findings
----------

The plan was reviewed before any circuit was designed, and again later by
reading the plan and the specification. Each finding below was worked as a
concrete case. The table gives the case, its severity, the fix taken in the
design and the run or test that covers it. Bench names refer to
``signoff/winlux.toml``; rows marked pending stand in ``signoff/pending``. Measured figures
in the table are from the schematic, in the run ``signoff run
signoff/winlux.toml``. The 18 mV skew is the design value, n kT/q ln 1.7.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One current through RS and RD with a 0.45 V RD drop gives the
       degenerated stage a gain of 1.6 to 1.8, which overdrives the s2d and
       pulls 1-dB compression near 20 uA pp.
     - high
     - RD 1.6 kohm over RS 1.5 kohm (ratio 1.07, gain about 0.8). The s2d
       has a split tail with RDEG 2 kohm between the sources.
     - Row p1db at every corner; bench s2d_gain (row s2d_linear, every
       corner including ss_cold).
   * - R2
     - A TIA with Q near 0.7 leaves the code-7 zero no real pole to cancel,
       so bw_ratio and bw_top fail at slow corners.
     - high
     - Open-loop gain set near 4 by RL, RF 12 kohm, small load-source
       drain, so the closed-loop poles stay real. The code-7 zero sits
       below the TIA pole pair.
     - Rows bw_top, bw_rise, bw_ratio at every corner; bench tia_poles
       (row tia_damping, Q below 0.5).
   * - R3
     - A 5 mV replica skew gives 3 uA of standing sink current against a
       loop offset sigma of 4 to 6 mV, so some parts lose regulation at
       zero ambient.
     - high
     - The skew is made in the OTA pair (1.7 to 1 in weak inversion, about
       18 mV at 27 C), the sense input sits behind 100 kohm, and the
       degenerated stage is AC-coupled with a replica gate bias.
     - Row ambient_mismatch; bench sink (rows sink_standing at every
       corner and sink_mismatch over 10 samples).
   * - R4
     - A self-synchronising checker reads zero errors on a receiver stuck
       low.
     - high
     - No lock while the checker register is all zero. A stuck-high input
       never locks either, because the prediction is 0. A code without lock
       reports 255.
     - tests/logic/tb_stuck.sv (rx_data tied low and tied high); the chain
       bench counts a stuck output as errors (tests/test_measure.py).
   * - R5
     - The test current tracks the bias, so low-gain parts see the largest
       test current and pass the screen.
     - medium
     - The test source takes its current from a separate reference, the
       VGS of an lvt device over a res_high_po, not from the constant-gm
       loop.
     - Bench bias (row test_current, every corner).
   * - R6
     - Bias currents fall up to 45% at ss_cold and rise up to 75% at
       ff_hot, which breaks headroom assumptions.
     - medium
     - Every block was sized with the real spread, and every row runs at
       ss_cold and ff_hot.
     - Bench bias prints each output current at every corner.
   * - R7
     - The droop budget left out the s2d reference and the loop.
     - low
     - Reference 250 kohm with 2 pF (0.5 us); loop crossover 100 to 170
       kHz at tt.
     - Rows prbs_corners (ff_cold included); the chain bench prints the
       eye; the stability bench prints the loop crossover.
   * - R8
     - From an empty integrator the loop needs about 20 us to reach the
       sink's turn-on level at zero ambient.
     - medium
     - A follower clamps the integrator near the level that gives about
       1 uA of sink current, so it never starts from 0 V.
     - Row startup at every corner and both ambients.
   * - R9
     - The best-code rule read unmeasured codes and had no tie rule.
     - low
     - Unmeasured codes read 255, the higher of equal runs wins, and a
       half-integer centre rounds up.
     - tests/logic/tb_rank.sv; the logic bench row is pending.
   * - R10
     - A 5 x 5 um MIM unit is 53 fF, not 50 fF.
     - low
     - Units drawn 4.85 x 4.85 um.
     - Pending (degen_caps): no block run prints the code capacitance yet.
   * - R11
     - Planted faults aimed at long benches would blow the CI time.
     - low
     - Faults will aim at short benches only.
     - .ci/run prints the CI time; the faults are pending.
   * - S1
     - The rule of 64 ones per window turns one bit error into 255, and two
       opposite errors into a small count, so the best-code search prefers
       the worse code.
     - high
     - After lock a local PRBS7 generator runs freely from the locked state
       and mismatches are counted. Only a failed lock reports 255.
     - tests/logic/tb_errors.sv (one error counts 1, two count 2).
   * - S2
     - A test current biased from the constant-gm loop reaches about 30 uA
       at ff_hot and 9 uA at ss_cold.
     - high
     - As R5. Measured 16.5 to 19.1 uA over the five corners.
     - Bench bias (row test_current).
   * - S3
     - Droop is budgeted at 200 Mb/s only. At lower rates seven equal bits
       last longer and the eye can close.
     - medium
     - The lowest rate is not agreed, so no time constant was changed. A
       chain run at 50 Mb/s was added.
     - Bench chain_low (row prbs_low_rate, every corner); the rate itself
       stands open in signoff/pending (lowest_rate).
   * - S4
     - A 1 us supply ramp can start a bias whose start-up circuit is weak
       or missing, so the startup row proves nothing for a slow supply.
     - medium
     - The startup bench also ramps the supplies over 10 ms, reports the
       worse settling time, and fails when the ramps end in different
       states.
     - Row startup (both ramps, every corner, both ambients).
