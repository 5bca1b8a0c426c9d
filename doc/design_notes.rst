.. ---------------------------------------------------------------------------
.. design_notes.rst    Design failures met while building Winlux
.. ---------------------------------------------------------------------------

Winlux design notes
===================

Each note gives what failed, its cause and its fix. Figures are from
ngspice simulations at the corner named, of the schematic unless a note
says the extracted core. Notes 1 to 10 were found in block runs while
designing, before the committed benches existed; notes 11 to 13 came from
the committed benches and tests, notes 14 to 20 from the design review
(doc/design_review.rst) and notes 21 and 22 from the drawn core. Notes 31
to 36 came from the rate settings and the operating-point repairs, and
notes 38 to 42 from the behavioural model's comparison with the
transistors.

1 TIA faster than the zero it must meet
---------------------------------------
With a plain PMOS current-source load the TIA core had an open-loop gain
near 7, and the TIA alone reached 480 MHz at tt. The code-7 zero then had no
pole near it to cancel, so the code range could not raise the bandwidth by
1.5. The cause was the high output resistance of the current-source load.
A 3 kohm res_high_po from out to vdda now sets the gain near 4, and the PMOS
source carries the rest of the core current.

2 Start-up clamp pulling on the loop
------------------------------------
The first integrator preset clamped at the level of about 3 uA of sink
current. At zero ambient it still fed 0.1 uA into the integrator, which the
OTA balanced with 9 mV of input error, so the ambient shift reached 11 mV at
tt and 13 mV at ss_hot. The preset current was cut to about 0.1 uA, which
places the clamp near 1 uA of sink current, below any standing current.

3 Replica skew that moved with the corner
-----------------------------------------
A replica drawn 10% wide gave a skew that followed the overdrive voltage,
and the standing sink current ranged from 1.7 uA (ss_hot) to 17 uA (ff_cold).
The skew now comes from the OTA pair: the sense device is 1.7 times wider and
both run in weak inversion, so the skew is n kT/q ln 1.7, about 18 mV at
27 C, and the standing current stays between 6.9 and 12 uA.

4 OTA systematic offset at ss_cold
----------------------------------
The OTA's PMOS mirror at W/L = 2/4 needed 1.25 V of source-gate voltage at
ss_cold, so the mirror node sat at 0.37 V while the output ran from 0.65 to
1.0 V. The drain-voltage difference added several millivolts of offset. The
mirror is now W/L = 4/1.

5 Input-referred noise above the limit
--------------------------------------
The first cut gave 111 to 139 nA at code 7 (limit 120). Three causes were
found in the noise summary at tt: the s2d's split tails (each tail's noise
appears differentially, 19%), the TIA load source's bias mirror multiplied
by 8 (14%), and 1/f noise of minimum-length devices in the TIA core and the
s2d pair (18%). The tails moved to L = 2 um, the load-source gate got a
100 kohm and 1 pF filter, the TIA core and the s2d pair moved to
L = 0.25 um, and RF rose from 8 to 12 kohm. The committed bench now reads
68 to 87 nA.

6 TIA poles close to complex
----------------------------
The TIA's pole pair reached Q = 0.51 at ss_cold. The load source's large
drain slowed the output pole. The load source shrank from W = 16 to 4 um,
and RF rose to 12 kohm, giving Q = 0.46 at ss_cold.

7 Bias mirrors out of headroom at 1.62 V
----------------------------------------
Standard pfet_01v8 mirrors at L of 0.35 um or more needed 1.0 to 1.3 V of
source-gate voltage and did not fit under 1.62 V at -40 C. The bias mirrors
use pfet_01v8_lvt.

8 Test-current reference with two states
----------------------------------------
A test-current reference that fed its own sense device from its own loop
latched in a second stable state. Its sense device now takes its drain
current from the constant-gm core, which costs some spread (16.5 to
19.1 uA over the corners against 17.3 uA at tt).

9 One bit error read as 255
---------------------------
The checker's rule of exactly 64 ones per window turned a single bit error
into a count of 255. The checker now locks, then compares against a free-
running PRBS7 generator seeded from the locked register, and reports 255
only when it never locks.

10 Logic bench blind to a short window
--------------------------------------
A deliberate edit that shortened the count window to 126 bits passed every
logic bench. tb_loopback now checks the window length.

11 Noise band cut short
-----------------------
The noise bench's sweep ended at 375 MHz on a logarithmic grid whose last
point was 363 MHz, and the measurement refused the band. The sweep now runs
to 400 MHz.

12 s2d sweep narrower than its linear range
-------------------------------------------
At tt and the fast corners the s2d stayed within 1 dB over the whole
plus and minus 0.4 V sweep, so the measurement could not decide. The sweep
now spans plus and minus 0.8 V.

13 Start-up record that could hide a dead bias
----------------------------------------------
The settling time takes each signal's final value from the end of its
record, so a bias that never started would read as settled. The startup
measurement now also requires both supply ramps to end in the same state.

14 Test current above 20 uA over mismatch
-----------------------------------------
The test current met its 20 uA limit at every corner, but not over
mismatch. The bias bench gave 18.77 uA at ff_cold and 19.23 uA at ff_hot,
and 40 samples at ff_cold gave a mean of 18.93 uA with a sigma of 0.53 uA,
so the mean plus three sigma was 20.53 uA (schematic, runs
``signoff sim signoff/winlux.toml bias --corner ff_cold --samples 40``).
The single 0.42 x 0.15 um lvt sense device, the 8/2 PMOS mirrors and the
4/2 mirrors of the test source set the sigma.

The reference moved to its own block, winlux_testref. The sense device is
now eight separate 0.42 x 0.15 um instances at 17.5 uA each, the resistor is
two parallel strings, the PMOS mirrors are 32/8 and the test-source mirrors
8/4. A longer sense device or a wider resistor was tried as well, but either
widens the spread over the corners (ratio of highest to lowest 1.19 to
1.27 against 1.14), because the short lvt device's threshold roll-off is what
tracks the resistor. The same runs now give the figures below.

