<!-- ------------------------------------------------------------------------
     README.md    Winlux optical receiver IP for SKY130
     ------------------------------------------------------------------------ -->
# Winlux

Winlux is a SKY130 optical receiver for an on-chip photodiode. It turns the
photocurrent into CMOS bits at up to 200 Mb/s while up to 50 uA of ambient
light flows into the same node. A 3-bit code switches the capacitance that
bypasses the degeneration resistor of one gain stage, which sets the
receiver's bandwidth for the data rate. A test mode lets a production tester
check the whole chain without light, through a switched test current and a
PRBS7 checker in SystemVerilog. Two pins set the rate (25 to 200 Mb/s),
and one powers the receiver down to under 1 uA. A second channel,
winlux_pair, receives from a differential pair of photodiodes (section 6).

```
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
        winlux_bias feeds every analog block, winlux_testref the test source,
        winlux_fesupply filters vdda into vfe for the TIA
```

## 1 Results

The core (winlux_tia, winlux_degen with its MIM array, winlux_lpf and
winlux_s2d) is drawn by layout/winlux_core.py, and every bench that holds it
simulates its extracted netlist (capacitance only). The other blocks are
simulated from their schematics. The table below gives the worst value of
each row of the specification over the five corners (tt, ss_cold, ss_hot,
ff_cold, ff_hot), both ambients where the row asks for them, and 10
mismatch samples where the row has samples. Every figure is from the whole
run `signoff run signoff/winlux.toml` in `.ci/run` on a clean clone of
commit af600ce (tables in build/signoff/winlux/spec/table.md and
values.csv), unless the row names another run. Its spec check passed all
79 items. A figure elsewhere in this README that names no run comes from
the run on commit 4055d39 or, where it predates the rate settings, on
commit c8c464b. The Source column says which netlist of the core the row's
bench simulated. The sign-off's own table calls a row "met on the
schematic" whenever any block of its bench is a schematic, which is true of
every whole-receiver bench, so there the column below is the one to read.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| prbs_typical: bit errors, 20 uA pp on 50 uA, 200 Mb/s | 0 | 0 | tt | extracted core |
| prbs_corners: the same at every corner | 0 | 0 | all five | extracted core |
| prbs_mismatch: the same over 10 samples | 0 | 0 | tt | extracted core |
| bw_top: bandwidth at code 7 | at least 250 MHz | 419.7 MHz | ss_hot, 0 uA | extracted core |
| bw_rise: smallest rise from one code to the next | at least 0 | 13.50 MHz | ff_hot, 0 uA | extracted core |
| bw_ratio: code 7 over code 0 | at least 1.5 | 2.054 | ff_hot, 0 uA | extracted core |
| zt_min: differential transimpedance at 10 MHz | at least 66 dBohm | 77.00 dBohm | ff_cold, 0 uA | extracted core |
| noise: input-referred, code 7, to 375 MHz | at most 120 nA | 86.52 nA | ff_hot, 50 uA | extracted core |
| ambient_shift: TIA input, 0 to 50 uA | at most 10 mV | 1.724 mV | ss_hot | extracted core |
| ambient_mismatch: the same over 10 samples | at most 10 mV | 1.490 mV | tt | extracted core |
| p1db: input 1-dB compression, sine on top of 50 uA, gain against 2 uA pp | at least 40 uA pp | 52.02 uA pp | ss_cold | extracted core |
| power: supply power, receiving at 200 Mb/s | at most 12.5 mW | 2.990 mW | tt | extracted core |
| tia_stability: TIA loop phase margin | at least 45 deg | 88.94 deg | ff_cold, 0 uA | extracted core |
| dcloop_stability: DC loop phase margin | at least 60 deg | 83.46 deg | ff_hot, 50 uA | extracted core |
| startup: 1 us and 10 ms ramps, test_en low and high, rate_sel 00 and 11 | at most 20 us | 15.12 us | ss_cold, 50 uA | extracted core |
| testmode: test-mode errors at code 4 | 0 | 0 | tt | extracted core |
| logic_reset: outputs unknown after reset | 0 | 0 | tt | RTL in Icarus (`signoff sim ... logic_reset --corner tt`) |
| logic_bench: failures of the sweep around the model | 0 | 0 | tt | RTL in Icarus, model from block runs (extracted core) |
| logic_routing: routing violations, OpenROAD flow | 0 | 0 | | routed layout, section 2 |
| logic_setup: worst setup slack, 5% derate | at least 0 ns | 0.143 ns | | routed layout, section 2 |
| logic_hold: worst hold slack, 5% derate | at least 0 ns | 0.134 ns | | routed layout, section 2 |
| model_agreement: model against transistors, top-code bandwidth | at most 10% | 1.80% | ff_cold | model from block runs (extracted core), run of section 1.1 |
| sensitivity (stretch, gates nothing): BER 1e-12, 200 Mb/s, 50 uA | at most 2.5 uA pp | 1.912 uA pp | ff_hot | model from block runs (extracted core), run of section 1.1 |

The drawn core is also signed off alone by `signoff run
signoff/winlux_core.toml`: zero DRC errors in the kit's KLayout deck and
in Magic's full rules, an LVS match, and its one row, core_bw_top, the
bandwidth at code 7 of the core driven by the photodiode model with bench
bias currents, at least 250 MHz. The table below compares the drawn core
with its schematic at ss_hot, the corner of the lowest bandwidth, with no
ambient light. The core_bw_top figures are from `signoff sim
signoff/winlux_core.toml core_block --corner ss_hot`, with and without
`--schematic`, on commit 006a63a. The other schematic figures are from
`signoff sim signoff/winlux.toml BENCH --corner ss_hot` on the same core
circuits before the layout key was set, when the core schematic still
carried estimated wire loads.

| Row | Schematic | Extracted core |
|---|---|---|
| core_bw_top: core alone, code 7 | 651.7 MHz | 484.0 MHz |
| bw_top: receiver, code 7 | 593.9 MHz | 449.3 MHz |
| bw_ratio | 2.85 | 2.47 |
| zt_min | 78.9 dBohm | 79.0 dBohm |
| psrr | 0.042 uA/mV | 0.043 uA/mV |

The extraction adds 31 fF on the degeneration node, 13 fF of wiring on
tiaout and 23 fF on dgout (summed from `signoff extract
signoff/winlux_core.toml`), and the long resistors are drawn as straight
segments, each with its own head resistance. The code-7 bandwidth falls by
about a quarter, and every row keeps its margin.

