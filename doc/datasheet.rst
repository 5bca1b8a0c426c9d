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

The three cells are placed by the integrator: winlux_analog (the first
channel), winlux_pair (the photodiode pair) and winlux_test (the test
logic). Each table gives the pin's direction, the load or drive with which
the benches use it, and its function. The analog cells' CMOS inputs are
driven through 1 kohm in the receiving benches and through 200 ohm from
the logic in the test-mode benches, and their edges need not be fast,
because every input but tx_bit is static in normal operation.

The pins of winlux_analog are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 11 26 45

   * - Pin
     - Direction
     - Load or drive in the benches
     - Function
   * - vdda
     - supply
     - 1.62 to 1.98 V
     - Analog supply.
   * - vddd
     - supply
     - equal to vdda
     - Supply of the limiter's output stage and the test source's switches.
   * - vss
     - supply
     -
     - Ground, the IP's only one.
   * - pd
     - analog
     - 300 fF to the cathode, 1 nA dark current, 0 to 50 uA of ambient
     - Photodiode anode. The cathode must be tied to vdda.
   * - enable
     - input
     - 1 kohm; 200 ohm from enable_sel in test mode
     - Power-down, low for off (section 5.1).
   * - code_sel0 to code_sel2
     - input
     - 1 kohm; 200 ohm from code_sel in test mode
     - Bandwidth code, 0 (100 fF) to 7 (450 fF).
   * - rate_sel0, rate_sel1
     - input
     - 1 kohm; 200 ohm from rate_sel in test mode
     - Rate setting (section 4.1), 00 for 200 Mb/s to 11 for 25 Mb/s.
   * - test_en
     - input
     - 1 kohm; 200 ohm from source_en[0] in test mode
     - Test-source enable.
   * - tx_bit
     - input
     - 1 kohm; 200 ohm from tx_bit, 100 ps edges, in test mode
     - Test-source data bit.
   * - rx_data
     - output
     - drives 20 fF (a logic input and its wire), 10 fF inside the cell
     - Received bit, CMOS on vddd, low in power-down.

winlux_pair has the pins of winlux_analog, with the two inputs in the
table below in place of pd. Its test_en takes source_en[1].

.. list-table::
   :header-rows: 1
   :widths: 18 11 26 45

   * - Pin
     - Direction
     - Load or drive in the benches
     - Function
   * - pdp
     - analog
     - 300 fF to the cathode, 1 nA dark current, the data and 0 to 50 uA of ambient
     - Anode of the lit photodiode. The cathode must be tied to vdda.
   * - pdn
     - analog
     - 300 fF to the cathode, 1 nA dark current, 0 to 50 uA of ambient
     - Anode of the masked photodiode, drawn beside pdp. The cathode must be
       tied to vdda.

The pins of winlux_test are listed in the table below. Its inputs are
driven through 50 ohm with 20 fF and 100 ps edges in the test-mode
benches, and the flow times them from a sky130_fd_sc_hd__buf_4 with
10 fF on every output.