========  ==========  ==========  ==========  ==========  ==========
Run       ss_cold     ss_hot      tt          ff_cold     ff_hot
========  ==========  ==========  ==========  ==========  ==========
Before    16.45 uA    16.62 uA    17.40 uA    18.77 uA    19.23 uA
After     16.82 uA    16.24 uA    17.07 uA    18.65 uA    18.14 uA
========  ==========  ==========  ==========  ==========  ==========

Over 40 samples the mean plus three sigma is 19.54 uA at ff_cold (mean
18.68 uA, sigma 0.285 uA) and 18.91 uA at ff_hot (mean 18.18 uA, sigma
0.245 uA). The lowest value fell from 16.45 to 16.24 uA, the price of the
0.46 uA margin. The row test_current_mismatch judges the fast corners on
the mean plus three sigma.

15 Photodiode cathode above the supply range
--------------------------------------------
Every bench held the photodiode cathode (vpd) at 3.3 V, a supply that the
IP's range does not offer. The benches now hold it at the corner's vdda,
and the start-up bench ramps it with vdda. The ambient bench prints the
reverse bias at pd (vpd less pd) at both ends of its sweep. The table below
gives it from ``signoff sim signoff/winlux.toml ambient --corner CORNER``
(schematic).

=========  =========  =========  =========  =========  =========
Ambient    ss_cold    ss_hot     tt         ff_cold    ff_hot
=========  =========  =========  =========  =========  =========
0          0.742 V    0.782 V    0.929 V    1.073 V    1.101 V
50 uA      0.739 V    0.779 V    0.926 V    1.071 V    1.099 V
=========  =========  =========  =========  =========  =========

The bench model of the photodiode has a fixed 300 fF and a fixed dark
current, so the move changes no figure of chain, core_ac or core_noise
(core_noise at ss_cold reads 68.7 and 73.5 nA, and core_ac 264.5 MHz at
code 0, with the cathode at either voltage). A
real junction has more capacitance at 0.74 V of reverse bias than at 3.3 V,
and its capacitance must be quoted at that bias.

16 DC-loop standing current three sigma from zero
-------------------------------------------------
At ss_cold the sink current at zero ambient had a mean of 7.15 uA and a
sigma of 1.54 uA over 40 samples (sink bench, schematic), so 4.6 sigma from
zero. The skew of the OTA pair, n kT/q ln 1.7, is only about 14 mV at
-40 C, against the offsets of the replica and of the 4/1 PMOS mirror.

The sense device of the pair is now twice the width of the reference device
(skew ln 2, about 18 mV at -40 C), and the mirror is 16/4. Over 40 samples
at ss_cold the standing current has a mean of 9.45 uA and a sigma of
1.47 uA, so it is 6.4 sigma from zero and the mean less three sigma is
5.04 uA (row sink_cold_mismatch, at least 2 uA). Nominal values are 9.08 uA (ss_cold),
10.95 uA (ss_hot), 12.49 uA (tt), 14.66 uA (ff_cold) and 15.84 uA
(ff_hot). The ambient shift over the same 40 samples has a mean of 3.05 mV
and a sigma of 0.60 mV, so the mean plus three sigma is 4.85 mV (row
ambient_cold_mismatch, at most 10 mV), against 6.98 mV before. The sink
still covers the ambient and the signal at ss_cold, where the ambient shift
is 2.90 mV and the compression point 64.5 uA pp (note 18).

The larger standing current raised the loop gain. The stability bench gave
a DC-loop crossover of 63 to 256 kHz before (ss_cold at zero ambient to
ff_hot at 50 uA), which is too high a high-pass corner for 25 Mb/s, where
runs of seven equal bits last 280 ns. The integrating capacitor grew from
4 to 8.2 pF, and the crossover is now 36.6 to 127 kHz with a phase margin of
89.5 deg or more. Only ff_cold (121 kHz) and ff_hot (127 kHz) at 50 uA lie
above 120 kHz. A larger capacitor would bring them under it but push
start-up at ss_cold past 17 us, because the loop's time constant at
the slow corners sets the settling time and the crossover spans a factor of
2.2 from ss to ff at 50 uA. The start-up figures are in note 17.

17 Start-up of the test reference not shown
-------------------------------------------
The start-up bench ran with test_en low and watched neither the test
reference nor its loop. Both supply ramps now run again with test_en
following vddd, and every record carries the reference voltage across xr2,
the source-gate voltage of the loop gate and the gate of the output mirror.
The loop gate is recorded against vdda, because the node itself follows
vdda up to the end of the 10 ms ramp and read as 38 us of settling at
ss_cold. The test reference settles 2.25 us after the 1 us ramp at ss_cold.
The table below gives the settling time, the worse of the two ambients,
from ``signoff sim signoff/winlux.toml startup --corner CORNER``
(schematic). The limit is 20 us, and 17 us leaves a margin of 3 us.

=========  =========  =========  =========  =========  =========
Ramp       ss_cold    ss_hot     tt         ff_cold    ff_hot
=========  =========  =========  =========  =========  =========
1 us       16.18 us   15.26 us   10.34 us   6.98 us    6.52 us
10 ms      0          0          0          0          12.08 us
=========  =========  =========  =========  =========  =========

The 12.08 us at ff_hot is pd following the end of the 10 ms ramp, as
before (11.8 us). The records with test_en high give the same times as
those with it low.

18 P1dB sine below the ambient
------------------------------
The p1db bench centred its sine on the 50 uA ambient, so half of each
period asked for less light than the ambient. The sine now rides on the
ambient with its minimum at 50 uA, and the operating point starts the DC
loop settled at the sine's mean. The larger mean costs compression range
(p1db bench, schematic), because the sink carries up to 100 uA at the
largest amplitude. Every value stays above the 40 uA limit.

The table below gives the compression point in uA peak to peak. The
centred values are from the run ``signoff run signoff/winlux.toml`` of the
README, and a value of 100 is a lower bound, the largest amplitude swept.

