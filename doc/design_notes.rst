.. ---------------------------------------------------------------------------
.. design_notes.rst    Design failures met while building Winlux
.. ---------------------------------------------------------------------------

Winlux design notes
===================

Each note gives what failed, its cause and its fix. Figures are from
schematic simulations in ngspice at the corner named. Notes 1 to 10 were
found in block runs while designing, before the committed benches existed;
notes 11 to 13 came from the committed benches and tests.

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