.. list-table::
   :header-rows: 1
   :widths: 18 11 26 45

   * - Pin
     - Direction
     - Load or drive in the benches
     - Function
   * - tclk
     - input
     - 200 MHz, 50% duty, 100 ps edges
     - Tester clock.
   * - rst_n
     - input
     - asynchronous
     - Reset, active low.
   * - test_en, start, sweep
     - input
     - change within 0.5 ns of tclk's falling edge
     - Test mode, run start and eight-code sweep.
   * - code[2:0]
     - input
     - as start
     - Code pins. Outside test mode code_sel follows them.
   * - rate[1:0], enable
     - input
     - as start
     - Rate and power-down pins. Outside test mode rate_sel and enable_sel
       follow them. rate[1:0] at 11 when a run starts asks for the 25 Mb/s
       count.
   * - channel
     - input
     - as start
     - Channel under test, 0 for winlux_analog and 1 for winlux_pair.
   * - rx_data, rx_pair
     - input
     - from the channels, asynchronous
     - rx_data of winlux_analog and of winlux_pair.
   * - source_en[1:0]
     - output
     - 200 ohm into the channels' test_en
     - Test-source enables, bit 0 for winlux_analog and bit 1 for
       winlux_pair. Only the selected channel's bit follows test_en.
   * - tx_bit, code_sel[2:0]
     - output
     - 200 ohm into both channels
     - PRBS7 bit and code to both channels.
   * - rate_sel[1:0], enable_sel
     - output
     - 200 ohm into both channels
     - Rate setting and power-down pin of both channels. In test mode
       rate_sel is 00 except during the 25 Mb/s count, and enable_sel is
       high.
   * - sdo, done
     - output
     - 20 fF, sampled by the tester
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
The run is named in the table's title: .ci/run on a clean clone of
commit af600ce, whose generated tables (this one and those of sections 6
and 7) and curves were rebuilt from it. Its sign-off judged every row, all
met. A figure in the prose that names no run comes from the run on commit
4055d39 or, in sections 8 to 11, from the earlier run on commit c8c464b.

.. include:: datasheet_rows.rst

The sensitivity row is a stretch goal and gates nothing. The corrected
model (section 7) puts it at 1.64 uA pp (ss_cold) to 1.91 uA pp (ff_hot)
on 50 uA of ambient at code 0, and 1.35 to 1.63 uA pp with no ambient light,
so it is met at every corner (run of this section). The limiter's
first-stage loads carry 90 fF each, a pole near 300 MHz, which bounds the
front end's noise that the limiter passes. Without them about half of the
circuit noise at the limiter's second stage lay above 500 MHz at ff_hot,
and the row missed there by 0.2% (2.51 uA pp, signoff sim runs of benches
model and model_check on commit f043791, extracted core).

The compression rows refer the gain to its value at 2 uA pp. Besides the
five corners, the row p1db_crossed holds the compression point at high
passives with 1.98 V, where the DC loop's sink carries the most current
through the most resistance (slow devices at 85 C, fast and fs devices at
-40 C, schematic, signoff/winlux_crossed.toml).

4.1 Rate settings
~~~~~~~~~~~~~~~~~

rate_sel[1:0] matches the three slowest corners of the chain to the data
rate. Each step down doubles the resistance of the low-pass reference, of
the degenerated stage's gate bias and, in the pair, of the s2d coupling,
and halves the DC loop's OTA tail. No capacitor is switched. For about 8.5
us after the bias starts (tt) every setting runs on the 200 Mb/s
constants, and a timer in winlux_rate then changes over. On the 1 us and
10 ms supply ramps of the start-up bench, every setting therefore starts
on the 200 Mb/s constants and changes over once settled. On a ramp of
about 100 us the timer can end before the supply is up, and rate_sel 11
then settles on its own constants, later than rate_sel 00. The table below
gives each setting's reference time constants (schematic, design note 32),
the loop crossover over the five corners and both ambients (``signoff sim
signoff/winlux.toml stability --at rate0=0,1 --at rate1=0,1`` on commit
ac86f37 for the first channel, and with pair_stability on commit da002e1
for the pair, extracted core) and the ambient ramp that the loop follows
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
     - 160 to 308 kHz
     - 154 to 296 kHz
     - 2.0 / 1.9 uA/us
   * - 01
     - 100 Mb/s
     - 3.1 to 5.4 us
     - 84 to 162 kHz
     - 80 to 155 kHz
     - 1.0 / 1.0 uA/us
   * - 10
     - 50 Mb/s
     - 6.1 to 10.6 us
     - 43 to 85 kHz
     - 41 to 80 kHz
     - 0.54 / 0.52 uA/us
   * - 11
     - 25 Mb/s
     - 11.8 to 21.6 us
     - 22 to 44 kHz
     - 21 to 41 kHz
     - 0.28 / 0.27 uA/us