=========  =========  =========  =========  =========  =========
Stimulus   ss_cold    ss_hot     tt         ff_cold    ff_hot
=========  =========  =========  =========  =========  =========
Centred    64.0       100        100        100        100
On top     64.5       78.5       87.2       89.9       100
=========  =========  =========  =========  =========  =========

With the DC loop of note 16 replaced by the earlier one, the new stimulus
gives 64.3 uA pp at ss_cold and 86.7 uA pp at tt, so the
drop comes from the stimulus and not from the loop.

19 Supply ripple through the TIA's load resistor
------------------------------------------------
With the low-pass reference's capacitor returned to vdda, the psrr bench
still gave 0.126 uA of equivalent input current per mV of vdda ripple at
ss_hot and 0.119 at ss_cold, against the 0.1 limit (schematic, before the
core was drawn, ``signoff sim signoff/winlux.toml psrr --corner CORNER``).
The figure rose with frequency above 100 MHz. At tt, tiaout carried 0.12 V
per volt of vdda ripple at 1 MHz and 0.55 V/V at 250 MHz, and the stage's
gate followed it through the coupling capacitor. The load resistor RL
injects the ripple into tiaout, and the TIA's loop gain, whose crossover is
120 to 210 MHz, no longer holds tiaout down there. The TIA now runs from
vfe, which winlux_fesupply filters from vdda with 50 ohm and 20 pF (pole
near 160 MHz, 25 mV drop at tt). The same run then gave 0.042 uA per mV at
ss_hot.

20 Eye closing at 25 Mb/s
-------------------------
The chain at 25 Mb/s, where seven equal bits last 280 ns, gave zero errors
but only 38.7 mV of eye at ff_hot with the 0.5 us low-pass reference
(schematic, the chain_low bench run at 25 Mb/s before it was committed at
that rate). The reference drooped about 40% over such a run. With the
reference resistor raised from 250 kohm to 1 Mohm (2 us) the same run gave
70.1 mV at ff_hot and 70.6 mV at ff_cold, and the slower DC loop of note 16
adds to it.

The 8.2 pF integrator of note 16 left the DC loop with a crossover of only
41 kHz at ss_cold without light (extracted core, stability bench), a time
constant of 3.9 us. Five of them stretched the test logic's settling wait
to 4096 cycles (20.5 us), and the test-mode transient, the longest run of
the sign-off, then ran past the sign-off's 30-minute limit for one run (a
whole ``.ci/run`` with 50 ps steps). The integrator became 5.6 pF (10 pF
since note 49). The loop then crossed over at 59.7 kHz at ss_cold (2.67
us) and at up to 201 kHz at ff_hot with 50 uA, with a phase margin of 88
deg or more. The slowest time constant of the chain is now the low-pass
reference's, 2.77 us at ss_hot (2.74 us for the coupling capacitor, both
from a scratch AC run of the extracted core), so the settling wait rose
from 512 to 3072 cycles (15.4 us), which covers five of them. At 25 Mb/s
the worst eye is then 81.6 mV at ff_cold (``signoff sim
signoff/winlux.toml chain_low --corner ff_cold``, extracted core).

21 Loop replica unlike the drawn TIA core
-----------------------------------------
With the extracted core in the sink bench, the standing sink current at tt
rose from 8.4 to 16.9 uA. The TIA core is drawn as six fingers of 2 um,
while the loop's replica, which is not drawn, was one device of 6 um. The
narrow fingers carry more current at the same VGS, so the replica's level
sat lower than the core's and the loop added the difference to its skew.
The replica is now three separate devices of 2 um, and the standing current
at tt is back to 9.1 uA (extracted core,
``signoff sim signoff/winlux.toml sink --corner tt``).

22 Layout rule failures while drawing the core
----------------------------------------------
The first drawings of the core failed DRC in five places, each found by
``signoff run signoff/winlux_core.toml --only drc,lvs`` on a block alone
and fixed in layout/winlux_core.py. Gate contacts 0.19 um from p+
diffusion broke Magic's 0.235 um rule for PMOS, so every MOSFET now keeps
0.235 um. Power bands that merged with the block rails into met1 wider than
3 um fell under the wide-metal spacing rule (met1.3b), so the rails join
the bands through 2 um fingers. NPC and PSDM drawn over each resistor
segment at a 0.6 um pitch broke their spacing rules, so they are drawn once
over each resistor. A via pad standing out from a 0.3 um met1 bar left a
notch, so bars are 0.4 um and pads 0.37 um. Met3 that is not a unit's own
plate must stay 1.34 um from every capm under Magic's rules, which sets the
2.15 um gap between array units. When the drawing functions of the blocks
were merged into one set, a wider implant border came 0.365 um from a tap's
implant (rule 0.38 um) and a shorter tap strap left a 0.135 um notch. The
resistor moved up 20 nm and the straps stop at the tap's centre line. The
extracted capacitance of every net moved by under 0.04 fF.


23 Test current above 20 uA with the passives crossed
-----------------------------------------------------
The test reference divides the VGS of lvt devices by a res_high_po. At the
locked corners slow devices come with high resistors and fast ones with
low, and the two cancel, so the test current stayed between 16.24 and
18.65 uA. Run at crossed corners (``make crossed``, corners/crossed.toml),
slow devices on low resistors gave 23.5 uA at ss and -40 C, and fast
devices on high resistors 12.4 uA, because the VGS and the resistance no
longer move together. The reference has no trim, so the spread of about
1.9 to 1 is kept and the output mirror now copies 3/4 of the resistor leg
(xpo 24 um against xpa 32 um). The command bench bias_crossed runs the bias
deck with both passive corners and both ends of the supply on each locked
corner's devices, and rows test_current_crossed and
test_current_crossed_mismatch hold it under 20 uA: 18.31 uA at ss_cold, and
19.39 uA as mean plus three sigma over 40 samples there
(``signoff sim signoff/winlux.toml bias bias_crossed``, schematic). At the
locked corners the test current is now 12.23 to 14.07 uA.

