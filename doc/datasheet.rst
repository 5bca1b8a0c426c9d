.. ---------------------------------------------------------------------------
.. datasheet.rst    Winlux optical receiver datasheet
.. ---------------------------------------------------------------------------

Winlux optical receiver
=======================

1 Description
-------------

Winlux is a SKY130 hard IP block that turns the current of an on-chip
photodiode into CMOS bits at 25 to 200 Mb/s, while up to 50 uA of ambient
light flows into the same node. A shunt-feedback TIA is held at its
operating point by a DC-compensation loop that sinks the ambient current.
It drives a common-source stage whose source degeneration is bypassed by a
switched MIM array, so a 3-bit code sets the receiver's bandwidth. A
single-to-differential amplifier compares that stage's output with its own
RC low-pass average, and a limiter with hysteresis makes rx_data. In test
mode a switched current source and the SystemVerilog block winlux_test
check the whole chain without light. A second channel, winlux_pair,
receives from a differential pair of photodiodes (section 11).

::

                vpd (photodiode cathode, tied to vdda)
                  |
             photodiode (300 fF, dark current)
                  | pd
      +-----------+---------------------------------------------+
      |           |                                             |
    testsrc      tia --Cc--> degen --------> s2d --------> limiter --> rx_data
    (steered)    (RF 12k,    (RS || Ceq,     (+ lpf          (hysteresis)
      ^           on vfe)     code_sel[2:0])   reference)         |
      |         dcloop (OTA integrator, NMOS sink on pd)          |
      |                                                           v
      +---- tx_bit, code_sel[2:0] ---- winlux_test (SystemVerilog, tclk 200 MHz)

The analog top level is winlux_analog (circuits/winlux_analog.spice). Its
core, winlux_core (TIA, degenerated stage with its array, low-pass
reference and s2d), is drawn, 181.7 x 147.5 um. The test logic is
rtl/winlux_test.sv and is placed with the chip's digital logic. It tests
either channel.

2 Pins
------

The pins of the top-level cells are listed in the table below. winlux_pair
has the pins of winlux_analog, with pdp and pdn in place of pd.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - vdda
     - supply
     - Analog supply, 1.62 to 1.98 V.
   * - vddd
     - supply
     - Supply of the limiter's output stage and the test source's switches,
       equal to the digital supply.
   * - vss
     - supply
     - Ground.
   * - pd
     - analog
     - Photodiode anode. The cathode (vpd) must be tied to vdda.
   * - pdp, pdn
     - analog
     - Anodes of the pair's lit and masked photodiodes (winlux_pair). Both
       cathodes must be tied to vdda.
   * - code_sel0 to code_sel2
     - input
     - Bandwidth code, 0 (100 fF) to 7 (450 fF), from winlux_test.
   * - rate_sel0, rate_sel1
     - input
     - Rate setting (section 4.1), 00 for 200 Mb/s to 11 for 25 Mb/s, CMOS
       on vdda. Static in normal operation.
   * - test_en, tx_bit
     - input
     - Test-source enable and data bit, from winlux_test (test_en from
       source_en[0] on winlux_analog, source_en[1] on winlux_pair).
   * - rx_data
     - output
     - Received bit, CMOS on vddd.
   * - tclk
     - input
     - Tester clock, up to 200 MHz.
   * - rst_n
     - input
     - Asynchronous reset, active low.
   * - test_en, start, sweep
     - input
     - Test mode, run start and eight-code sweep.
   * - code[2:0]
     - input
     - Code pins. In normal mode code_sel follows them.
   * - rate[1:0], enable
     - input
     - Rate and power-down pins. In normal mode rate_sel and enable_sel
       follow them. rate[1:0] at 11 when a run starts asks for the 25 Mb/s
       count.
   * - channel
     - input
     - Channel under test, 0 for winlux_analog and 1 for winlux_pair.
   * - rx_data, rx_pair
     - input
     - rx_data of winlux_analog and of winlux_pair.
   * - source_en[1:0]
     - output
     - Test-source enables, bit 0 for winlux_analog and bit 1 for
       winlux_pair. Only the selected channel's bit follows test_en.
   * - tx_bit, code_sel[2:0]
     - output
     - PRBS7 bit and code to both channels.
   * - rate_sel[1:0], enable_sel
     - output
     - Rate setting and power-down pin of both channels. In test mode
       rate_sel is 00 except during the 25 Mb/s count, and enable_sel is
       high.
   * - sdo, done
     - output
     - Result frame and its strobe.

3 Operating conditions
----------------------