Runs of 15 equal bits, inserted into one PRBS7 period, are received
without error at every rate and every corner, 20 uA pp on 50 uA at code 4,
with the rate setting matched to the rate. The table below gives the
smallest s2d eye over the five corners (rows cid_*, and ``make rates`` for
100 and 50 Mb/s, first channel only, on commit ac86f37).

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
     - 122 mV (ff_cold)
     - not run
   * - 50 Mb/s
     - 10
     - 121 mV (ff_cold)
     - not run
   * - 25 Mb/s
     - 11
     - 119 mV (ff_cold)
     - 113 mV (ff_cold)

At 200 Mb/s the ambient can ramp at 2 uA/us without a bit error on either
channel at every corner (rows ambient_ramp and pair_ambient_ramp, records
from 38 to 50 uA and back, 6 us each way). A full-scale step of 0 to 50 uA in 1 us still costs
bits. The last error comes at most 1.89 us after the end of the edge on
the first channel (ss_hot, rising edge; at most 0.40 us at the other
corners) and 3.23 us on the pair (figure recovery_us of the same benches
in the run of section 4, without a limit).

5 Supplies, test current and photodiode
---------------------------------------

The figures of this section come from the run named in section 4, with
the core extracted and the bias and test blocks as schematics, unless a
table names its own run. The receiver draws 2.99 mW from vdda and vddd at
tt while receiving at 200 Mb/s (row power). The table below gives each
supply's current and the power of both channels at every corner, each
channel alone, receiving PRBS7 at 200 Mb/s, 20 uA pp on 50 uA of ambient,
code 4 (benches power and pair_power, ``signoff sim signoff/winlux.toml
power pair_power`` at the five corners on commit 35f95cd, extracted core).
The test logic is not included.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - winlux_analog vdda (mA)
     - winlux_analog vddd (uA)
     - winlux_analog power (mW)
     - winlux_pair vdda (mA)
     - winlux_pair vddd (uA)
     - winlux_pair power (mW)
   * - tt
     - 1.66
     - 4.8
     - 2.99
     - 2.79
     - 4.8
     - 5.03
   * - ss_cold
     - 1.19
     - 4.2
     - 1.93
     - 1.93
     - 4.1
     - 3.14
   * - ss_hot
     - 1.50
     - 4.3
     - 2.44
     - 2.39
     - 4.3
     - 3.87
   * - ff_cold
     - 1.81
     - 5.6
     - 3.59
     - 3.25
     - 5.5
     - 6.44
   * - ff_hot
     - 2.25
     - 7.9
     - 4.48
     - 3.87
     - 7.9
     - 7.67

The photodiode's cathode must be tied to vdda, or to a quieter supply at
least as high. The reverse bias is then vdda less pd, 0.75 V at ss_cold, 0.93 V at tt and 1.10 V at ff_hot with no ambient light
(bench ambient, extracted core). A real junction has more capacitance at
0.75 V than the bench's fixed 300 fF.

Ripple on the cathode reaches pd through the diode's own capacitance, as C
times omega (0.019 uA per mV at 10 MHz and 0.57 uA per mV at 300 MHz for
300 fF), and must be kept off by the integrator. With the cathode held
still, ripple on vdda gives at most 0.050 uA of equivalent input current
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

5.1 Power-down
~~~~~~~~~~~~~~