24 Start-up at slow devices with low passives
---------------------------------------------
The same crossed run gave a start-up time of 20.33 us at slow devices,
low passives, 1.62 V and 85 C on the 10 ms ramp, against 20 us. The time
is counted from 99% of the supply, and the last 1% of a 10 ms ramp lasts
100 us, over which vdda still rises 16 mV. pd follows vdda at about
0.16 V/V, so it stays more than 2 mV from its final value for 20 us after
the 99% point, although every loop has settled. The case lies outside the
locked corners, and it is listed in signoff/pending rather than mended.
After the DC loops were rebuilt for the rate settings (note 33), the same
case settles in 16.0 us on the first channel and 16.3 us on the pair
(``signoff sim corners/crossed.toml startup pair_startup --corner
ss_hot_rclow`` on commit 4055d39), so it is no longer listed. The cause of
the gain was not isolated, and the other crossed corners were not rerun.

25 Setup missed by the ranking scan
-----------------------------------
The first routed test logic missed setup by 2.60 ns at the slow corner
(ss_100C_1v60, 5% derate, ``signoff sim signoff/winlux.toml logic_flow
--corner tt``). The ranking scan selected one of the eight counts, compared
it with the lowest so far, updated the run lengths and added the centre in
one cycle, about 7 ns of logic. The error-count compare into the frame and
the normal-mode path from the code pins to code_sel missed by 0.3 to
0.4 ns. The scan now registers the selected count a cycle ahead of its
compare and adds the centre a cycle after its last step, and the smaller
count is registered on the cycle the window fills and written into the
frame on the next. code_sel and tx_bit drive the analog blocks rather than
the tester, so their output delay is zero and the pin-to-code_sel path in
normal mode, where tclk may be stopped, is not timed. The worst setup slack
is now 0.129 ns (``python3 -m winlux.logicflow build/flow_a``). A sweep
takes 10 cycles longer.

26 Stretch sensitivity missed
-----------------------------
The behavioural model gives a sensitivity of 2.55 to 3.19 uA pp at BER
1e-12 and 200 Mb/s on 50 uA of ambient over the corners, against the
stretch row's 2.5 uA pp (row sensitivity, model from block runs on the
extracted core, run named in the datasheet). The noise is integrated over
the chain's own bandwidth up to the limiter's second stage, 194 nA at
code 4 and tt (figure noise_na of the model bench), to which the TIA, the
s2d and the limiter densities all contribute, and the shot noise of 50 uA
adds to it. Narrowing the limiter or the s2d below the chain's bandwidth would
cut both, but the row gates nothing and no circuit was changed for it. It
stands in signoff/pending as sensitivity_stretch.

27 Pair test source's steering devices in the linear region
-----------------------------------------------------------
The steering devices of winlux_pairsrc were to stay saturated at ss_cold
with 1.62 V and at ff_hot with 1.98 V. With its gate driven to vss and its
drain held at the TIA input level of 0.88 V, a PMOS saturates only if its
threshold exceeds 0.88 V. The lvt threshold is 0.68 V at ss_cold and 0.26 V
at ff_hot, so the conducting device works as a switch in the linear region,
with 56 mV across it at ss_cold and 33 mV at ff_hot. The output resistance
comes from the self-cascoded source behind it, whose upper devices keep
0.58 V across them against a saturation voltage of 0.07 V at ss_cold, and
0.91 V against 0.11 V at ff_hot. Moving outn from 0.78 to 0.98 V at ss_cold
changes the steered current by 0.7%. These operating points are from a
copy of the pair_bias deck of ``signoff sim`` with its operating point
printed, schematic, which is not committed. The steering devices are kept
as in winlux_testsrc. These figures were taken with the source at 3/4 of its
reference, before the change of note 29.

28 Pair's DC loop resting on its start-up clamp
-----------------------------------------------
The first cut of the pair's DC loop was winlux_dcloop with its sink's
degeneration doubled to 8 kohm on a 40 um sink, and the pair's TIA core was
one 24 um device. At zero ambient the loop's gain never reached 1 at four
of the five corners (``signoff sim signoff/winlux.toml pair_stability
--corner CORNER``, schematic), flat at 0.21 (ss_cold), 0.29 (ss_hot), 0.47
(tt) and 0.90 (ff_cold), so the stability rows had no value there. The
integrator rested on its start-up clamp and the sink drew only 1.4 to
4.4 uA, and the ambient bench gave a shift of 10.7 mV at tt, since the OTA's
output sat too low for its own pair to stay saturated.

The replica in the loop is a quarter-scale copy of the pair's TIA, 40 uA of
PMOS source and 6 kohm from vdda into three 2 um fingers. The single wide
core ran at a lower current density than the replica, because the pair's
two TIAs drop 70 mV across winlux_fesupply, and had a lower threshold than
the narrow fingers (0.665 against 0.682 V at tt). With the sink
disconnected, pdp sat 24 to 42 mV below vref, more than the OTA's ln 2
skew, so the loop would have needed a negative sink current. These two
figures are from copies of the stability deck's operating point, with the
sink disconnected for the second, which are not committed.

The skew of winlux_pairloop was raised to ln 3 and its sink narrowed to
10 um, whose gate sits higher at a few uA. That held tt and ff_hot, with a
standing current of 6.3 uA at tt and a shift of 4.7 mV, but ss_cold still
rested on the clamp. The TIA core was then split into 12 fingers of 2 um,
the replica's own device. The loop now regulates at every corner with
89.5 deg or more, the standing current is 9.4 uA at ss_cold and 2.99 uA as
mean less three sigma over 40 samples there, and the shift is at most
5.2 mV (rows pair_dcloop_stability, pair_sink_standing,
pair_sink_cold_mismatch and pair_ambient_shift in the whole run ``signoff
run signoff/winlux.toml`` on commit c8c464b, schematic). The first-cut
figures are from ``signoff sim`` runs of the benches named.