The same run judges the project's own rows from the design review
(doc/design_review.rst). The table below lists them.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| prbs_low_rate: bit errors at 25 Mb/s | 0 | 0 | all five | extracted core |
| low_rate_eye: s2d eye at 25 Mb/s | at least 60 mV | 71.62 mV | ff_cold | extracted core |
| sampling_window: error-free window at 200 Mb/s | at least 0.5 UI | 0.91 UI | ff_cold | extracted core |
| tia_damping: Q of the TIA pole pair | at most 0.5 | 0.4559 | ff_cold | extracted core |
| s2d_linear: s2d input range within 1 dB | at least 0.45 V pp | 0.6169 V pp | ff_cold | schematic (block run) |
| sink_standing: DC-loop sink current at zero ambient | at least 2 uA | 16.73 uA | ss_hot | extracted core |
| sink_mismatch: the same over 10 samples | at least 2 uA | 20.15 uA | tt | extracted core |
| sink_cold_mismatch: 40 samples, mean less three sigma | at least 2 uA | 16.28 uA | ss_cold, 3sigma of 40 samples | extracted core |
| ambient_cold_mismatch: 40 samples, mean plus three sigma | at most 10 mV | 1.534 mV | ss_cold, 3sigma of 40 samples | extracted core |
| test_current: test-current amplitude | at most 20 uA | 14.07 uA | ff_cold | schematic |
| test_current_mismatch: 40 samples, mean plus three sigma | at most 20 uA | 14.82 uA | ff_cold, 3sigma of 40 samples | schematic |
| test_current_crossed: passives high and low, 1.62 and 1.98 V, on each corner's devices | at most 20 uA | 18.31 uA | ss_cold | schematic |
| test_current_crossed_mismatch: the same, 40 samples, mean plus three sigma | at most 20 uA | 19.42 uA | ss_cold, 3sigma of 40 samples | schematic |
| psrr: input current per mV of vdda or vddd ripple, 1 to 300 MHz | at most 0.1 uA | 0.04955 uA | ff_hot, 0 uA | extracted core |
| array_unit: capacitance per 50 fF of code | 40 to 60 fF | 40.83 fF | ff_hot | extracted core |
| array_rise: smallest capacitance step between codes | at least 0 | 38.58 fF | ff_hot | extracted core |
| model_sensitivity_offsets: model, BER 1e-12, 200 Mb/s, code 4, 50 uA, standing and three-sigma offsets | at most 10 uA pp | 8.087 uA pp | ff_hot | model from block runs (extracted core), run of section 1.1 |
| model_noise_agreement: model against a core_noise run, code 7, 0 and 50 uA | at most 10% | 0.66% | ss_hot | model and transistors (extracted core), run of section 1.1 |
| model_eye_agreement: model against a chain run, s2d eye, codes 0 and 4 | at most 15% | 1.77% | ss_cold | model and transistors (extracted core), run of section 1.1 |
| prbs_code0: bit errors at code 0, 20 uA pp on 50 uA, 200 Mb/s | 0 | 0 | all five | extracted core, run of section 1.1 |
| headroom: smallest drain-source voltage over saturation, signal path of both channels | at least 50 mV | 52.52 mV | ss_hot, 0 uA | schematic (both channels, leaf blocks) |
| p1db_crossed: input 1-dB compression on 50 uA, high passives at 1.98 V (ss at 85 C, ff and fs at -40 C) | at least 40 uA pp | 52.59 uA pp | ff_cold_rchigh | schematic, signoff/winlux_crossed.toml |
| cid_full_rate: bit errors, runs of 15, 200 Mb/s, rate_sel 00 | 0 | 0 | all five | extracted core |
| cid_full_rate_eye: s2d eye on the same pattern | at least 60 mV | 123.7 mV | ff_cold | extracted core |
| cid_low_rate: bit errors, runs of 15, 25 Mb/s, rate_sel 11 | 0 | 0 | all five | extracted core |
| cid_low_rate_eye: s2d eye on the same pattern | at least 60 mV | 118.9 mV | ff_cold | extracted core |
| ambient_ramp: bit errors at 200 Mb/s through 2 uA/us ramps, 38 to 50 uA and back | 0 | 0 | all five | extracted core |
| testmode_slow: test-mode errors of the 25 Mb/s count, code 4 | 0 | 0 | tt | extracted core |
| pd_current: supply current with enable low, dark | at most 1 uA | 0.1304 uA | ff_hot | extracted core |
| pd_clamp: rise of pd above vdda entering, holding and leaving power-down | at most 300 mV | 0 mV | all five, 0 and 50 uA | extracted core |
| pd_floor: dip of pd below vss in the same records | at most 1 mV | 0.0243 mV | ss_cold, 0 uA | extracted core |
| pd_wake: enable rising to settled bias and TIA input, rate_sel 00 and 11 | at most 20 us | 15.32 us | ss_cold, 50 uA | extracted core |

The chain prints the s2d eye at the sampling point, 131 to 163 mV at
200 Mb/s over the corners and samples, with a latency from photocurrent to
rx_data of 1.48 to 2.13 ns (longer than before by the limiter's load poles
and its output nand). The p1db figure is the compression point itself at every
corner. The DC loop crosses over at 160 kHz (ss_hot, no light) to 308 kHz
(ff_hot, 50 uA) with rate_sel at 00 (section 3.1). The standing sink
current is higher than before the rate settings (16.7 to 29.3 uA over the
corners at zero ambient), because the loop's skew is now taken from a
tap of its replica (design note 33).

Five planted faults show that the checks catch a slip. In
signoff/winlux_core.toml, array_unit_off leaves one unit of bit 2 off its
plate wire, and LVS fails. In signoff/winlux.toml, switch_bits_swapped
swaps the gates of the bit-1 and bit-2 switches in the schematic and the
layout alike, so LVS still matches, and bw_rise fails. limiter_pair_width
drops a digit from the width of the limiter's first input pair (0.6 um for
6 um), which the transistor rows do not see, and the model's offset sigma at tt
rises from 4.4 to 12.6 mV, so model_sensitivity_offsets fails (14.7 to
18.8 uA pp over the corners, 16.7 at tt, in the fault run of `.ci/run` on
commit 835d3d0). best_code_rounds_down rounds a half-integer best code
down, and logic_bench fails (6 failures in the same run).
replica_header_inverted drives the DC loop's replica header from on in
place of off, so the replica draws its own current in power-down, and
pd_current fails (108.8 to 209.6 uA over the corners, in the fault run of
the run of section 1).

Each block's shortest bench, and p1db, were also run outside CI at ten
corners that cross the passives and the supply against the devices
(`make crossed`, corners/crossed.toml, on commit ac86f37, runs in
build/crossed, the core extracted and every other block as schematic). That run held the first channel's benches tia_poles,
stability, sink, s2d_gain, degen_caps, core_ac, bias, psrr, ambient,
p1db, chain and startup, and the pair's benches pair_bias, pair_ambient,
pair_stability, pair_startup, pair_chain and pair_noise. The noise,
headroom, power, model and long-pattern benches were not run there. Every
row of the benches run held at all ten corners. The table below gives the
worst value of each row that comes closest to its limit, and where it
occurs.