enable low turns the receiver off. PMOS headers open the TIA's supply and
the DC loop's replica, both bias cores are forced off with their start-up
kicks held off, every bias output is held at its rail, rx_data is held
low, and an NMOS then clamps pd to vss, where it takes the photodiode's
ambient current. enable rising starts the receiver as a supply ramp does,
on the 200 Mb/s constants with the loop's preset. The test logic holds
enable_sel high in test mode. The table below gives the power-down rows,
each channel alone, over the five corners (benches powerdown and
pair_powerdown in the run of section 4).

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Supply current, winlux_analog / winlux_pair
     - Wake, 200 Mb/s, 0 / 50 uA
     - Wake, 25 Mb/s, 0 / 50 uA
     - pd below vss, winlux_analog / winlux_pair
   * - tt
     - 0.0010 / 0.0013 uA
     - 3.57 / 3.72 us
     - 10.4 / 11.5 us
     - 0.005 / 0.037 mV
   * - ss_cold
     - 0.0004 / 0.0009 uA
     - 4.61 / 5.25 us
     - 13.8 / 15.3 us
     - 0.024 / 0.037 mV
   * - ss_hot
     - 0.0038 / 0.0044 uA
     - 4.38 / 4.50 us
     - 11.8 / 13.8 us
     - 0.014 / 0.035 mV
   * - ff_cold
     - 0.0007 / 0.0015 uA
     - 2.84 / 3.01 us
     - 8.53 / 9.14 us
     - 0.004 / 0.043 mV
   * - ff_hot
     - 0.130 / 0.101 uA
     - 2.50 / 2.59 us
     - 7.86 / 8.98 us
     - 0.003 / 0.015 mV

The wake times are the first channel's; the pair's are at most 16.0 us
(ss_cold, 50 uA, 25 Mb/s). pd, pdp and pdn never rose above vdda in any
record (rows pd_clamp and pair_pd_clamp, 0 mV), so the test source's drain
junction is never forward-biased.

The test logic's leakage on vddd comes on top of the table's supply
current. From the flow's netlist and the kit's Liberty it is 0.003 uA at
tt, 5.75 uA at ss_hot and 8.96 uA at ff_hot (the 100 C files read as
85 C), and under 0.01 uA at both cold corners (bench logic_flow in the run
of section 4).

6 Choosing a code
-----------------

Each code adds 50 fF across the degeneration resistor, from 100 fF at
code 0 to 450 fF at code 7, and raises the bandwidth from about 230 MHz to
about 550 MHz at tt (figure 1). The transimpedance at 10 MHz stays within
2 dB over the codes (figure 2).

The table below gives the model's sensitivity at a bit error rate of
1e-12, in uA pp, with no ambient light and with 50 uA of it (the two
figures of each cell), at tt, with offsets at zero, each rate under its
own rate_sel setting. Every code gives bandwidth to spare at every rate,
so the lowest code, with the least noise, is the most sensitive at every
rate and at every corner. The rate settings move only the chain's
corners below 300 kHz and leave its noise bandwidth as it is, so the
sensitivity changes by under 1% from 200 to 25 Mb/s. Code 0 is therefore
the code to use at every rate, and code 4 (300 fF) is the code of the
specification's receiving case.

.. include:: datasheet_codes.rst

The transistors bear this out. The bench model_check runs the whole
receiver on the chain bench's PRBS7 record (200 Mb/s, 20 uA pp on
50 uA) at codes 0 and 4 at every corner. Both codes receive without a
bit error at all five corners (row prbs_code0 for code 0), and the s2d
eye at code 0 is within 1.6 mV of that at code 4. The table below gives
the eyes (bench model_check in the run of section 4, extracted core).

.. list-table:: s2d eye and bit errors at codes 0 and 4, transistors
   :header-rows: 1

   * - Corner
     - Eye, code 0 (mV)
     - Eye, code 4 (mV)
     - Errors, codes 0 / 4
   * - tt
     - 147.3
     - 147.6
     - 0 / 0
   * - ss_cold
     - 155.3
     - 156.1
     - 0 / 0
   * - ss_hot
     - 161.9
     - 163.4
     - 0 / 0
   * - ff_cold
     - 129.2
     - 129.2
     - 0 / 0
   * - ff_hot
     - 132.4
     - 132.5
     - 0 / 0

Figure 5 plots the model's bit error rate at 3 uA pp on 50 uA against rate
and code.

7 Behavioural model
-------------------

