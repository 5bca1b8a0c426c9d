.. ---------------------------------------------------------------------------
.. design_review.rst    Review findings, fixes and covering runs
.. ---------------------------------------------------------------------------

Winlux design review
====================

1 Design
--------

Winlux turns an on-chip photodiode's current into bits at up to 200 Mb/s.
A shunt-feedback TIA, held at its operating point by a DC-compensation loop
that sinks the ambient light, drives a common-source stage through a
coupling capacitor. That stage's source degeneration is bypassed by a
switched MIM array, so a 3-bit code moves a zero onto the TIA's pole and
sets the bandwidth for the data rate. A single-to-differential amplifier
compares the stage's output with its own RC low-pass average, and a
limiter with hysteresis makes rx_data. A switched test current and a PRBS7
checker in SystemVerilog let a tester run the chain without light. The
core (TIA, degenerated stage with its array, low-pass reference and s2d)
is drawn by layout/winlux_core.py and simulated from its extracted netlist
in every bench.

A second channel, winlux_pair, receives from a pair of photodiodes, pdp
lit by the data and pdn a masked twin, and amplifies the difference of
their currents, so the slow tail of carriers that diffuse back into both
diodes cancels. Each input has its own TIA and DC loop, both degenerated
stages take the same code, and their outputs are coupled into the first
channel's s2d and limiter through capacitors. The pair is simulated from
its schematics.

2 Findings
----------