| Row | Limit | Worst, crossed | Where |
|---|---|---|---|
| prbs_corners: bit errors | 0 | 0 | all ten, eye 111 to 181 mV |
| p1db | at least 40 uA pp | 48.41 uA pp | ff_cold_rchigh |
| bw_top | at least 250 MHz | 346.7 MHz | ss_hot_rclow, 0 uA |
| tia_damping | at most 0.5 | 0.4848 | ff_cold_rchigh |
| startup | at most 20 us | 15.92 us | ss_hot_rclow, 0 uA |
| test_current | at most 20 uA | 17.71 uA | ss_cold_rclow |
| pair_prbs_corners: bit errors, 0 and 50 uA on pdn | 0 | 0 | all ten, eye 105 to 167 mV |
| pair_ambient_shift | at most 10 mV | 2.90 mV | ff_hot_low_rchigh |
| pair_sink_standing | at least 2 uA | 12.53 uA | ff_hot_low_rchigh |
| pair_noise | at most 120 nA | 108.9 nA | ss_hot_rclow, 50 uA |
| pair_dcloop_stability | at least 60 deg | 81.84 deg | ss_cold_rclow, 50 uA |
| pair_startup | at most 20 us | 16.54 us | ss_cold_high, 50 uA |
| steered test current (bench pair_bias) | at most 7 uA | 5.92 uA | ss_hot_rclow |

Fast devices with high passives at 1.98 V and -40 C (ff_cold_rchigh) now
compress most, at 48.4 uA pp, and slow devices with high passives at 1.98
V and 85 C (ss_hot_high) at 72.5 uA pp. The DC loop before design note 49
gave 30.9 and 33.5 uA pp at these two crossings (schematic). Those two
crossings and fs devices with high passives at 1.98 V and -40 C hold the
row p1db_crossed of the CI run (signoff/winlux_crossed.toml, schematic).
The crossed test current with mismatch is held by the rows
test_current_crossed, test_current_crossed_mismatch,
pair_test_current_crossed and pair_test_current_crossed_mismatch of the CI
run (design notes 23 and 29).

The DC loop's crossover spread, a target of the rate settings that is not
a row, stands in `signoff/pending` as loop_crossover_spread. The stretch
row is met at every corner (section 1.1).

### 1.1 Behavioural model

winlux/model.py rebuilds the chain from photocurrent to the limiter's
second stage from block runs of the whole receiver at each corner, every
block fitted over 1 kHz to 3 GHz with its high-pass, and gives the
sensitivity per code and rate setting (doc/datasheet.rst, sections 6 and
7). Bench model gives the model's figures and bench model_check checks
them against transistor runs made beside it. The model rows of the tables
above and the figures below are from the run of section 1 (commit af600ce,
extracted core).

The table below compares the model with the transistors at every corner.
The bandwidth is the code-7 bandwidth against the AC run of the fits, the
noise is input-referred at code 7 on 50 uA, as the noise row takes it,
and the eye is the s2d eye of the chain's PRBS7 record at code 4, 20 uA pp
on 50 uA. The limiter's offset sigma is compared with 30 mismatch samples
of its threshold, printed without a row.

| Corner | Bandwidth error | Noise, model / transistors | Eye, model / transistors | Limiter offset sigma, model / 30 samples | Sensitivity, code 0, 50 uA |
|---|---|---|---|---|---|
| tt | 1.73% | 79.0 / 79.1 nA | 147.9 / 147.6 mV | 4.34 / 4.22 mV | 1.91 uA pp |
| ss_cold | 1.13% | 70.7 / 71.0 nA | 158.7 / 156.1 mV | 3.86 / 3.72 mV | 1.64 uA pp |
| ss_hot | 1.71% | 84.0 / 84.5 nA | 164.7 / 163.4 mV | 4.66 / 4.55 mV | 1.89 uA pp |
| ff_cold | 1.80% | 73.6 / 73.3 nA | 129.0 / 129.2 mV | 3.98 / 3.81 mV | 1.88 uA pp |
| ff_hot | 1.69% | 86.5 / 86.3 nA | 131.8 / 132.5 mV | 5.01 / 4.92 mV | 1.91 uA pp |

Code 0 is the most sensitive code at every corner and every rate
setting, and the rate settings move the sensitivity by under 1%. The
stretch row is met at every corner since the limiter's first-stage loads
carry 90 fF each (a pole near 300 MHz), which bounds the front end's noise
that the limiter passes. Before, about half of the circuit noise at the
limiter's second stage lay above 500 MHz at ff_hot, and the row missed
there by 0.2% (2.51 uA pp, model_check runs on commit f043791).

## 2 Set-up and running