The receiver is specified over the conditions in the table below. The
five sign-off corners combine them as tt (1.80 V, 27 C), ss_cold and
ss_hot (slow devices and passives, 1.62 V, -40 and 85 C) and ff_cold and
ff_hot (fast devices and passives, 1.98 V, -40 and 85 C).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Max
     - Unit
   * - Supply vdda and vddd
     - 1.62
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 85
     - C
   * - Ambient photocurrent
     - 0
     - 50
     - uA
   * - Data rate
     - 25
     - 200
     - Mb/s
   * - Photodiode capacitance (bench model)
     - 300
     - 300
     - fF

4 Characteristics
-----------------

Every row of the specification and of the project is listed in the table
below with its limit, its worst value over the five corners (both
ambients where the row asks, mismatch samples where it has them), where
that value occurs and the netlist that made it. "Extracted core" means
the drawn core's extracted netlist (capacitance only) with the other
blocks as schematics. Model rows come from the behavioural model of
section 7, whose parameters come from block runs on the same netlists.
The run is named in the table's title, and it predates the rate settings
and the repairs (the tables were not regenerated). The rows that the rate
settings added, and the figures of sections 4.1 and 5, come from the
sign-off run of .ci/run on a clean clone of commit 4055d39, read from its
bench logs.
The prose of sections 6 to 11 was not rewritten after the rate settings,
so a figure there that names no run comes from the earlier run on commit
c8c464b.

.. include:: datasheet_rows.rst

The sensitivity row is a stretch goal and gates nothing. The model puts it
at 2.03 to 2.76 uA pp over the corners on 50 uA of ambient (1.85 to
2.44 uA pp with no ambient light, run on 4055d39), above its 2.5 uA pp limit, because the
limiter's noise over its own bandwidth adds to that of the front end
(section 7).

4.1 Rate settings
~~~~~~~~~~~~~~~~~

rate_sel[1:0] matches the three slowest corners of the chain to the data
rate. Each step down doubles the resistance of the low-pass reference, of
the degenerated stage's gate bias and, in the pair, of the s2d coupling,
and halves the DC loop's OTA tail. No capacitor is switched. For about
8.5 us after the bias starts (tt) every setting runs on the 200 Mb/s
constants, and a timer in winlux_rate then changes over, so start-up
takes the same time at every rate. The table below gives each setting's
reference time constants (schematic, design note 32), the loop crossover
over the five corners and both ambients (``signoff sim signoff/winlux.toml
stability pair_stability --at rate0=0,1 --at rate1=0,1`` on commit
da002e1, extracted core) and the ambient ramp that the loop follows
within 2 uA of input error, first channel and pair.

.. list-table::
   :header-rows: 1
   :widths: 10 12 18 20 20 20

   * - rate_sel
     - Rate
     - Reference time constants
     - Loop crossover, first channel
     - Loop crossover, pair
     - Ramp followed within 2 uA
   * - 00
     - 200 Mb/s
     - 1.6 to 3.0 us
     - 174 to 307 kHz
     - 154 to 296 kHz
     - 2.2 / 1.9 uA/us
   * - 01
     - 100 Mb/s
     - 3.1 to 5.4 us
     - 91 to 162 kHz
     - 80 to 155 kHz
     - 1.1 / 1.0 uA/us
   * - 10
     - 50 Mb/s
     - 6.1 to 10.6 us
     - 47 to 84 kHz
     - 41 to 80 kHz
     - 0.59 / 0.52 uA/us
   * - 11
     - 25 Mb/s
     - 11.8 to 21.6 us
     - 24 to 43 kHz
     - 21 to 41 kHz
     - 0.31 / 0.27 uA/us

Runs of 15 equal bits, inserted into one PRBS7 period, are received
without error at every rate and every corner, 20 uA pp on 50 uA at code 4,
with the rate setting matched to the rate. The table below gives the
smallest s2d eye over the five corners (rows cid_*, and ``make rates`` for
100 and 50 Mb/s, first channel only, on commit da002e1).

.. list-table::
   :header-rows: 1
   :widths: 16 16 34 34

   * - Rate
     - rate_sel
     - First channel, smallest eye
     - Pair, smallest eye
   * - 200 Mb/s
     - 00
     - 124 mV (ff_cold)
     - 118 mV (ff_cold)
   * - 100 Mb/s
     - 01
     - 123 mV (ff_cold)
     - not run
   * - 50 Mb/s
     - 10
     - 121 mV (ff_cold)
     - not run
   * - 25 Mb/s
     - 11
     - 120 mV (ff_cold)
     - 113 mV (ff_cold)