The plan was reviewed before any circuit was designed, and again by
reading the plan and the specification (rows R and S). The first build was
then reviewed by reading its netlists, benches and documents and by short
reruns at single corners and over further mismatch draws (rows D). The
test logic was reviewed by reading its RTL and benches (rows L). Each
block's shortest bench was then run at eight corners that cross the
passives and the supply against the devices (rows C, ``make crossed``).
The plan of the second channel was reviewed before its circuits were
designed (rows P). The finished build was reviewed by reading both
channels' netlists and operating points and by running cases outside the
rows (rows H and O, the model in rows M and the user's view in rows U), and the plan of the rate settings was reviewed before
their circuits were designed (rows Q). Each finding was worked as a
concrete case. The table gives the case, its
severity, the fix taken in the design and the run or test that covers it.
Bench and row names refer to ``signoff/winlux.toml``,
``signoff/winlux_core.toml`` and ``signoff/winlux_crossed.toml``, and rows marked pending stand in
``signoff/pending``. Measured figures name their run. They come from the
extracted core with the other blocks as schematics, unless the row says
schematic.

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
     - The skew is made in the OTA pair (2 to 1 in weak inversion, about
       23 mV at 27 C, since D4), the sense input sits behind 100 kohm, and
       the degenerated stage is AC-coupled with a replica gate bias.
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
     - The test source takes its current from winlux_testref, the VGS of
       eight lvt sense devices over a res_high_po, not from the
       constant-gm loop. The sense devices take only their drain current
       from the constant-gm core, through winlux_bias.
     - Bench bias (rows test_current at every corner and
       test_current_mismatch at the fast corners).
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
     - Reference 1 Mohm with 2 pF (2 us) since D9; loop integrator 10 pF.
     - Rows prbs_corners and prbs_low_rate (ff_cold included); the chain
       benches print the eye; the stability bench prints the loop
       crossover.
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
     - Bench degen_caps on the extracted array prints the degeneration-node
       capacitance at each code (rows array_unit and array_rise).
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
     - As R5.
     - Bench bias (rows test_current and test_current_mismatch).
   * - S3
     - Droop is budgeted at 200 Mb/s only. At lower rates seven equal bits
       last longer and the eye can close.
     - medium
     - The lowest rate is 25 Mb/s (D9).
     - Bench chain_low at 25 Mb/s (rows prbs_low_rate and low_rate_eye,
       every corner).
   * - S4
     - A 1 us supply ramp can start a bias whose start-up circuit is weak
       or missing, so the startup row proves nothing for a slow supply.
     - medium
     - The startup bench also ramps the supplies over 10 ms, reports the
       worse settling time, and fails when the ramps end in different
       states.
     - Row startup (both ramps, every corner, both ambients).
   * - D1
     - The test current's nominal maximum was 19.1 uA at ff_hot with a
       mismatch sigma of 0.5 to 0.8 uA, so samples at the fast corners
       reached 20.0 to 20.8 uA, above the optical case.
     - high
     - The reference moved to its own block, winlux_testref, with eight
       separate lvt sense devices, 32/8 PMOS mirrors and a lower nominal.
       Over 40 samples the mean plus three sigma is 19.54 uA at ff_cold and
       18.91 uA at ff_hot (schematic).
     - Bench bias (rows test_current at every corner and
       test_current_mismatch at both fast corners, 40 samples).
   * - D2
     - 1 V of vdda ripple reached the s2d output as 0.99 V/V at 10 MHz,
       because dgout follows vdda through RD while the reference capacitor
       held dgavg to vss.
     - high
     - The reference capacitor returns to vdda, and the TIA runs from vfe,
       filtered from vdda by winlux_fesupply (50 ohm, 20 pF). The worst
       figure is 0.054 uA of input current per mV at ff_hot.
     - Bench psrr (row psrr, every corner and both ambients, ripple on
       vdda and on vddd, 1 to 300 MHz).
   * - D3
     - Every bench held the photodiode cathode at 3.3 V, which the IP's
       supply range does not offer.
     - medium
     - Every bench holds the cathode at the corner's vdda. The reverse bias
       is 0.72 V at ss_cold, and the README says what the cathode must be
       tied to.
     - Every bench; the ambient bench prints the reverse bias at both ends
       of its sweep.
   * - D4
     - At ss_cold the DC loop's standing current had a mean of 6.8 uA and a
       sigma of 2.0 to 2.4 uA, only about 3 sigma from zero.
     - medium
     - Skew ln 2 in the OTA pair, a 16/4 mirror, and a replica drawn in the
       TIA core's 2 um fingers. Over 40 samples at ss_cold the mean is
       8.47 uA and the sigma 1.73 uA (4.9 sigma from zero).
     - Bench sink (row sink_cold_mismatch) and bench ambient (row
       ambient_cold_mismatch), ss_cold, 40 samples.
   * - D5
     - The bottom plate of Cc added about 18 fF of plate capacitance to
       tiaout.
     - low
     - Cc's bottom plate is on the stage's gate, and every other MIM has its
       bottom plate on the quieter or lower-impedance side. The extracted
       wiring on tiaout is 13 fF, beside the 85 fF that runs across Cc to
       the gate in parallel with it.
     - signoff/winlux_core.toml (LVS and extraction); every bench of the
       extracted core.
   * - D6
     - The start-up of the test-current reference was never simulated.
     - medium
     - The startup bench ramps both supplies again with test_en high and
       records the test reference and its loop gate.
     - Row startup (four records, every corner, both ambients).
   * - D7
     - The p1db sine dipped below the ambient, which light cannot do.
     - low
     - The sine rides on top of the 50 uA ambient.
     - Row p1db.
   * - D8
     - The chain bench took the best of many sampling phases and never
       printed how wide the error-free window was.
     - low
     - The chain bench prints window_ui, the width of the error-free
       sampling window in unit intervals.
     - Row sampling_window (at least 0.5 UI, every corner);
       tests/test_measure.py.
   * - D9
     - At 25 Mb/s seven equal bits last 280 ns, and the eye at the fast
       corners fell under 40 mV.
     - medium
     - The lowest rate is 25 Mb/s. The reference is 1 Mohm with 2 pF
       (2 us), the loop integrator 10 pF, and the test logic waits 3072
       cycles, five times the reference's 2.77 us at ss_hot.
     - Bench chain_low at 25 Mb/s (rows prbs_low_rate and low_rate_eye,
       every corner); row testmode.
   * - L1
     - No bench put a single error on the first or the last bit of the
       counted window, so a window one bit short would have passed.
     - medium
     - Cases with one error on each end of the window and one just after
       it. A copy that skips the first bit, and one that skips the last,
       each fail them.
     - tests/logic/tb_window.sv, at two loop delays.
   * - L2
     - Each edge checker counted the 127 bits after its own lock and the
       code took the smaller count, so an error inside one checker's window
       but in the other's lock search read 0, at about 2 of 128 positions.
     - high
     - The window opens once both checkers have locked and covers the same
       127 transmitted bits for both. The falling-edge misses are delayed
       by one cycle when that checker's reference is one step ahead.
     - tests/logic/tb_window.sv (one error at each of the 127 positions
       counts exactly 1, with the falling-edge sample on the same bit and
       on the next).
   * - L3
     - code_sel was decoded from the binary state, so it could pass through
       the pins' code between states while the pins differed from the code
       under test.
     - medium
     - In test mode code_sel comes from the code register. Its select is
       the synchronised test_en gated by the pin, so normal mode still
       follows the pins at once with tclk stopped.
     - tests/logic/tb_select.sv (pins scrambled every 1.3 ns through a
       single-code run and a sweep); tests/test_logic.py
       (test_code_sel_cone, no state flop in the cone of code_sel).
   * - L4
     - test_en and start reached about 100 flops with no synchroniser.
     - high
     - Both pass two flops, a run begins on a rising edge of the
       synchronised start, and the sampling flops, checkers and counters
       hold still while test_en is low.
     - tests/logic/tb_sync.sv; tests/logic/tb_reset.sv with unknown pins
       (row logic_reset).
   * - L5
     - No bench showed that the settling wait is long enough, so a wait one
       cycle short would have passed.
     - medium
     - The first sample of any checker is taken exactly SETTLE cycles after
       code_sel changes. SETTLE stays 3072, five times the low-pass
       reference's 2.77 us at ss_hot.
     - tests/logic/tb_settle.sv (SETTLE 40, rx_data unknown until 1 ns
       before the edge SETTLE cycles later). A copy with SETTLE - 1 reads
       255 at every code.
   * - L6
     - No case covered an inverted rx_data, an error rate that prevents
       lock or a start held high, and the count kept a guard against 255
       that could never be false.
     - low
     - Counts are 7 bits wide and the guard is gone. An inverted stream
       and one error in every 12 bits both read 255. A start held high
       gives one run.
     - tests/logic/tb_stuck.sv; tests/logic/tb_sync.sv.
   * - C1
     - Slow devices on low resistors gave a test current of 23.5 uA at ss
       and -40 C, above the 20 uA pp of the receiving case, because the
       VGS over R reference no longer has its resistor move with its
       devices.
     - high
     - The output mirror copies 3/4 of the resistor leg (design note 23).
     - Rows test_current_crossed (every corner, both passive corners and
       both supplies, 18.31 uA) and test_current_crossed_mismatch (ss, 40
       samples, 19.39 uA), bench bias_crossed.
   * - C2
     - Start-up at slow devices, low passives, 1.62 V and 85 C took
       20.33 us on the 10 ms ramp, against 20 us, because pd follows vdda
       while the ramp's last 1% lasts 100 us.
     - low
     - Mended by the rate settings' start-up (design note 24): 16.0 us on
       the first channel and 16.3 us on the pair at the same corner
       (``signoff sim corners/crossed.toml startup pair_startup --corner
       ss_hot_rclow --out build/crossed_startup`` on commit 4055d39).
     - Benches startup and pair_startup at crossed corners, outside CI.
   * - C3
     - High passives at 1.98 V put the loop's sink in triode: p1db 33.5 uA
       pp at ss, 85 C.
     - high
     - RS 4 kohm, integrator 10 pF, gain referred to 2 uA pp (design note
       49).
     - Row p1db_crossed (signoff/winlux_crossed.toml).
   * - P1
     - A steered test current of up to 10 uA swings 17 to 20 uA pp across
       the pair, while light of 20 uA pp leaves only its fast 14 uA pp once
       the lagged 30% cancels. A part that needs 15 uA pp would pass the
       screen and fail in light.
     - high
     - winlux_pairsrc steers 2/3 of the test reference, 4.32 uA at tt
       (``signoff sim signoff/winlux.toml pair_bias --corner tt``,
       schematic), so the differential swing is 8.6 uA pp (design note
       29).
     - Rows pair_test_current (ff_cold and ff_hot, 40 samples, mean plus
       three sigma), pair_test_current_crossed and
       pair_test_current_crossed_mismatch, benches pair_bias and
       bias_crossed, schematic.
   * - P2
     - Only 70% of the light reaches the s2d and every front-end source
       appears twice, so the first channel's front end would give 122 to
       175 nA referred to the light, over the 120 nA limit.
     - medium
     - winlux_pairtia has twice the first channel's core width and RF of
       18 kohm, and winlux_pairloop's sink has 7 kohm of degeneration.
     - Row pair_noise, code 7, every corner, 0 and 50 uA on both inputs,
       bench pair_noise, schematic.
   * - P3
     - With en low the dump device of the first channel's test source is
       on and joins pdn to the source's inner nodes, up to about 170 fF at
       ff_hot, so pdn's pole moves and the tail no longer cancels.
     - low
     - Both steering gates of winlux_pairsrc are held at vdda while en is
       low, the source itself is switched off, and both steering devices
       are drawn alike.
     - Row pair_input_match (bench pair_input, AC run of the capacitance at
       pdp and at pdn), rows pair_prbs_corners at ff_hot, schematic.
   * - H1
     - Runs of 15 equal bits at 25 Mb/s (600 ns), 20 uA pp on 50 uA, code
       4, gave 2 to 3 errors and an eye of 8 to 9 mV at ff_cold and
       ff_hot, and 27 mV at tt, because the low-pass reference, the
       coupling into the degenerated stage (both 2 us) and the DC loop
       (60 to 200 kHz) each droop over the run.
     - high
     - rate_sel[1:0] on both channels (200, 100, 50, 25 Mb/s). Each step
       doubles the resistance of the low-pass reference, of the
       degenerated stage's gate bias and of the pair's s2d coupling, and
       halves the DC loop's OTA tail (design notes 31 and 32).
     - Rows cid_low_rate, cid_low_rate_eye, cid_full_rate,
       cid_full_rate_eye and the pair's rows at every corner (benches
       cid_low, cid_full, pair_cid_low, pair_cid_full); ``make rates`` for
       100 and 50 Mb/s.
   * - H2
     - The ambient rising 0 to 50 uA in 1 us during PRBS7 at 200 Mb/s cost
       115 to 185 bits at each edge, because the loop's OTA tail of about
       1 uA and its crossover spread 3.3 times over the corners.
     - high
     - The OTA runs from a weak-inversion constant-gm core inside the
       loop, so its gm is set by a resistor. The crossover at 200 Mb/s
       lies within 160 to 308 kHz (first channel) and 154 to 296 kHz
       (pair) over the corners and both ambients, a spread of 1.93 and
       1.92 rather than the planned 1.5 (design notes 33 and 49).
     - Rows ambient_ramp and pair_ambient_ramp (2 uA/us, every corner);
       the same benches print the recovery from a full-scale step;
       benches stability and pair_stability print the crossover.
   * - O1
     - The TIA's PMOS load diode (0.5/0.5 um, 1/1 um in the pair) needed
       1.42 to 1.44 V at ss_cold, leaving its NMOS mirror 54 mV (6 mV in
       the pair) over saturation, and the load gave 34.8 uA where its
       comment said 80.
     - high
     - The diode is one finger of its own load at a quarter of the old
       density, six fingers for the load (ten in the pair), and every
       comment gives the measured currents (design note 34).
     - Row headroom (every corner, both ambients); rows bw_top, noise,
       tia_damping, tia_stability.
   * - O2
     - The schematic TIA core was one 12 um device while the layout draws
       six 2 um fingers, and the kit's models are binned by width, so
       the sink bench gave 2.71 uA of standing current on the schematic
       against 8.56 uA extracted at ss_cold.
     - high
     - Every device of the drawn core is written as its drawn fingers
       (TIA core, load and mirror, s2d pair and tails, the degenerated
       stage and its array switches), and the pair's TIA likewise.
     - Rows sink_standing and pair_sink_standing; bench sink with and
       without ``--schematic`` (design note 34).
   * - O3
     - At ss_cold without light the preset clamp sourced 78 nA into the
       integrator against a 0.71 uA tail, so pd sat 29.5 mV below the
       replica, and the preset device was 27 mV (66 mV in the pair) short
       of saturation.
     - medium
     - The clamp conducts only while the rate timer's start line is high,
       through a PMOS switch, and its level sits below the sink's
       turn-on.
     - Rows headroom, ambient_shift, sink_standing, startup.
   * - O4
     - The limiter's differential-to-single stage needed 1.68 V, so at
       1.62 V its tail ran linear at 53 uA instead of 83 uA at the
       balanced point.
     - medium
     - Hysteresis loads at a third of the old density in three fingers,
       the pair in two lvt fingers and the tail at 8 units (design note
       35).
     - Row headroom; rows prbs_corners, sampling_window,
       model_sensitivity_offsets.
   * - O5
     - At ss_cold with 50 uA on pdp the pair's integrator sat at 1.408 V of
       1.62 V, and the input moved 9.1 mV at 65 uA and 17.1 mV at 70 uA.
     - medium
     - lvt sink of 20/0.5 um on 7 kohm. The input moves 4.93 mV at 80 uA
       at ss_cold (DC sweep of the pair_ambient deck to 90 uA, schematic,
       outside CI).
     - Rows pair_ambient_shift and pair_ambient_cold_mismatch.
   * - O6
     - Both pair TIAs drew from one supply filter sized for one, and vfe
       dropped 43 mV at ss_cold and 65 mV at ff_hot.
     - medium
     - Each pair TIA has its own filter of two winlux_fesupply cells in
       parallel.
     - Bench headroom prints each vfe drop (figures vfe_drop_mv,
       pair_vfep_drop_mv, pair_vfen_drop_mv).
   * - O7
     - Copies written with m share one mismatch draw with one finger's
       sigma (winlux_pairtia's core m=12, winlux_testref's xpd m=2 and
       xpb m=14).
     - low
     - Each is written as separate instances.
     - Rows test_current_mismatch, pair_test_current,
       pair_test_current_crossed_mismatch, pair_prbs_mismatch.
   * - O8
     - At ss_cold on the 1 us ramp the constant-gm core stalled about
       1.5 us after vdda was up, because the kick carried under 1 uA into
       about 4 pF.
     - low
     - The kick pulls p1 to vss instead of to n1 (design note 36).
     - Rows startup and pair_startup.
   * - Q1
     - Two settings cannot meet the droop budget, and the loop's 3.3 times
       spread takes the rest.
     - high
     - Four settings as planned. The two references keep 2 us at 200 Mb/s
       and double per step to 16 us at 25 Mb/s, so together they take
       about half of each setting's droop budget, not the planned tenth
       (design note 32).
     - Rows cid_*, ambient_ramp.
   * - Q2
     - Zero bias does not reach 1 uA in power-down.
     - high
     - Pin enable on both channels (winlux_power). hvt PMOS headers on the
       TIA supply and the loop replica, both constant-gm cores forced off
       with their kicks held off, the test reference forced off, the bias
       outputs held at their rails, rx_data held low by a nand in the vddd
       stage, and pd clamped to vss once the headers are open (design
       note 43). The test logic's leakage is stated apart.
     - Rows pd_current, pd_clamp, pd_floor, pd_wake and the pair's four;
       fault replica_header_inverted; tests/test_powerdown.py,
       tests/test_leakage.py.
   * - Q3
     - A large-error window about the replica fires on every low bit.
     - medium
     - No large-error path was added. The step recovery is printed
       without one.
     - Bench ambient_ramp (recovery_us).
   * - Q4
     - A slow-setting screen and long ramps would blow the CI time.
     - medium
     - Short built patterns (one PRBS7 period with two inserted runs),
       ramps of 6 us each way at 2 uA/us (design note 44), the slow count
       settled with the 200 Mb/s constants in a bench of its own
       (testmode_slow), and a settling wait of 1536 cycles (design note
       45). The whole run still exceeds the 30-minute aim.
     - CI time printed by .ci/run.
   * - Q5
     - NMOS switches are off at the nodes they switch.
     - medium
     - PMOS bypasses on the low-pass and pair coupling strings (1.41 V at
       ss_cold), lvt PMOS on the degenerated stage's gate string (0.94 V),
       NMOS switches in the loop's tail (0.2 V). Only resistance and
       current are switched.
     - Rows cid_*; the rate strings' corners in design note 32.
   * - M1
     - The model lacks the degenerated stage's coupling high-pass, so its
       noise is 1.4 times too high below 100 kHz.
     - high
     - Every block fitted over 1 kHz to 3 GHz with its high-pass (design
       note 38).
     - Rows model_noise_agreement and model_eye_agreement (bench
       model_check, every corner).
   * - M2
     - model_agreement checks only the model's own fits.
     - medium
     - The model is compared with transistor runs made beside it: noise at
       code 7 (10%) and the s2d eye at codes 0 and 4 (15%).
     - Rows model_noise_agreement, model_eye_agreement, prbs_code0.
   * - M3
     - Nine of eleven one-line slips pass the model's tests; the offset
       polarity is applied twice and shot_noise() is unused.
     - medium
     - Polarity carried once, shot_noise() used (design note 39), tests on
       a synthetic chain with known gains, noise, offsets, polarity and
       ambient (design note 40).
     - tests/test_model_chain.py, tests/test_model_figures.py.
   * - U1
     - make chain stops on a fresh clone.
     - high
     - The target builds the logic and the GDS it needs and says what it
       runs; README section 2 gives the set-up first.
     - make chain on a fresh clone with an empty HOME.
   * - U2
     - The datasheet is not usable for integration.
     - medium
     - One pin table per cell with its load and drive, supply currents at
       every corner for both channels, code advice backed by chain runs at
       code 0 on every corner.
     - Datasheet sections 2, 5 and 6; row prbs_code0.
   * - U3
     - No power-down or integration views.
     - medium
     - Power-down as row Q2. The datasheet lists what is delivered and
       what is not. The LEF and the drawn macro are not built yet.
     - Rows pd_current, pd_wake; datasheet section 12.
   * - U4
     - Documents claimed equal start-up at every rate and every crossed row
       held, untrue for 100 us ramps and p1db.
     - low
     - Both statements narrowed to what was run.
     - README sections 1 and 3.1; datasheet sections 4.1 and 12.