The project needs the SKY130 kit in $PDK_ROOT (sky130A, with
sky130_fd_pr and sky130_fd_sc_hd), ngspice 45, Icarus Verilog 13, Yosys
with its slang frontend, OpenROAD with its flow in $FLOW_HOME, Magic,
Netgen, KLayout, $PYTHON_EXE naming a Python with the klayout module, and
Python 3 with numpy, pytest and matplotlib. It also needs `signoff`, the
installed sign-off command, on the PATH. The last line of `signoff run` is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`. `.ci/run` installs
numpy, pytest and matplotlib with pip and make with apt where they are
missing, checks that every other tool is there, and runs `make test`.

The drawn core's GDS is built from its script and is never committed:

```
make gds
```

The main job builds the logic and the GDS when they are missing, then runs
the whole receiver on one PRBS7 period at typical and prints its bit
errors, latency, sampling window and eye opening. It says what it runs
before it starts, and took 54 s on a quiet machine and 2.4 minutes beside
other work here:

```
make chain
```

The tests run the unit tests of the measurement code, the model and the
logic beside the whole sign-off of the three configurations,
signoff/winlux.toml, signoff/winlux_core.toml and
signoff/winlux_crossed.toml, and print the pending list. `signoff run`
prints each check as it finishes. The run of section 1 (`.ci/run` on a
clean clone of commit af600ce with an empty HOME) took 2501 s (42
minutes) on 8 cores, against the 30 minutes that CI aims at. Its longest
runs were the test-mode transients (12 to 15 minutes each) and the ramp
records (7 to 16 minutes):

```
make test
```

After `make test`, `make datasheet RUN="..."` writes the datasheet's
tables (doc/datasheet_rows.rst, datasheet_codes.rst, datasheet_model.rst)
from the same run and names it, and `make datasheet-plots` redraws its
curves. `make crossed` runs each block's shortest bench and p1db at ten
crossed corners outside CI (corners/crossed.toml, 10 minutes with
JOBS=6 on 8 cores), and `make rates` the first channel's long-run
pattern at 100 and 50 Mb/s.

The test logic is placed and routed by the kit's stock OpenROAD flow (ORFS
in $FLOW_HOME, platform sky130hd). `make flow` runs the driver,
winlux/logicflow.py, into build/flow, and the bench logic_flow of
signoff/winlux.toml runs the same driver in its own folder. The driver
copies flow/ and rtl/winlux_test.sv into the run folder, runs the flow
(Yosys with its slang frontend, 30% core utilisation, two threads), and
then times the final database once at each corner with the parasitics that
OpenRCX extracted at the end of the flow (one nominal RC set for both
corners). It prints the routing violations (the detailed router's DRC
markers and the antenna nets) and the worst setup and hold slack over both
corners, and fails when the flow fails or a report is missing or
unreadable. The flow repairs timing at both corners together.

| Corner | Liberty |
|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 |

flow/constraint.sdc puts a 5 ns clock on tclk and derates every cell and
net delay by 5% (0.95 early, 1.05 late). The tester changes test_en,
start, sweep, code and channel within 0.5 ns of the falling edge (input
delay 2.0 to 3.0 ns) and samples sdo and done with 1 ns of setup.
code_sel, rate_sel, enable_sel, tx_bit and source_en go to the analog
blocks, which the tester never samples, so they need only leave their flops
within the cycle, and the normal-mode paths from the code, rate and enable
pins to code_sel, rate_sel and enable_sel are not timed. rst_n,
rx_data and rx_pair are asynchronous, so each has a bound from its pin
(2.5 ns for rst_n, 1.0 ns for the receiver outputs) and no hold check.
The figures below are from the bench logic_flow in the run of section 1
(routed layout), whose flow took 331 s on two threads.

| Figure | Limit | slow | fast | Worst |
|---|---|---|---|---|
| violations | 0 | | | 0 |
| setup_slack_ns | at least 0 | 0.143 | 0.762 | 0.143 |
| hold_slack_ns | at least 0 | 0.305 | 0.134 | 0.134 |

The first routed version missed setup by 2.6 ns at the slow corner,
because the ranking scan selected a count, compared it and updated the run
lengths and the centre in one cycle. The count is now selected a cycle
ahead of its compare, the centre is added a cycle after the scan, and the
smaller error count is registered before it is written into the frame
(design note 25). With the slow count, the end of the counting window
missed setup by 0.13 ns at the slow corner, on the path from the timer's
compare to the error counters, so it is now a register of its own.

## 3 Integration

winlux_test drives both channels' code_sel and tx_bit, and each channel's
test_en pin takes its own bit of source_en (bit 0 to winlux_analog, bit 1
to winlux_pair). rx_data of winlux_analog goes to winlux_test's rx_data
and rx_data of winlux_pair to its rx_pair. The pair's two photodiodes must
be drawn alike and side by side, with both cathodes tied to vdda, so that
the slow tail and any disturbance reach both alike.

The photodiode's cathode must be tied to vdda, the highest supply that the
IP can count on, or to a quieter supply at least as high. With the cathode
at vdda the reverse bias is vdda less pd. The ambient bench prints it, and
the run of section 1 gives 0.75 V at ss_cold, 0.93 V at tt and 1.10 V at
ff_hot at zero ambient (extracted core).
A real junction has more capacitance at 0.75 V than the bench's fixed
300 fF.

The cathode's own capacitance couples any ripple on it straight into pd,
as C times omega, computed for the bench's 300 fF: 0.019 uA per mV at
10 MHz, 0.19 uA per mV at 100 MHz and 0.57 uA per mV at 300 MHz. That path belongs to the
integrator, who must keep the cathode supply that quiet. The IP's own
supply rejection, with the cathode held still, is at most 0.050 uA of
equivalent input current per mV of ripple on vdda, and under 0.001 uA per
mV on vddd, from 1 to 300 MHz (row psrr in the run of section 1, extracted
core). The TIA runs from vfe, which
winlux_fesupply filters from vdda with 50 ohm and 20 pF.

The test current ranges from 12.23 uA (ss_hot) to 14.07 uA (ff_cold) over
the corners (schematic, bench bias in the run of section 1), and stays
under the optical case's 20 uA pp over mismatch. Its reference divides a
VGS by a resistor with no trim, so with the passives crossed against the
devices it spreads further, up to 18.31 uA on slow devices with low
resistors (row test_current_crossed, design note 23).

The datasheet, doc/datasheet.rst, gives every row with its source and run,
the behavioural model's sensitivity per code and rate, and the tester's
procedure.

### 3.1 Rate settings

The receiver serves 25 to 200 Mb/s. rate_sel[1:0] sets the three slowest
corners of the chain for the data rate: the DC loop's crossover, the
low-pass reference of the s2d and the coupling into the degenerated stage
(in the pair, the coupling into the s2d in place of the low-pass). Each
step down doubles the resistance of the three reference strings, whose
capacitors are never switched, and halves the loop's OTA tail, whose
integrating capacitor is never switched either. The pins are static
CMOS inputs on vdda, driven by the chip's logic. winlux_rate (one per
channel) decodes them into three lines and holds all three at the
200 Mb/s setting for about 8.5 us after the bias starts (tt). On the
1 us and 10 ms supply ramps of the start-up bench, every setting
therefore starts on the 200 Mb/s constants and changes over once
settled. On a ramp of about 100 us the timer can end before the supply
is up, and rate_sel 11 then settles on its own constants, later than
rate_sel 00.

The table below gives the settings. The loop crossover is the range over
the five corners and both ambients (benches stability and pair_stability
with both rate pins swept, `signoff sim signoff/winlux.toml stability
--at rate0=0,1 --at rate1=0,1 --out build/rates_loop` on commit ac86f37
for the first channel and the same command with pair_stability on commit
da002e1 for the pair, extracted core). The ramp followed within 2 uA of
input error is 2 uA times 2 pi times the lowest crossover, first channel
/ pair. The reference time constants are from a one-off AC run of the
strings' schematics (design note 32).

| rate_sel | Rate | Reference time constants | Loop crossover, first channel | Loop crossover, pair | Ramp followed within 2 uA |
|---|---|---|---|---|---|
| 00 | 200 Mb/s | 1.6 to 3.0 us | 160 to 308 kHz | 154 to 296 kHz | 2.0 / 1.9 uA/us |
| 01 | 100 Mb/s | 3.1 to 5.4 us | 84 to 162 kHz | 80 to 155 kHz | 1.0 / 1.0 uA/us |
| 10 | 50 Mb/s | 6.1 to 10.6 us | 43 to 85 kHz | 41 to 80 kHz | 0.54 / 0.52 uA/us |
| 11 | 25 Mb/s | 11.8 to 21.6 us | 22 to 44 kHz | 21 to 41 kHz | 0.28 / 0.27 uA/us |

Runs of 15 equal bits, inserted into one PRBS7 period with a single
opposite bit after each run, are received without error at every rate and
every corner, 20 uA pp on 50 uA at code 4. The table below gives the
smallest s2d eye over the five corners (rows cid_*, and `make rates` for
100 and 50 Mb/s, run `make rates` on commit ac86f37, outside CI, first channel only).

| Rate | rate_sel | First channel, smallest eye | Pair, smallest eye | Source |
|---|---|---|---|---|
| 200 Mb/s | 00 | 124 mV (ff_cold) | 118 mV (ff_cold) | rows cid_full_rate_eye, pair_cid_full_rate_eye |
| 100 Mb/s | 01 | 122 mV (ff_cold) | not run | make rates |
| 50 Mb/s | 10 | 121 mV (ff_cold) | not run | make rates |
| 25 Mb/s | 11 | 119 mV (ff_cold) | 113 mV (ff_cold) | rows cid_low_rate_eye, pair_cid_low_rate_eye |

At 200 Mb/s the ambient may ramp at 2 uA/us without a bit error on either
channel at every corner (rows ambient_ramp and pair_ambient_ramp, whose
records ramp from 38 to 50 uA and back, 6 us each way, six loop time
constants at the slowest corner; design note 44). A
full-scale step of 0 to 50 uA in 1 us, and back, still costs bits while
the loop catches up. The time from the end of the edge to the last error
is at most 1.89 us on the first channel (ss_hot, rising edge; 0.07 to
0.40 us at the other corners) and at most 3.23 us on the pair over the
five corners (figure recovery_us of the same benches in the run of
section 1, printed without a limit). After the step the s2d's baseline
swings as its low-pass reference follows the loop's transient, and about
1.8 us after the edge the one level lies within a few millivolts of the
limiter's threshold, so this figure jumps with small changes of the
chain (design note 49).

### 3.2 Power-down

enable low powers the receiver down. winlux_power turns the pin into an
off line for the PMOS headers and pull-downs and an on line for the
pull-ups, each a gate on vdda, and a clamp line that follows off two gates
later both ways. The headers (pfet_01v8_hvt) open the TIA's supply behind
winlux_fesupply and the loop replica's load, the two constant-gm cores
are forced to zero current with their start-up kicks held off, the test
reference is forced off, every bias output is held at its rail, and
rx_data is held low by a nand in the limiter's vddd stage. Once the
headers are open, the clamp line closes an NMOS from pd to vss, which
takes the photodiode's ambient current, and empties the loop's
integrator. The rate timer is rearmed, so a wake starts like a supply
ramp, on the 200 Mb/s constants with the loop's preset. The test logic
drives enable high in test mode (section 5).

The table below gives the power-down rows (benches powerdown and
pair_powerdown, in the run of section 1). The supply current is taken from a transient with
enable low in the dark. The clamp rows hold pd against vdda and vss on
entering power-down while receiving on 0 and 50 uA, while powered down and
on waking. The wake time runs from enable rising to the settled bias and
TIA input, measured like start-up, at 200 and 25 Mb/s.

| Corner | pd_current, first channel / pair | pd_wake at 200 Mb/s, 0 / 50 uA | pd_wake at 25 Mb/s, 0 / 50 uA | pd_floor, first channel / pair |
|---|---|---|---|---|
| tt | 0.0010 / 0.0013 uA | 3.57 / 3.72 us | 10.4 / 11.5 us | 0.005 / 0.037 mV |
| ss_cold | 0.0004 / 0.0009 uA | 4.61 / 5.25 us | 13.8 / 15.3 us | 0.024 / 0.037 mV |
| ss_hot | 0.0038 / 0.0044 uA | 4.38 / 4.50 us | 11.8 / 13.8 us | 0.014 / 0.035 mV |
| ff_cold | 0.0007 / 0.0015 uA | 2.84 / 3.01 us | 8.53 / 9.14 us | 0.004 / 0.043 mV |
| ff_hot | 0.130 / 0.101 uA | 2.50 / 2.59 us | 7.86 / 8.98 us | 0.003 / 0.015 mV |

pd never rose above vdda in any record (pd_clamp 0 mV on both channels),
so the test source's drain junction is never forward-biased. The wake
times in the table are the first channel's. The pair's are at most
16.0 us (ss_cold, 50 uA, 25 Mb/s).

The test logic's own leakage on vddd comes on top. From the flow's netlist
(1150 cells) and the kit's Liberty it is 0.003 uA at tt and 8.96 uA at
ff_hot (sky130_fd_sc_hd__ff_100C_1v95, read as 85 C), 5.75 uA at ss_hot
(ss_100C_1v60), and under 0.01 uA at both cold corners (bench logic_flow
in the run of section 1).

## 4 Layout

layout/winlux_core.py draws the core with klayout.db directly, 181.7 x
147.5 um (26,797 um2 as the sign-off reports it). The two rate strings of
0.35 um res_high_po, 7 Mohm each in rows of 62.5 um segments, take the
upper half, above the low-pass capacitor and the degenerated stage, with
a PMOS bypass and a well tap under each section and slow1 to slow3 on the
top edge. The nine 50 fF units of
the degeneration array sit in a 3 x 3 common centroid (bit 0 at the
centre, bit 2 on the corners, bit 1 and the fixed 100 fF on opposite edge
centres) inside a ring of 16 dummies with both plates on vss. Each bit has
its own bottom-plate wire to its switch. The s2d input pair and its split
tails are drawn in A B B A order, and the degenerated stage's replica sits
beside its amplifier. Every MIM has its bottom plate on the quieter or
lower-impedance side: Cc on the stage's gate, the low-pass and TIA filter
capacitors on their supplies, the array units on their switches. The TIA's
load and diode are fingers of one 2 um device, and every drawn device is
written in its schematic as its fingers.

![Layout of winlux_core](doc/plots/layout.png)

The picture is made by `make plots` (layout/plot_layout.py). `make gds`
builds build/gds/winlux_core.gds, which is never committed.

## 5 Test mode

With test_en high, winlux_test sends PRBS7 (x^7 + x^6 + 1) on tx_bit at the
tester's 200 MHz clock, and the test source steers its current into pd (pdp
on the pair) for each one (section 3 gives its range). A start pulse with
sweep high measures codes 0 to 7 in turn. With sweep low it measures the
code on the code pins alone, and the other codes read 255. For each code,
code_sel takes the code and the logic waits 1536 cycles (7.7 us) before it
takes its first sample of the receiver output. The wait lets the chain
recover from the test current's start, which steps pd's mean by 10 uA: at
ss_hot, the corner of the slowest reference (2.77 us), the centre of the
s2d eye is then within 0.5 mV of its settled value (design note 45). Every code is measured with rate_sel at 00
(200 Mb/s).

With the rate pins at 11 when the run starts, the run ends with a count at
25 Mb/s. The code under test is settled first with the 200 Mb/s constants:
after a sweep code_sel takes the best code and the logic waits another 1536
cycles, and after a single code the chain is already settled. rate_sel then
goes to 11, and from that edge each PRBS7 bit is held for 8 cycles (40 ns).
The checkers take one sample of each such bit, 6 cycles after it leaves,
and after two bits they search for lock and count one 127-bit window in the
same way as at 200 Mb/s. rate_sel returns to 00 when the count is written.
Only series resistance and the loop's gain are switched, so the levels
that the references and the loop hold carry over from 200 Mb/s, where they
settle eight times faster than at 25 Mb/s. With the
rate pins at any other value the slow count is not made and reads 255, so
a run that screens only the 200 Mb/s setting saves 6.1 us on a single code
and 13.8 us on a sweep.

The logic tests one of two receivers, the first channel (winlux_analog) or
the photodiode pair (winlux_pair), chosen by the channel pin. tx_bit,
code_sel, rate_sel and enable_sel go to both, while source_en enables the
test source of the selected channel alone, and the checkers read the
selected receiver's output. The other receiver's output is ignored and its
source stays off. In test mode enable_sel is held high, so a part is
screened whatever its enable pin, and outside test mode code_sel, rate_sel
and enable_sel follow their pins. The ports are listed in the table below.

| Port | Direction | Function |
|---|---|---|
| tclk | input | tester clock, 200 MHz |
| rst_n | input | asynchronous reset, active low |
| test_en | input | test mode when high |
| start | input | a rising edge begins a run |
| sweep | input | high: codes 0 to 7; low: the code on code[2:0] |
| code[2:0] | input | code under test, and the code in normal mode |
| rate[1:0] | input | rate setting in normal mode; 11 at start asks for the slow count |
| enable | input | receiver power-down pin in normal mode, low for off |
| channel | input | channel under test: 0 the first channel, 1 the pair |
| rx_data | input | limiter output of the first channel |
| rx_pair | input | limiter output of the pair |
| tx_bit | output | PRBS7 bit to the test sources of both channels |
| source_en[1:0] | output | test-source enable: bit 0 the first channel, bit 1 the pair |
| code_sel[2:0] | output | degeneration code of both channels |
| rate_sel[1:0] | output | rate setting of both channels, 00 in test mode except during the slow count |
| enable_sel | output | power-down pin of both channels, high in test mode |
| sdo | output | result frame, MSB first |
| done | output | high when the frame is ready |

The selected receiver output is sampled on both clock edges, each stream
through two flops, and each stream has its own checker. A checker fills its
7-bit history from the run's own samples, then locks after 16 bits in a row
that follow the PRBS7 recurrence from a history that is not all zero. Once
both have locked, each compares its stream with a PRBS7 generator that runs
on from its locked state, over the same 127 transmitted bits, one full
period, which starts on the second bit after the later lock. The
falling-edge sample is taken half a cycle after the rising one and may hold
the next bit, so its comparisons are delayed by one bit whenever its
generator is one step ahead. The code reports the smaller of the two
counts. A checker that has not locked within 381 bits (history included) is
left out, and a code on which neither locks reads 255. An output stuck low
or high, or inverted, therefore reads 255, since every prediction on an
inverted PRBS7 fails (the two inverted taps predict the true bit), and so
does an output whose errors come too often for 16 bits in a row to agree.
At 25 Mb/s the same rules apply to the slow bits.

The best code is the centre of the widest run of codes that share the
fewest errors, the higher run among equals, with a half-integer centre
rounded up. When the run ends, done rises and the 75-bit frame leaves on
sdo, MSB first, one bit per cycle. Bit k is on sdo from the rising edge k
cycles after the edge on which done rose, and is read on the falling edge
inside that cycle. sdo returns low after bit 74, and done stays high until
the next run begins or test_en falls. The frame's fields are listed in the
table below.

| Frame bits, in order sent | Field | Contents |
|---|---|---|
| 0 to 7 | count 0 | errors at code 0, MSB first |
| 8 to 15 | count 1 | errors at code 1 |
| 16 to 23 | count 2 | errors at code 2 |
| 24 to 31 | count 3 | errors at code 3 |
| 32 to 39 | count 4 | errors at code 4 |
| 40 to 47 | count 5 | errors at code 5 |
| 48 to 55 | count 6 | errors at code 6 |
| 56 to 63 | count 7 | errors at code 7 |
| 64 to 66 | best | best code, MSB first |
| 67 to 74 | slow | errors at 25 Mb/s on the best code (sweep) or the code under test, MSB first |

A count of 0 to 127 is the number of errors in the 127-bit window. A count
of 255 means that the code or the slow count was not measured or never
locked.

### 5.1 Tester timing

Every pin except rst_n, rx_data and rx_pair is sampled on the rising edge
of tclk, and the tester should change them near the falling edge. test_en
and start each pass a two-flop synchroniser. Edge 0 below is the rising
edge that first samples the pin high (or low), and edge n the n-th after
it. The table below gives the rules.

| Pin | Sampled | Rule |
|---|---|---|
| rst_n | asynchronously | Assertion clears every flop at once; release is re-timed by two rising edges. |
| test_en | rising edge, two flops | code_sel takes its register, rate_sel 00 and enable_sel high from edge 1, and tx_bit sends PRBS7 position 0 from edge 2, when the selected bit of source_en rises. When test_en falls, code_sel, rate_sel and enable_sel return to their pins and source_en falls at once, even with tclk stopped, and the logic goes idle on edge 2. |
| start | rising edge, two flops | A run begins on edge 2 after a rising edge of start in test mode. start must be high across at least one rising edge: one full cycle when it changes on the falling edge, two cycles when it is asynchronous. A start held high gives one run, a new rising edge during a run restarts it, and a start already high when test mode begins is ignored until it falls and rises again. |
| sweep, code[2:0], rate[1:0], channel | rising edge | All are sampled on edge 2 of start, so they must be steady from one cycle before start rises until three cycles after. They may change at any other time, and during a run they are ignored. |
| enable | not sampled | Reaches enable_sel outside test mode only. |
| rx_data, rx_pair | both edges | Asynchronous; only the selected one is sampled, and each edge's sample passes two flops before its checker. |

In test mode code_sel is driven by a register. Until the first run it
follows the code pins one cycle late, during a run it holds the code under
test, and after a run it keeps the last code measured (code 7 after a
sweep, the best code after a sweep with the slow count). The channel
register that picks the receiver output works in the same way, and each bit
of source_en is a flop set from it one cycle later and gated by test_en, so
that source_en never glitches. rate_sel comes from one flop in the same
way. A channel changed after a run therefore reaches source_en one cycle
after the next run begins, inside its settling wait. While test_en is low,
source_en is 00, and the sampling flops, the checkers and the counters hold
still.

A receiver whose enable pin is low is turned on when test mode begins.
start must then come at least 12.5 us after test_en rises, so that the
first sample falls 20 us after the receiver is turned on, its power-up time.

A code whose checkers lock cleanly takes 1690 cycles: the 1536-cycle wait
and one more cycle, 24 cycles of lock search, 128 of counting and one to
write the count. A code on which neither checker locks takes 1919. After
the last code, ranking takes 12 cycles. A clean slow count holds rate_sel
at 11 for 1226 cycles (two slow bits of wait, 24 of lock search and 127 of
counting, then two cycles to write the count) and one that never locks for
3072, and done rises one cycle after rate_sel falls. The settling wait of
the best code after a sweep takes 1537 cycles. Counted from edge 0 of
start, done rises on the edges in the table below, and the frame takes 75
cycles more, on either channel (tests/logic/tb_timing.sv in Icarus, at the
product's SETTLE).

| Run | Rate pins 00 to 10 | Rate pins 11 |
|---|---|---|
| single code, clean | 1704 (8.5 us) | 2931 (14.7 us) |
| sweep, clean | 13534 (67.7 us) | 16298 (81.5 us) |
| sweep, no code locks | 15366 (76.8 us) | 19976 (99.9 us) |

### 5.2 Test-mode benches

Three transients run a single-code run at code 4 through the receivers at
tt (the first channel's core extracted, every other block as schematic),
with the logic in d_cosim and every logic output,
rate_sel and enable_sel included, reaching the receiver through 200 ohm.
benches/testmode.sp (first channel) and benches/pair_testmode.sp (the pair)
hold the rate pins at 00 and simulate 9.35 us. benches/testmode_slow.sp holds
them at 11 on the first channel and simulates 15.2 us, to the end of the
frame, and its row testmode_slow holds the slow count. Its length is set by
the product's sequence (the 7.7 us settling wait, the code's own count,
then the 6.1 us slow count), so no switch that only a bench would use is
needed. The results in the run of section 1, where each ran on one core
beside the rest of the sign-off on 8 cores, are listed in the table below,
with the wall times of the 3072-cycle wait before it (commit ac36e56, 17
and 22.85 us simulated, on a machine about three quarters loaded).

| Bench | Code 4 count | Slow count | Wall time | Wall time, 3072-cycle wait |
|---|---|---|---|---|
| testmode | 0 | not made (255) | 12 min | 37.6 min |
| pair_testmode | 0 | not made (255) | 14 min | 43.1 min |
| testmode_slow | 0 | 0 | 15 min | 47.4 min |

## 6 Photodiode pair

winlux_pair (circuits/winlux_pair.spice) is a second receiver channel for a
pair of photodiodes, pdp lit by the data and pdn a masked twin beside it.
At 850 nm much of the light is absorbed below the junction, and its
carriers diffuse back into both diodes alike over nanoseconds. The pair
amplifies the difference of the two currents, so that slow tail, and any
disturbance common to both inputs, cancels. winlux_analog is unchanged.

```
 pdp (data + ambient + tail) --+-- pairtia --Cc--> degen --Ca--+
   pairloop, pairsrc outp -----+                                s2d --> limiter --> rx_data
 pdn (ambient + tail) ---------+-- pairtia --Cc--> degen --Ca--+
   pairloop, pairsrc outn -----+               (pairac: one bias node, 1 Mohm to each gate)
        winlux_pairbias feeds every block, winlux_testref the test source,
        two winlux_fesupply cells in parallel filter vdda for each TIA