At 200 Mb/s the ambient can ramp at 2 uA/us between 20 and 50 uA without a
bit error on either channel at every corner (rows ambient_ramp and
pair_ambient_ramp). A full-scale step of 0 to 50 uA in 1 us still costs
bits. The last error comes at most 0.41 us after the end of the edge on
the first channel and 3.23 us on the pair (figure recovery_us of the same
benches, without a limit).

5 Supplies, test current and photodiode
---------------------------------------

The figures of this section come from the run named in section 4, with
the core extracted and the bias and test blocks as schematics. The
receiver draws 3.00 mW from vdda and vddd at tt while receiving at
200 Mb/s (row power). The photodiode's cathode must be tied to vdda, or to
a quieter supply at least as high. The reverse bias is then vdda less pd,
0.75 V at ss_cold, 0.93 V at tt and 1.10 V at ff_hot with no ambient light
(bench ambient, extracted core). A real junction has more capacitance at
0.75 V than the bench's fixed 300 fF.

Ripple on the cathode reaches pd through the diode's own capacitance, as C
times omega (0.019 uA per mV at 10 MHz and 0.57 uA per mV at 300 MHz for
300 fF), and must be kept off by the integrator. With the cathode held
still, ripple on vdda gives at most 0.055 uA of equivalent input current
per mV and ripple on vddd under 0.001 uA per mV, from 1 to 300 MHz (row
psrr). The TIA runs from vfe, which winlux_fesupply filters from vdda
with 50 ohm and 20 pF.

The test current runs from 12.23 uA (ss_hot) to 14.07 uA (ff_cold) over
the corners (row test_current), and its mean plus three sigma over 40
samples stays under the 20 uA pp of the receiving case (row
test_current_mismatch). The reference divides a VGS by a resistor and has
no trim, so it moves with the passives. With the passives and the supply
crossed against each corner's devices, it reaches 18.31 uA on slow devices
with low resistors, and its mean plus three sigma over 40 samples there
stays under 20 uA (rows test_current_crossed and
test_current_crossed_mismatch).

6 Choosing a code
-----------------

Each code adds 50 fF across the degeneration resistor, from 100 fF at
code 0 to 450 fF at code 7, and raises the bandwidth from about 230 MHz to
about 550 MHz at tt (figure 1). The transimpedance at 10 MHz stays within
2 dB over the codes (figure 2).

The table below gives the model's sensitivity at a bit error rate of
1e-12, in uA pp, with no ambient light and with 50 uA of it (the two
figures of each cell), at tt, with offsets at zero. Every code gives
bandwidth to spare at every rate, so the lowest code, with the least
noise, is the most sensitive at every rate. At the lower rates the two
low-frequency corners of the chain (the DC loop and the low-pass reference,
together about 0.2 MHz) let the level wander over PRBS7's runs of seven
bits, which costs more than the lower noise bandwidth would gain, since
the code does not narrow the chain below about 230 MHz. Code 0 is
therefore the code to use at every rate, and code 4 (300 fF) is the code
of the specification's receiving case, whose bit errors are counted on
the transistors at every corner.

.. include:: datasheet_codes.rst

Figure 5 plots the model's bit error rate at 3 uA pp on 50 uA against rate
and code.

7 Behavioural model
-------------------

winlux/model.py builds the chain from photocurrent to the limiter's
decision node as a product of block responses, each fitted to that block's
own response in the whole receiver at the corner (bench model): the TIA's
pole pair, the DC loop as a high-pass corner, the degenerated stage's zero
and two poles, the low-pass reference as a high-pass corner, and two poles
each for the s2d and the limiter's first two stages. The noise density of
each block is taken from .noise at three outputs, the offsets of the s2d
and limiter pairs from the kit's mismatch coefficients and the drawn pair
areas, the standing offset from the operating point, and the limiter's
hysteresis from a DC sweep of the limiter on its own bias cell. Shot noise
of the ambient and the signal is added. The bit error rate follows from
the periodic response to PRBS7, bit by bit, at the best decision instant,
with the noise integrated over the chain's own bandwidth.

The model is compared with the transistors on the code-7 bandwidth, which
the same bench measures on the whole receiver (row model_agreement, at
most 10%). The table below gives its figures at each corner. The
sensitivity with offsets is that of code 4 on 50 uA with the standing
offset and three sigma of random offset, against the worse sign (row
model_sensitivity_offsets, at most 10 uA pp, half the receiving case's
20 uA pp).

.. include:: datasheet_model.rst