winlux/model.py builds the chain from photocurrent to the limiter's
decision node as a product of block responses, each fitted to that block's
own response in the whole receiver at the corner (bench model) over the
whole band of the block run, 1 kHz to 3 GHz: the TIA's pole pair with the
DC loop's two zeros and two poles, the degenerated stage's zero and two
poles with its coupling high-pass, the low-pass reference as a high-pass,
and two poles each for the s2d and the limiter's first two stages. A
block with a high-pass is a high-band fit times a low-band factor, each
refitted on the response divided by the other. The noise density of each
block is taken from .noise at three outputs, and shot noise of the
ambient and the signal is added. The bit error rate follows from the
periodic response to PRBS7, bit by bit, at the best decision instant,
with the noise integrated over the chain's own bandwidth.

The random offset holds, from the kit's mismatch coefficients and the
devices as drawn, the threshold mismatch of the s2d pair and the
limiter's first three pairs, the mismatch of the resistive loads of the
s2d and the limiter's first two stages, and the current mismatch of the
s2d's split tails. Each term is referred to the limiter's input through
the stage gains and operating point of the block run. The standing
offset comes from the operating point, and the limiter's hysteresis from
a DC sweep of the limiter on its own bias cell. Each slower rate setting
is run at code 4, which gives its TIA, loop and high-pass factors and
scales each block density for the other codes.

The model is compared with the transistors on three figures at every
corner. The code-7 bandwidth is compared with the AC run that its fits
come from (row model_agreement, at most 10%). The bench model_check
repeats the block runs beside two transistor references: the
input-referred noise at code 7 on 0 and 50 uA as the noise row takes it
(row model_noise_agreement, at most 10%), and the s2d eye of the chain
bench's PRBS7 record at 200 Mb/s, 20 uA pp on 50 uA, at codes 0 and 4
(row model_eye_agreement, at most 15%). It also runs 30 mismatch samples
of the limiter's thresholds, whose sigma is printed beside the model's.
The sensitivity with offsets is that of code 4 on 50 uA with the standing
offset and three sigma of random offset, against the worse sign (row
model_sensitivity_offsets, at most 10 uA pp, half the receiving case's
20 uA pp). The first table below gives the model's figures at each
corner.

.. include:: datasheet_model.rst

The table below gives the comparisons at each corner (the same runs). The
noise columns are at 50 uA and the eye columns at code 4, and each error
column gives the worse ambient or code.

.. list-table:: Model against transistors
   :header-rows: 1

   * - Corner
     - Bandwidth error (%)
     - Noise, model / transistors (nA)
     - Noise error (%)
     - Eye, code 4, model / transistors (mV)
     - Eye error (%)
     - Limiter sigma, model / 30 samples (mV)
   * - tt
     - 1.73
     - 79.0 / 79.1
     - 0.04
     - 147.9 / 147.6
     - 0.23
     - 4.34 / 4.22
   * - ss_cold
     - 1.13
     - 70.7 / 71.0
     - 0.44
     - 158.7 / 156.1
     - 1.77
     - 3.86 / 3.72
   * - ss_hot
     - 1.71
     - 84.0 / 84.5
     - 0.66
     - 164.7 / 163.4
     - 0.89
     - 4.66 / 4.55
   * - ff_cold
     - 1.80
     - 73.6 / 73.3
     - 0.38
     - 129.0 / 129.2
     - 0.14
     - 3.98 / 3.81
   * - ff_hot
     - 1.69
     - 86.5 / 86.3
     - 0.24
     - 131.8 / 132.5
     - 0.48
     - 5.01 / 4.92

The model's decision node is the limiter's second stage, and it counts
the noise there up to 5 GHz. The limiter's later stages filter some of
it, so the model's sensitivity is on the safe side. Each output of the
limiter's first stage carries 90 fF to vdda, a pole near 300 MHz, which
bounds the noise that reaches the decision node (design note 46).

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
3. Raise start for at least one full cycle, and at least 12.5 us after test_en
   when the receiver's enable pin is low. sweep, code[2:0], rate[1:0] and
   channel are sampled on the second rising edge after start is seen, so
   they must be steady from one cycle before start rises until three
   cycles after.