```

Each input has its own TIA and DC loop, because the ambient light on the
two diodes differs. Both degenerated stages are winlux_degen and take the
same code bits, so both paths have the same response at every code.
winlux_pairac couples their outputs into the s2d through 2 pF MIM
capacitors and biases both s2d gates from one node through 1 Mohm each, so
the DC difference of the two separately biased stages never reaches the
s2d. The masked path takes the place of the low-pass reference, and the
rate setting switches the resistance of these two couplings as it does
the first channel's low-pass reference (section 3.1). The s2d and
the limiter are the first channel's cells, and winlux_pairbias is the
pair's own bias cell.

Only the fast 70% of the light survives the cancellation, and every noise
source of the front end appears twice at the s2d. The pair's front end is
therefore quieter than the first channel's, as listed in the table below.

| Block | First channel | Pair, each path |
|---|---|---|
| TIA core | 6 fingers of 2 um | 12 fingers of 2 um |
| TIA feedback and load resistors | RF 12 kohm, RL 3 kohm | RF 18 kohm, RL 1.5 kohm |
| TIA supply filter | 50 ohm, 20 pF | 25 ohm, 40 pF per TIA |
| DC-loop sink | lvt 20 um on 4 kohm | lvt 20 um on 7 kohm |
| DC-loop integrator | 10 pF | 5.6 pF |
| DC-loop OTA gm set by | 52 kohm | 75 kohm |

Both TIA cores are built from the replica's own 2 um fingers, because
a single wide device has a lower threshold than the DC loop's replica and
left the loop resting on its start-up clamp at zero ambient (design note
28). Both loops take their skew from a 5k/95k tap of the replica, about
44 mV at tt, and run their OTA from a weak-inversion constant-gm core of
their own (design note 33).

The pair's bench photodiodes each have 300 fF, 1 nA of dark current and
their own ambient of 0 to 50 uA. pdp gets the data as 70% fast current and
30% through a first-order lag of 5 ns, and pdn gets the lagged part alone.
The lag is a VCCS into a capacitor in the bench, so it adds no noise. The
pair's noise is referred to the whole photocurrent on pdp, of which only
the fast part reaches the s2d.

The table below gives the pair's rows, all project rows of
signoff/winlux.toml, from the whole run of section 1 (commit af600ce).
Every cell of the pair is simulated from its schematic.

| Row | Limit | Worst | Where |
|---|---|---|---|
| pair_prbs_typical: bit errors, 20 uA pp on pdp, 200 Mb/s, code 4, 50 uA on pdp and pdn | 0 | 0 | tt, 50 uA on pdn |
| pair_prbs_corners: the same, and with 0 uA on pdn | 0 | 0 | all five |
| pair_prbs_mismatch: the same over 10 samples, both pdn ambients | 0 | 0 | tt, 0 uA on pdn |
| pair_ambient_shift: each input, 0 to 50 uA on it | at most 10 mV | 2.8 mV | ss_hot |
| pair_ambient_cold_mismatch: 40 samples, mean plus three sigma | at most 10 mV | 2.485 mV | ss_cold, 3sigma of 40 samples |
| pair_sink_standing: smaller sink current at zero ambient | at least 2 uA | 12.42 uA | ss_hot |
| pair_sink_cold_mismatch: 40 samples, mean less three sigma | at least 2 uA | 11.61 uA | ss_cold, 3sigma of 40 samples |
| pair_noise: code 7, to 375 MHz, over the transimpedance from the whole photocurrent on pdp | at most 120 nA | 109.1 nA | ff_hot, 50 uA |
| pair_test_current: steered current, 40 samples, mean plus three sigma | at most 7 uA | 4.996 uA | ff_cold, 3sigma of 40 samples |
| pair_test_current_crossed: passives and supply crossed against the devices | at most 7 uA | 6.132 uA | ss_cold |
| pair_test_current_crossed_mismatch: the same, 40 samples, mean plus three sigma | at most 7 uA | 6.466 uA | ss_cold, 3sigma of 40 samples |
| pair_testmode: test-mode errors at code 4, channel high, logic in d_cosim | 0 | 0 | tt |
| pair_power: supply power, receiving at 200 Mb/s | at most 6 mW | 5.027 mW | tt |
| pair_input_match: difference of the pdp and pdn input capacitances | at most 5% | 0.01% | ff_hot |
| pair_tia_stability: TIA loop phase margin | at least 45 deg | 96.65 deg | ff_cold, 0 uA |
| pair_dcloop_stability: DC loop phase margin | at least 60 deg | 83.58 deg | ff_hot, 50 uA |
| pair_startup: 1 us and 10 ms ramps, test_en low, rate_sel 00 and 11 | at most 20 us | 15.86 us | ss_cold, 50 uA |
| pair_cid_full_rate: bit errors, runs of 15, 200 Mb/s, rate_sel 00 | 0 | 0 | all five |
| pair_cid_full_rate_eye: s2d eye on the same pattern | at least 60 mV | 117.9 mV | ff_cold |
| pair_cid_low_rate: bit errors, runs of 15, 25 Mb/s, rate_sel 11 | 0 | 0 | all five |
| pair_cid_low_rate_eye: s2d eye on the same pattern | at least 60 mV | 113.2 mV | ff_cold |
| pair_ambient_ramp: bit errors at 200 Mb/s through 2 uA/us ramps on pdp | 0 | 0 | all five |
| pair_pd_current: supply current with enable low, dark | at most 1 uA | 0.1007 uA | ff_hot |
| pair_pd_clamp: rise of pdp or pdn above vdda | at most 300 mV | 0 mV | all five, 0 and 50 uA |
| pair_pd_floor: dip of pdp or pdn below vss | at most 1 mV | 0.0429 mV | ff_cold, 0 uA |
| pair_pd_wake: enable rising to settled bias and both inputs | at most 20 us | 15.98 us | ss_cold, 50 uA |

The s2d eye at 200 Mb/s is 124 to 151 mV over the corners and both pdn
ambients, and the error-free window at least 0.92 UI, with a latency of
1.27 to 1.75 ns from photocurrent to rx_data (run on 4055d39). Each input
presents 130 to 155 fF of its own at 10 MHz in normal mode (bench
pair_input, without the photodiode's 300 fF). The behavioural model covers
the first channel only.

In test mode winlux_pairsrc steers 2/3 of winlux_testref's output into pdp
while tx_bit is high and into pdn while it is low, so both inputs carry the
same mean and each loop holds a constant sink current. The differential
swing is twice the steered current, 8.6 uA pp at tt (`signoff sim
signoff/winlux.toml pair_bias --corner tt`, schematic), against the fast
14 uA pp that 20 uA pp of light leaves, so the screen is harder than the
receiving case. With test_en low both steering gates are held at vdda and
the source is switched off, so neither input sees its inner nodes, and the
two steering devices are drawn alike.

The pair's start-up bench ramps the supplies with test_en low only. With
test_en high the source steers its current into one input, whose loop then
settles to another sink current than with test_en low, and the bench's
post requires every record to end in the same state. Start-up with
test_en high is therefore not simulated for the pair.

## 7 Contents

The repository is organised by view. The table below gives the folders.

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, plus winlux_core, winlux_analog and winlux_pair |
| layout/ | winlux_core.py, the drawn core, and the picture generator |
| rtl/ | winlux_test.sv, the test logic |
| benches/ | ngspice decks, one per bench, and generated stimulus in benches/stimulus |
| winlux/ | Python: stimulus generator, the measurements that the benches call, the behavioural model (model.py, its block runs in modelruns.py) and the command benches |
| flow/ | ORFS configuration, constraints, routing layers and the per-corner timing script of winlux_test |
| signoff/ | sign-off configurations (whole receiver, drawn core, crossed corners), the locked limits and the pending list |
| tests/ | pytest tests, Icarus benches of the logic, a d_cosim smoke deck, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design review table, design notes, the generators of the datasheet's tables and plots |
| corners/ | crossed corners, run by hand with `make crossed` |

The blocks and their ports are listed in the table below.

| Cell | Ports |
|---|---|
| winlux_tia | vdda vss in out fb ib |
| winlux_dcloop | vdda vss sense sink ib fast1 fast2 fast3 start on off clamp |
| winlux_degen | vdda vss in out code0 code1 code2 ib slow1 slow2 slow3 |
| winlux_lpf | vdda vss in out slow1 slow2 slow3 |
| winlux_s2d | vdda vss inp inm outp outn ib |
| winlux_limiter | vdda vddd vss inp inm out ib on |
| winlux_testsrc | vdda vddd vss out dump en bit ib |
| winlux_bias | vdda vss ib_tia ib_dcloop ib_degen ib_s2d ib_lim ib_testref ib_rate on off |
| winlux_rate | vdda vss rate_sel0 rate_sel1 ib fast1 fast2 fast3 slow1 slow2 slow3 start on |
| winlux_testref | vdda vss ib out on off |
| winlux_fesupply | vdda vss vfe off |
| winlux_power | vdda vss enable on off clamp |
| winlux_core | vdda vfe vss pd fb tiaout outp outn code0 code1 code2 ib_tia ib_degen ib_s2d slow1 slow2 slow3 |
| winlux_analog | vdda vddd vss pd enable code_sel0 code_sel1 code_sel2 rate_sel0 rate_sel1 test_en tx_bit rx_data |
| winlux_pairtia | vdda vss in out fb ib |
| winlux_pairloop | vdda vss sense sink ib fast1 fast2 fast3 start on off clamp |
| winlux_pairac | vdda vss inp inn outp outn cm slow1 slow2 slow3 |
| winlux_pairsrc | vdda vddd vss outp outn en bit ib |
| winlux_pairbias | vdda vss ib_tiap ib_tian ib_loopp ib_loopn ib_degenp ib_degenn ib_s2d ib_lim ib_testref ib_cm ib_rate on off |
| winlux_pair | vdda vddd vss pdp pdn enable code_sel0 code_sel1 code_sel2 rate_sel0 rate_sel1 test_en tx_bit rx_data |
| winlux_test | tclk rst_n test_en start sweep code[2:0] rate[1:0] enable channel rx_data rx_pair tx_bit source_en[1:0] code_sel[2:0] rate_sel[1:0] enable_sel sdo done |

Each ib input takes 10 uA (at tt) from winlux_bias into an NMOS diode. The
exceptions are winlux_testref, whose ib pin gives 20 uA into a sink of
winlux_bias, and the test sources, whose ib pin is a sink of about 8.5 uA
into winlux_testref. winlux_pairbias feeds the pair in the same way, and
its ib_cm output sinks 10 uA from the s2d bias node of winlux_pairac. The
on, off and clamp pins take winlux_power's lines of the same names, each
a gate on vdda (section 3.2).