8 Test mode
-----------

The tester runs the chain without light. It sets test_en high and clocks
tclk at 200 MHz. winlux_test then sends PRBS7 (x^7 + x^6 + 1) on tx_bit,
and the selected channel's test source steers its current into pd (into
pdp and pdn in turn on the pair) for each one. The procedure is as
follows.

1. Hold rst_n low for at least one cycle, then release it.
2. Set channel low to test winlux_analog or high to test winlux_pair. Set
   test_en high. Set sweep high to measure all eight codes, or low to
   measure the code on code[2:0] alone. Set rate[1:0] to 11 to add the
   count at 25 Mb/s.
3. Raise start for at least one full cycle, and at least 5 us after test_en
   when the receiver's enable pin is low. sweep, code[2:0], rate[1:0] and
   channel are sampled on the second rising edge after start is seen, so
   they must be steady from one cycle before start rises until three
   cycles after.
4. Wait for done. A clean sweep raises it 25,822 cycles (129.1 us) after
   start is seen, and at most 27,654 cycles (138.3 us) when no code locks.
   A single code takes 3240 cycles. With rate[1:0] at 11 these become
   30,122 (150.6 us), 33,800 (169.0 us) and 4467 cycles
   (tests/logic/tb_timing.sv, Icarus).
5. Read the 75-bit frame on sdo, one bit per cycle from the rising edge on
   which done rose, on the falling edge inside each cycle.

For each code, code_sel takes the code and the logic waits 3072 cycles
(15.4 us) for the chain to settle, five times the slowest time constant of
the chain at its slowest corner. Every code is measured at 200 Mb/s
(rate_sel 00), and the receiver is held on (enable_sel high) throughout
test mode. The selected channel's rx_data is sampled on both clock edges,
and each stream has its own PRBS7 checker. Once both have locked, both
count the same 127 transmitted bits, and the code reports the smaller
count.

The 25 Mb/s count is taken on the best code after a sweep, which is first
settled for another 3072 cycles at 200 Mb/s, or on the code under test
after a single code. rate_sel is then 11, each PRBS7 bit lasts 8 cycles
(40 ns) and is sampled once, and the count covers one 127-bit window in the
same way. rate_sel returns to 00 before the frame is sent. The frame is
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Frame bits, in order sent
     - Contents
   * - 0 to 7
     - Errors at code 0, MSB first
   * - 8 to 15
     - Errors at code 1
   * - 16 to 23
     - Errors at code 2
   * - 24 to 31
     - Errors at code 3
   * - 32 to 39
     - Errors at code 4
   * - 40 to 47
     - Errors at code 5
   * - 48 to 55
     - Errors at code 6
   * - 56 to 63
     - Errors at code 7
   * - 64 to 66
     - Best code, MSB first
   * - 67 to 74
     - Errors at 25 Mb/s, MSB first

A count of 0 to 127 is the number of bit errors in the 127-bit window. A
count of 255 means that the code (or the 25 Mb/s count) was not measured,
or that neither checker locked within 381 bits. An output stuck low or high, an inverted output and
one whose errors come too often for 16 bits in a row to agree all read
255. The best code is the centre of the widest run of codes that share the
fewest errors, the higher run among equals, with a half-integer centre
rounded up. A part passes when code 4 reads 0, and, with rate[1:0] at 11,
the 25 Mb/s count reads 0.

The pins are timed as in the table below. Every pin except rst_n and
rx_data is sampled on the rising edge of tclk, and the tester should change
them near the falling edge. Edge 0 is the first rising edge that samples a
pin's new level.

.. list-table::
   :header-rows: 1
   :widths: 18 20 62

   * - Pin
     - Sampled
     - Rule
   * - rst_n
     - asynchronously
     - Assertion clears every flop at once. Release is re-timed by two
       rising edges.
   * - test_en
     - rising edge, two flops
     - code_sel takes its register, rate_sel 00 and enable_sel high from
       edge 1, and tx_bit sends the first PRBS7 bit from edge 2, when the
       selected bit of source_en rises. When test_en falls, code_sel,
       rate_sel and enable_sel return to their pins and source_en falls at
       once, even with tclk stopped.
   * - start
     - rising edge, two flops
     - A run begins on edge 2 after a rising edge of start. start must be
       high across at least one rising edge, two cycles when it is driven
       asynchronously. A start held high gives one run, and a new rising
       edge during a run restarts it.
   * - sweep, code[2:0], rate[1:0], channel
     - rising edge
     - Sampled on edge 2 of start. Steady from one cycle before start
       rises until three cycles after.
   * - rx_data, rx_pair
     - both edges
     - Asynchronous. Only the selected one is sampled, and each edge's
       sample passes two flops before its checker.
   * - sdo, done
     - driven on the rising edge
     - Read on the falling edge inside the cycle.