29 Pair test current over 7 uA with crossed passives and mismatch
-----------------------------------------------------------------
The pair's test source first steered 3/4 of winlux_testref's output, 4.9 uA
at tt and 5.6 uA as mean plus three sigma at ff_cold over 40 samples. With
the passives and the supply crossed against the devices (bench
bias_crossed), slow devices on low resistors at 1.98 V gave 6.92 uA, and
7.30 uA as mean plus three sigma over 40 samples at ss_cold, above the
7 uA that keeps the differential test swing below the optical case's fast
14 uA pp. The reference peaks there because it divides a VGS by a
resistor. The source now steers 2/3 of the reference, 4.32 uA at tt
(``signoff sim signoff/winlux.toml pair_bias --corner tt``), and
the crossed case gives 6.13 uA, 6.42 uA as mean plus three sigma (rows
pair_test_current_crossed and pair_test_current_crossed_mismatch in the
whole run ``signoff run signoff/winlux.toml`` on commit c8c464b,
schematic). The 3/4 figures are from ``signoff sim signoff/winlux.toml
bias_crossed --corner ss_cold --samples 40`` before the change.

30 Channel select inside the receive bound
------------------------------------------
The first version of the channel select put a mux between the receiver
pins and the first sampling flops. The routed flow then missed setup by
0.231 ns at the slow corner on rx_pair, whose path through the input
buffer, the mux and the flop's enable logic took 0.87 ns against the 1 ns
bound less 0.37 ns of setup (``signoff sim signoff/winlux.toml logic_flow
--out build/flow``). Giving each input its own first flops with the
enable test_mode and not pair_under_test still missed by 0.28 ns, because
the synthesised enable became a three-input AND in the data path. Each
input's first flops now sample while its own source-enable flop is set, so
a single 2:1 mux with its select from a flop lies between pin and flop,
and the channel register selects between the first flops at the second.
The worst setup slack is 0.142 ns at the slow corner, and the pipeline
depth and cycle counts are unchanged.

31 Rate lines decoded as a thermometer
--------------------------------------
The rate decoder gives three lines, fast1 high at 200, 100 and 50 Mb/s,
fast2 at 200 and 100, fast3 at 200 alone. The first string of each
reference put R0 under fast1, 2 R0 under fast2 and 4 R0 under fast3, as
for a binary code, which gives 5 R0 at 100 Mb/s. The strings now put 4 R0
under line 1, 2 R0 under line 2 and R0 under line 3, so the total is R0,
2 R0, 4 R0 and 8 R0. The loop's tail keeps its own order (one unit always,
one with fast1, two with fast2, four with fast3), which gives 1, 2, 4 and 8
units, because its groups add in parallel.

32 Switches of the rate strings
-------------------------------
The degenerated stage's gate string sits at 0.94 V at ss_cold. An lvt
NMOS on a fast line stays in weak inversion there, because of its body
effect, and measured 3.0 Mohm (1/0.15 um) and 133 kohm (2/0.5 um), and a
standard PMOS 0.50 Mohm, against the 1 Mohm it must bypass. The switches
of that string are lvt PMOS of 1/0.35 um on the slow lines, 21 kohm at
ss_cold, so winlux_degen takes slow1 to slow3. The low-pass and pair
coupling strings sit at 1.41 V at ss_cold and use standard PMOS of
1/0.15 um, 6.4 to 6.9 kohm there. The drawn strings add their own
poly-to-substrate capacitance, about 0.25 pF, to the low-pass capacitor,
so its time constant at 200 Mb/s rose from 2.02 to 2.30 us at tt, which
only lessens droop. The leakage of the open switches at 85 C moves each
string's DC drop by at most 27 uV. The figures are from a one-off AC
and operating-point deck of the bias, degenerated stage, low-pass, s2d
and pair coupling schematics (not committed). The drawn strings first
failed DRC on npc spacing between abutting sections, on latch-up distance
(a tap now sits beside every switch) and on licon to p+ spacing of the
side-contacted PMOS, whose gate bar is raised by 0.03 um.

33 Loop crossover spread
------------------------
The loop's OTA runs from a weak-inversion constant-gm core inside the
block, whose current is n kT/q ln 4 over a 52 kohm res_high_po (75 kohm in
the pair), so the OTA's gm is set by that resistor, and its tail is eight
units that the rate lines take in groups of 1, 1, 2 and 4. The crossover
still spreads 1.76 times over the corners and both ambients in the first
channel and 1.92 times in the pair, against the planned 1.5. It goes as
gm Gs Rin / C. The gm and the degenerated sink's Gs both follow 1/R, the
TIA's input resistance follows R, and the integrating MIM is high where
the poly is high, which leaves an RC term, the TIA's rise from cold to hot
and the sink's own dependence on its current (standing current against
50 uA of ambient). A gm that does not depend on R at all, for example a
divider of the core current by the bias current, was not tried. Three
earlier attempts fixed what the spread exposed. A 2:1 pair gave a skew
that moved 2.6 mV between rate 00 and 11 at ss_cold, because the pair
left weak inversion as the tail grew, so the pair is now symmetric (4 + 4
fingers of 10/4 um) and the skew is taken from a 5k/95k tap of the
replica, at most 1.1 mV apart between settings. A skew made by a 200 kohm
resistor and a tail unit raised pair_noise to 148 nA, since its noise is
passed within the loop bandwidth, and a 20 kohm sense resistor put its
current noise on pd. The core's start-up latched with its kick on in the
10 ms ramp at ss_cold, so the kick is now switched by a PMOS copy of the
core current against a weak mirror of ib. With the drawn TIA core the
standing current rose to 22 uA and left the OTA output 34 mV of headroom
at ss_cold and 50 uA, so the sink is an lvt device (156 mV).