4. Wait for done. A clean sweep raises it 13,534 cycles (67.7 us) after
   start is seen, and at most 15,366 cycles (76.8 us) when no code locks.
   A single code takes 1704 cycles. With rate[1:0] at 11 these become
   16,298 (81.5 us), 19,976 (99.9 us) and 2931 cycles
   (tests/logic/tb_timing.sv, Icarus).
5. Read the 75-bit frame on sdo, one bit per cycle from the rising edge on
   which done rose, on the falling edge inside each cycle.

For each code, code_sel takes the code and the logic waits 1536 cycles
(7.7 us) for the chain to recover from the test current's start, which at
ss_hot brings the centre of the s2d eye within 0.5 mV of its settled
value. Every code is measured at 200 Mb/s
(rate_sel 00), and the receiver is held on (enable_sel high) throughout
test mode. The selected channel's rx_data is sampled on both clock edges,
and each stream has its own PRBS7 checker. Once both have locked, both
count the same 127 transmitted bits, and the code reports the smaller
count.

The 25 Mb/s count is taken on the best code after a sweep, which is first
settled for another 1536 cycles at 200 Mb/s, or on the code under test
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

The figures below are made by doc/plots/make_plots.py from the run of
section 4, the clean-clone run of .ci/run on commit af600ce.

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
the first channel's core width and RF of 18 kohm, and its DC loop's sink has 7 kohm of degeneration. The pair's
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

12 Deliverables
---------------

The IP is delivered as source, and every generated view is built by make
from it. The table below lists what is delivered and what is not.

.. list-table::
   :header-rows: 1
   :widths: 28 14 58

   * - View
     - Delivered
     - Where, or why not
   * - Schematic netlists
     - yes
     - circuits/, one hand-written SPICE subcircuit per block, and the top
       levels winlux_analog and winlux_pair.
   * - Layout of the core
     - yes, as a script
     - layout/winlux_core.py. ``make gds`` builds build/gds/winlux_core.gds,
       which is never committed. DRC and LVS clean (signoff/winlux_core.toml).
   * - Layout of the other blocks and of the channel
     - no
     - The bias, test reference and source, supply filter, power control,
       rate decoder, DC loop and limiter, and both top levels, are
       simulated from their schematics.
   * - Extracted netlist
     - built
     - ``signoff extract signoff/winlux_core.toml`` writes the core's
       capacitance-only netlist; it is not committed.
   * - LEF
     - no
     - There is no drawn macro of a whole channel to abstract yet.
   * - Area
     - core only
     - 181.7 x 147.5 um (26,797 um2) for winlux_core. A whole channel has no
       area until it is drawn.
   * - Verilog
     - test logic only
     - rtl/winlux_test.sv is synthesisable SystemVerilog. There is no
       behavioural Verilog view of the analog channels.
   * - Liberty
     - no
     - The channels have no timing view. The test logic is characterised
       by the kit's cells after synthesis with the chip.
   * - Behavioural model
     - yes
     - winlux/model.py, section 7.
   * - ESD
     - no
     - No pad or clamp is included. pd, pdp and pdn are internal nodes
       meant for an on-chip photodiode; every other pin is a core-level
       CMOS signal that must not reach a pad without the chip's own ESD
       protection.

The benches assume the supplies in the table below, and the integrator
must keep to them. vdda and vddd rise together, in 1 us to 10 ms, with
enable following vddd (benches startup and pair_startup). The row startup
holds for the 1 us and 10 ms ramps that its bench runs. With rate_sel 11,
a 100 us ramp fails it at ss_cold with 50 uA of ambient, because the rate
timer ends before the supply is up (section 4.1). A ramp with enable held
low was not simulated. vddd must not exceed vdda, because the
on line, which swings to vdda, gates a PMOS of the limiter's vddd stage.
The photodiode cathodes follow vdda. From enable rising with the supplies
up, the receiver is ready within the time of row pd_wake.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Supply
     - Min
     - Max
     - Note
   * - vdda
     - 1.62 V
     - 1.98 V
     - analog blocks, photodiode cathode
   * - vddd
     - 1.62 V
     - vdda
     - limiter output stage, test source switches, test logic