9 Curves
--------

The figures below are made by doc/plots/make_plots.py from the runs named
in each caption.

.. figure:: plots/bandwidth.png

   Figure 1. 3-dB bandwidth against code at the five corners, no ambient
   light (extracted core).

.. figure:: plots/transimpedance.png

   Figure 2. Differential transimpedance at 10 MHz against code (extracted
   core).

.. figure:: plots/eye_200.png

   Figure 3. s2d output eye at 200 Mb/s, code 4, 20 uA pp on 50 uA, tt
   (extracted core).

.. figure:: plots/eye_25.png

   Figure 4. s2d output eye at 25 Mb/s, code 4, 20 uA pp on 50 uA, tt
   (extracted core).

.. figure:: plots/ber.png

   Figure 5. Bit error rate against rate and code at 3 uA pp on 50 uA, tt
   (behavioural model).

.. figure:: plots/eye_pair.png

   Figure 6. s2d output eye of the photodiode pair at 200 Mb/s, code 4,
   20 uA pp on pdp, 50 uA on pdp and on pdn, tt (schematic).

10 Layout
---------

The core is drawn by layout/winlux_core.py with klayout.db, 181.7 x
147.5 um, of which the upper half holds the two rate strings (7 Mohm of
res_high_po each, with their PMOS bypasses). The nine 50 fF units of the array sit in a 3 x 3 common centroid
inside a ring of 16 dummies, the s2d pair and its split tails are drawn in
A B B A order, and every MIM has its bottom plate on the quieter or
lower-impedance side. DRC is clean in the kit's KLayout deck and in
Magic's full rules, and LVS matches (signoff/winlux_core.toml).

.. figure:: plots/layout.png

   Figure 7. Layout of winlux_core (layout/plot_layout.py).

11 Photodiode pair
------------------

winlux_pair (circuits/winlux_pair.spice) is a second receiver channel for
a pair of photodiodes of 300 fF each, pdp lit by the data and pdn a masked
twin beside it. At 850 nm much of the light is absorbed below the
junction, and its carriers diffuse back into both diodes alike over
nanoseconds. The channel amplifies the difference of the two currents, so
that slow tail and every disturbance common to both inputs cancel.

::

    pdp (data + ambient + tail) --+-- pairtia --Cc--> degen --Ca--+
      pairloop, pairsrc outp -----+                                s2d --> limiter --> rx_data
    pdn (ambient + tail) ---------+-- pairtia --Cc--> degen --Ca--+
      pairloop, pairsrc outn -----+               (pairac: one bias node, 1 Mohm to each gate)

Each input has its own TIA (winlux_pairtia) and DC loop (winlux_pairloop),
because the ambient on the two diodes differs. Both degenerated stages
take the same code bits, so both paths have the same response at every
code. Their outputs reach the first channel's s2d and limiter through
2 pF MIM capacitors, and both s2d gates are biased from one node through
1 Mohm each (winlux_pairac), so the DC difference of the two paths never
reaches the s2d. winlux_pairbias is the pair's own bias cell. The pins are
those of winlux_analog, with pdp and pdn in place of pd, and the
photodiodes' cathodes must be tied to vdda.

Only the fast 70% of the light reaches the s2d, and every noise source of
the front end appears twice there. The pair's TIA therefore has twice
the first channel's core width and RF of 18 kohm, and its DC loop's sink has 8 kohm of degeneration. The pair's
noise row refers the output noise to the whole photocurrent on pdp, with
the bench light reaching pdp as 70% fast current and 30% through a 5 ns
lag, and pdn as the lagged part alone.

In test mode the test source winlux_pairsrc steers 2/3 of the test
reference's current into pdp while tx_bit is high and into pdn while it
is low, so both inputs carry the same mean. The differential swing is
twice the steered current, which is held below 7 uA with three sigma of
mismatch, so the screen is harder than 20 uA pp of light, whose fast part
is 14 uA pp. The tester selects the pair with winlux_test's channel pin
(section 8). With test_en low both steering devices are off, so pdp and
pdn carry the same capacitance in normal mode (row pair_input_match).

The pair's rows are listed with the others in section 4. Every cell of
the pair is simulated from its schematic, and the behavioural model of
section 7 covers the first channel only. Figure 6 shows the pair's eye.