34 TIA load bias and the schematic core
---------------------------------------
At ss_cold the TIA's PMOS load diode needed 1.42 V of source-gate voltage
at 20 uA/um, which left its NMOS mirror 54 mV over saturation (6 mV in the
pair), and the load ran at 35 uA. The diode is now one finger of its load
at a quarter of that density, with the ratio set by finger count, and the
mirror keeps 196 mV (97 mV in the pair). The schematic core was one 12 um
device while the layout draws 2 um fingers, and the kit's models are
binned by finger width, so the loop's replica, written in 2 um fingers,
matched the drawn core and not the schematic one. The sink bench gave
2.71 uA of standing current on the schematic against 8.56 uA extracted at
ss_cold. With each drawn device written as its fingers the two netlists
agreed within 0.7 uA, before the loop's own changes of note 33 (``signoff
sim signoff/winlux.toml sink`` with and without ``--schematic``, ss_cold,
tt and ff_hot).

35 Limiter at 1.62 V
--------------------
The hysteresis diode, the lvt pair and the tail of the limiter's
differential-to-single stage needed 1.68 V, so at 1.62 V the tail ran
linear at 53 uA at the balanced point. The hysteresis loads now run at a
third of their old density in three fingers of the old devices, which
keeps their ratio and the hysteresis, the pair is two lvt fingers and the
tail 8 units, which keeps 59 mV over saturation at ss_cold. The headroom
bench then found the second stage's tail 46.8 mV over saturation at
ss_hot, which a second finger in each side of that pair raised to 95.6 mV.
The limiter's delay grew by 150 to 250 ps at ss_cold.

36 Bias start-up kick
---------------------
The constant-gm core's kick joined p1 to n1, so it worked against the n1
diode and passed under 1 uA at ss_cold, and the core took 1.8 us after the
1 us ramp to start. The kick now pulls p1 to vss, and the core starts
during the ramp at every corner, with at most 6 pA through the kick once
it runs.

37 Simulation time of the larger netlist
----------------------------------------
Writing every drawn device as its fingers, the rate decoders, the loops'
own bias cores and the 317 resistor segments of the extracted core's rate
strings doubled the time of each simulated step (76 against 37 s for one
855 ns chain record at 1 ns steps, on the same loaded machine), and the
first whole sign-off run of the new benches was on course for well over
an hour. The 200 Mb/s records (chain, pair_chain, cid_full, pair_cid_full,
power, pair_power) now take 100 ps steps in place of 20 ps, which gave the
same errors and an eye within 0.01 mV on the chain at tt, and the
records whose bits are decided at their centres over many microseconds
(chain_low, cid_low, pair_cid_low, ambient_ramp, pair_ambient_ramp) take
500 ps or 1 ns steps. The ngspice timestep control still refines every
edge, and the 1 ns step gave the same chain errors and an eye within
0.1 mV of the 20 ps one.

38 Model without the degenerated stage's coupling high-pass
-----------------------------------------------------------
The model's chain had no coupling high-pass for the degenerated stage (Cc
2 pF into its 1 Mohm bias, 67 kHz at tt), because that block was fitted
from 3 MHz up. Below 100 kHz each block density was divided by the small
gain measured there and multiplied by the larger gain of the fit, so the
noise of the s2d output rebuilt from the blocks over 1 kHz to 375 MHz was
82 to 91 nA at tt against 64 to 74 nA read from the same block run, and
the sensitivity came out too high. Every block is now fitted over the
whole band of its run, 1 kHz to 3 GHz, as a high-band fit times a
low-band factor, each refitted on the response divided by the other. The
DC loop takes two zeros and two poles, since its response has a floor
from the OTA's finite gain and about 9% of peaking near 1 MHz. The chain
now follows the block run within 0.5% up to 200 MHz, the rebuilt noise
is within 0.5% of the measured one, and the model's sensitivity at
code 0 on 50 uA fell from 2.46 to 2.15 uA pp at tt (model bench at tt on
commit 484a041 and on the mended model with the limiter deck of note 41
still unmended, extracted core).

39 Offset polarity and shot noise in the model's link
-----------------------------------------------------
The link multiplied an offset at the decision node by the chain's
polarity and by the bit's sign, which already holds it, so on an
inverting chain a positive offset acted as a negative one. The offset is
now carried by the sign alone. The link also computed its shot noise
itself beside a tested shot_noise function that nothing called, so it
now calls that function. The built chain keeps the light's sign and the
worse of both offset signs is taken, so no figure of the five corners
moved.

40 Model tests that passed a wrong model
----------------------------------------
Nine of eleven one-line changes to the model (a shot factor of 1, no
ambient in the shot noise, the second stage's offset multiplied by the
first stage's gain, the standing offset dropped, the best code by the
largest sensitivity, among others) passed its tests. The model is now
tested on a synthetic receiver whose gains, densities, high-passes,
polarity, offsets and ambient are known, and its figures, references and
readers are tested with unequal values in both orders. Each of 37
one-line changes, applied to a scratch copy, fails the tests.

41 Limiter thresholds read at half the input
--------------------------------------------
The limiter deck of the model drove one input up and the other down by
the swept voltage, so the differential input was twice the sweep and the
hysteresis and thresholds were read at half their size. This showed when
the model's offset sigma of the limiter was compared with mismatch samples
of its thresholds (4.34 mV against 2.40 mV over 30 samples at tt). Each
input now moves by half the sweep. The hysteresis at the limiter's input
is 3.95 mV at tt (1.95 mV before), the sampled sigma 4.78 mV, and the
model's sensitivity at code 0 on 50 uA 2.41 uA pp at tt (benches model
and model_check at tt on commit f043791, extracted core).

42 Offsets of the input pairs alone
-----------------------------------
The model's random offset counted only the threshold mismatch of the s2d
pair and the limiter's first two pairs. The loads are as large a source:
the s2d's 2 kohm loads give 2.50 mV at its input, because its degenerated
pair refers their mismatch through a gain of about 1.2, and the
limiter's first-stage loads 2.82 mV, against 2.37 and 2.99 mV from the
pairs (tt). The model now adds, from the kit's coefficients and the
devices as drawn, the loads of the s2d and of the limiter's first two
stages (their share of the drop over the stage gain), the s2d's split
tails (their current mismatch through the degeneration) and the third
limiter pair. The offset sigma at the limiter's input rose from 4.19 to
5.79 mV at tt, and row model_sensitivity_offsets from 6.00 to 7.47 uA pp.

43 Power-down
-------------
The first power-down circuit drew 198 uA at tt with enable low. The
limiter pulled se low against its own mirror, which the pulled-down node
turned on through the lvt pair and the tail node (se at 0.90 V, 169 uA
from vdda and 30 uA through the vddd inverters). The pull-down was
replaced by a nand with on in the vddd stage, so rx_data is low while se
floats. The test reference then held 4.6 uA: with the core off its loop
has a second state (tgate 1.21 V, vtest 0.17 V), so tgate, tdrv and its
sense diode are now forced off. That left 7.9 uA at ff_hot, nearly all
of it the TIA header, 200 um of pfet_01v8 at l 0.15. That device leaks
44 nA/um at ff_hot with 1.98 V across it, against 0.24 pA/um at l 0.25
and 5.6 pA/um for pfet_01v8_hvt at l 0.15, whose on-resistance at ss_cold
is 5.0 kohm um (4.1 for pfet_01v8 at l 0.15). The headers are now hvt, every
PMOS that is off with the supply across it in power-down has l 0.25, and
the bias outputs are held at their rails, because leakage from the bias
mirrors reached the limiter's 15x tails (53 nA each). The first channel
then draws 0.13 uA at ff_hot and the pair 0.10 uA (benches powerdown and
pair_powerdown at ff_hot, schematic).

44 Ramp and start-up records longer than their purpose
------------------------------------------------------
The whole sign-off run took 101 minutes on 8 cores, and the two ramp
benches alone took 15,000 s of its CPU time. Their ramp record ran 33 us,
20 to 50 uA and back at 2 uA/us, although the DC loop's time constant at
200 Mb/s is at most 1.03 us (154 kHz, pair). The ramp now runs from 38 to
50 uA and back, 6 us each way, with the same 1 us holds, in a record of
15 us. The step record is unchanged. The s2d output along the old record
at tt was smallest where the rising ramp turns at 50 uA, and the new record
keeps that turn after six loop time constants of ramp.

The table below gives the bit errors and the smallest s2d opening at the
bit centres over the ramp record (the deck as signoff writes it, with
s2dp and s2dn saved as well, commit 857ae24, extracted core). The old
record gave no error at any corner in the clean-clone run of the README.

=============  ========  =========  ==============  ==============
Bench          Corner    Record     Errors          Smallest eye
=============  ========  =========  ==============  ==============
ambient_ramp   tt        33 us      0               64.8 mV
ambient_ramp   tt        15 us      0               63.5 mV
ambient_ramp   ss_cold   15 us      0               64.5 mV
ambient_ramp   ff_cold   15 us      0               58.5 mV
pair           tt        15 us      0               57.9 mV
pair           ss_cold   15 us      0               57.3 mV
pair           ff_cold   15 us      0               53.7 mV
=============  ========  =========  ==============  ==============

``signoff sim signoff/winlux.toml ambient_ramp --corner tt`` on commit
857ae24 (extracted core) gave the same step record as before, 197 errors
and a recovery of 0.194 us after the rising step and 0.154 us after the
falling one.

The circuit follows a 10 ms supply ramp quasi-statically, yet its records
took steps of 1 us, which made them three quarters of the start-up
benches' time. They now allow steps of up to 10 us. The settling times of
the 10 ms records moved by at most 4 ns (12.266 against 12.262 us at
ff_hot for startup, 12.248 against 12.244 us for pair_startup), and every
record ended in the same state to five digits (startup at tt, ss_cold and
ff_hot, pair_startup at ss_cold, ss_hot and ff_hot, records of the 10 ms
ramp alone, commit 3dd7857, extracted core). The 1 us records keep their
10 ns steps, because 25 ns moved the settling of the rate-11 record by
0.04 us.

The p1db records stepped a 10 MHz sine at 0.1 ns. They now allow 1 ns, a
hundred steps per period, and the compression point moved from 51.415 to
51.414 uA at tt and from 41.581 to 41.586 uA at ss_hot, and every gain
at tt stayed within 0.01% (commit 03e5420, extracted core). The 200 Mb/s records keep their
100 ps steps, because 200 ps moved the chain's sampling window from 0.95 to
0.92 UI at tt.

The table below gives the time of one run at tt, with one thread, on the
shared 8-core machine while other runs kept 3 to 8 of its cores busy, so
each time holds to about 20%. The old 33 us ramp records are counted at
the new 15 us record's time per us, as is the pair's step record.

==================  ===========  ==========
Bench               Before       After
==================  ===========  ==========
ambient_ramp        1360 s       699 s
pair_ambient_ramp   1460 s       875 s
startup             228 s        84 s
pair_startup        149 s        54 s
p1db                251 s        49 s
==================  ===========  ==========

45 Test logic's settling wait
-----------------------------
The test logic waited 3072 cycles (15.4 us) before the first sample of
each code, five times the low-pass reference's 2.77 us at ss_hot, and
that wait made the test-mode transients the longest runs of the sign-off
(37.6 minutes for testmode at tt on a loaded machine, and over 45 for the
run with the 25 Mb/s count). A code change moves no operating point, so
what must settle is the chain after the test source starts, whose mean
steps pd by 10 uA. A scratch deck with the test source driven from a bench
PRBS7 at code 4 (ss_hot and tt, extracted core, 1 ns steps) gave no bit
error from 0.6 us after the start. At ss_hot the centre of the s2d eye
was 9.7 mV below its value at the record's end (9 us) at 2 us, as the DC
loop took the step and the reference followed, and came back with the
reference's time constant, to within 0.5 mV of it by 7.6 us. The wait is now 1536 cycles
(7.7 us), which halves the test time and each test-mode transient.

46 Limiter noise bandwidth
--------------------------
With the model corrected, the stretch sensitivity missed at ff_hot alone,
2.51 against 2.5 uA pp (benches model and model_check on commit f043791,
extracted core). About half of the circuit noise at the limiter's second
stage lay above 500 MHz, because the front end's input-referred noise
rises with frequency and the limiter's first two stages passed it to about
1.3 GHz. Each first-stage load now carries 90 fF of MIM to vdda, a pole
near 300 MHz on its 4 kohm. The model then gives 1.62 to 1.88 uA pp over
the corners, and the chain keeps 0 errors with a sampling window of at
least 0.92 UI. Its latency is 1.45 to 2.15 ns, against 1.15 to 1.57 ns
before these poles and the limiter's power-down nand (clean-clone run on
commit 6057465).

47 Slow count's window end in the flow
--------------------------------------
The first routed version with the 25 Mb/s count missed setup by 0.13 ns
at the slow corner, on the path from the timer's compare to the error
counters' enable. The end of the counting window is now a flop set on the
step that counts the last bit, and the counts are cleared during the lock
search. The flow then met setup by 0.143 ns and hold by 0.134 ns (bench
logic_flow in the clean-clone run on commit 6057465), with the same
counts in every Icarus bench.

48 A figure too small for the sign-off to judge
-----------------------------------------------
The clean-clone run on commit 6057465 printed pd_floor's figure (0.0243 mV
at ss_cold) but did not judge the row, because the sign-off takes so small
a figure for one printed in the wrong unit. The power-down benches now name
below_mv and current_ua as printed, and both benches judged every row met
at all five corners on the next commit (signoff sim, extracted core).

49 DC-loop sink out of drain headroom at 1.98 V
-----------------------------------------------
At slow devices, high passives, 1.98 V and 85 C the receiver compressed by
1 dB at 33.5 uA pp, against the specification's 40 uA pp. Fast and fs
devices with high passives at 1.98 V and -40 C gave 30.9 and 39.5 uA pp
(row p1db_crossed of signoff/winlux_crossed.toml, schematic, ``signoff
run`` on the circuits of commit cf1570e with the bench of commit ac86f37).
The sink carried about 90 uA there, 50 uA of ambient, the sine's 20 uA
mean and about 20 uA of standing current, through its 8 kohm RS, which is
9.3 kohm with high poly at 85 C. Its source sat at 0.83 V, 63 mV under pd
(a scratch operating point of winlux_analog with 70 uA on pd, outside the
benches), so at each low peak of the sine the sink left saturation,
followed pd and took part of the signal current away from the TIA. The
five sign-off corners never put high poly with 1.98 V, and the p1db sweep
took its reference gain at 10 uA pp, already 0.06 dB compressed at that
corner. With the reference at 2 uA pp the locked row itself gave 38.5 uA
pp at ss_hot (``signoff sim signoff/winlux.toml p1db`` at the five
corners, extracted core).

RS is now 4 kohm, which drops under 0.5 V at 100 uA with high poly. The
smaller RS raises the sink's transconductance, and the integrating
capacitor grew from 5.6 to 10 pF to keep the loop's crossover. A trial
that halved the OTA's gm through a 104 kohm xrb in place of the larger
capacitor also kept the crossover, but the change of rate setting at the
end of start-up then pushed pd 3.8 mV off in place of 2.4 mV (charge from
the OTA's mirror into the integrator, read through the larger
transconductance), and start-up with rate_sel 11 took 17.0 us at ss_cold
against 15.0 us (benches stability and startup at the five corners,
extracted core, not committed). The sink's noise current, about 4kT/RS,
rose with the change. The table below compares the two loops on the
extracted core (``signoff sim signoff/winlux.toml`` of each bench at the
five corners, outside CI, on commit cf1570e with the 2 uA pp reference
and on commit ac86f37).

=====================================  =================  =================
Figure, worst of the five corners      RS 8 kohm, 5.6 pF  RS 4 kohm, 10 pF
=====================================  =================  =================
p1db                                   38.5 uA pp         52.0 uA pp
sink over saturation, 50 uA ambient    92 mV              402 mV
noise, code 7, 50 uA                   81.9 nA            86.5 nA
ambient_shift                          2.95 mV            1.72 mV
loop crossover, rate_sel 00            174 to 303 kHz     160 to 308 kHz
startup                                14.98 us           15.12 us
=====================================  =================  =================

The crossed rows on the schematic now give 79.3 uA pp at ss_hot_high,
52.6 at ff_cold_rchigh and 58.6 at fs_cold_rchigh. At the corners where
compression is nearest the limit it grows with about the square of the
amplitude. The crossover spreads a little more (1.93 at rate_sel 00),
because a sink on a smaller RS changes its transconductance more between
the standing current and 50 uA of ambient.

After a full-scale ambient step of 0 to 50 uA in 1 us the last bit error
at ss_hot now comes 1.89 us after the edge, against at most 0.41 us over
the corners in the run on commit 6057465 (figure recovery_us of bench
ambient_ramp, without a limit, in the clean-clone run of ``.ci/run`` on
commit af600ce). A rerun of that step record at ss_hot with both loops (a
copy of the bench's deck, outside the benches) gave the same pd within
2 mV at every point. The errors come from the s2d's baseline, which swings
by about 90 mV as its low-pass reference follows the loop's transient.
1.8 us after the edge the highest one level within 50 ns lay 9.4 mV above
zero with the old loop and 6.4 mV with the new, close to the limiter's
threshold in both.

With rate_sel 11 and a 100 us supply ramp, which the startup row does not
cover, pd settles 31.0 us after vdda reaches 99% at ss_cold on 50 uA (a
copy of the startup deck with that ramp, outside the benches, commit
ac86f37). The rate timer ends before the supply is up, and the integrator
then slews to its final level on the 25 Mb/s tail, more slowly on the
larger capacitor. With rate_sel 00 the same ramp is settled when the
supply is up.

The pair's loop (winlux_pairloop, RS 7 kohm) has the same structure and
was not changed. The pair has no compression row, and its compression was
not measured.
