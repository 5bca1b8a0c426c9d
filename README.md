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
PRBS7 checker in SystemVerilog.

```
             vpd (photodiode cathode, held at vdda in the benches)
               |
          photodiode (300 fF, dark current)
               | pd
   +-----------+---------------------------------------------+
   |           |                                             |
 testsrc      tia --Cc--> degen --------> s2d --------> limiter --> rx_data
 (steered)    (RF 12k)    (RS || Ceq,     (+ lpf          (hysteresis)
   ^           |           code_sel[2:0])   reference)         |
   |         dcloop (OTA integrator, NMOS sink on pd)          |
   |                                                           v
   +---- tx_bit, code_sel[2:0] ---- winlux_test (SystemVerilog, tclk 200 MHz)
                  winlux_bias feeds every analog block, winlux_testref the test source
```

## 1 Results

The table below gives the worst value of each row of the specification over
the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot), both ambients where
the row asks for them, and 10 mismatch samples where the row has samples.
Every figure is from the schematic, simulated in ngspice by the run
`signoff run signoff/winlux.toml` (table in build/signoff/winlux/spec/table.md).
No layout has been drawn yet.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| prbs_typical: bit errors, 20 uA pp on 50 uA, 200 Mb/s | 0 | 0 | tt | schematic |
| prbs_corners: the same at every corner | 0 | 0 | all five | schematic |
| prbs_mismatch: the same over 10 samples | 0 | 0 | tt | schematic |
| bw_top: bandwidth at code 7 | at least 250 MHz | 564 MHz | ss_hot | schematic |
| bw_rise: smallest rise from one code to the next | at least 0 | 14.7 MHz | ff_hot, 50 uA | schematic |
| bw_ratio: code 7 over code 0 | at least 1.5 | 2.42 | ff_hot | schematic |
| zt_min: differential transimpedance at 10 MHz | at least 66 dBohm | 76.7 dBohm | ff_hot | schematic |
| noise: input-referred, code 7, to 375 MHz | at most 120 nA | 86.9 nA | ss_hot, 50 uA | schematic |
| ambient_shift: TIA input, 0 to 50 uA | at most 10 mV | 3.96 mV | ss_hot | schematic |
| ambient_mismatch: the same over 10 samples | at most 10 mV | 3.50 mV | tt | schematic |
| p1db: input 1-dB compression on 50 uA | at least 40 uA pp | 64.0 uA pp | ss_cold | schematic |
| power: supply power, receiving at 200 Mb/s | at most 12.5 mW | 2.86 mW | tt | schematic |
| tia_stability: TIA loop phase margin | at least 45 deg | 88.8 deg | ss_cold, 50 uA | schematic |
| dcloop_stability: DC loop phase margin | at least 60 deg | 90.1 deg | ff_hot, 50 uA | schematic |
| startup: 1 us and 10 ms ramps to settled | at most 20 us | 11.8 us | ff_hot | schematic |
| testmode: test-mode errors at code 4 | 0 | 0 | tt | schematic |

The chain bench also prints the eye opening of the s2d output at the
sampling point. The same run gave 118 to 159 mV over the corners and 134 to
143 mV over the mismatch samples, with a latency from photocurrent to
rx_data of 0.85 to 1.2 ns. The p1db figure is a lower bound of 100 uA pp
(the largest amplitude swept) at every corner but ss_cold.

The power figure is the analog supplies (vdda and vddd) in normal mode. The
test logic is idle then, and its power is not simulated.

The same run also judges the project's own rows from the design review
(doc/design_review.rst). The table below lists them.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| prbs_low_rate: bit errors at 50 Mb/s | 0 | 0 | all five | schematic |
| tia_damping: Q of the TIA pole pair | at most 0.5 | 0.457 | ss_cold | schematic |
| s2d_linear: s2d input range within 1 dB | at least 0.45 V pp | 0.684 V pp | ff_cold | schematic |
| sink_standing: DC-loop sink current at zero ambient | at least 2 uA | 6.85 uA | ss_cold | schematic |
| sink_mismatch: the same over 10 samples | at least 2 uA | 5.33 uA | tt | schematic |
| test_current: test-current amplitude | at most 20 uA | 19.1 uA | ff_hot | schematic |

Five repairs from the design review changed the test-current reference,
the DC loop and four benches after that run (doc/design_notes.rst, notes 14
to 18). The rows that moved were simulated again, one bench at a time, with
`signoff sim signoff/winlux.toml BENCH --corner CORNER` at the five corners
and with `--samples 40` where a row has 40 samples. The table below gives
their worst values from those runs (schematic); the whole `signoff run` has
not been repeated since.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| p1db: sine now on top of the 50 uA ambient | at least 40 uA pp | 64.5 uA pp | ss_cold | schematic |
| dcloop_stability | at least 60 deg | 89.5 deg | ff_hot, 50 uA | schematic |
| startup: now also with test_en high | at most 20 us | 16.2 us | ss_cold, 50 uA | schematic |
| noise | at most 120 nA | 86.6 nA | ss_hot, 50 uA | schematic |
| ambient_shift | at most 10 mV | 3.10 mV | ss_hot | schematic |
| power | at most 12.5 mW | 3.08 mW | tt | schematic |
| sink_standing | at least 2 uA | 9.08 uA | ss_cold | schematic |
| sink_cold_mismatch: 40 samples, mean less three sigma | at least 2 uA | 5.04 uA | ss_cold | schematic |
| ambient_cold_mismatch: 40 samples, mean plus three sigma | at most 10 mV | 4.85 mV | ss_cold | schematic |
| test_current | at most 20 uA | 18.65 uA | ff_cold | schematic |
| test_current_mismatch: 40 samples, mean plus three sigma | at most 20 uA | 19.54 uA | ff_cold | schematic |

Rows not yet met, and parts of the specification not yet built, stand in
`signoff/pending`: the logic bench, the logic reset row, the logic flow, the
behavioural model and its agreement, the layout, the datasheet, the second
channel and the planted faults.

## 2 Running

The main job runs the whole receiver on PRBS7 at typical and prints its bit
errors, latency and eye opening:

```
make chain
```

The tests run the unit tests of the measurement code and the logic, then the
whole sign-off:

```
make test
```

Both need `signoff`, the project's sign-off command, on the PATH, with
ngspice 45, Icarus Verilog 13, Yosys and Python 3 with numpy and pytest. The
last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

## 3 Test mode

With test_en high, winlux_test sends PRBS7 (x^7 + x^6 + 1) on tx_bit at the
tester's 200 MHz clock, and the test source steers its current into pd for
each one (17.1 uA at tt and 16.2 to 18.6 uA over the corners, schematic,
`signoff sim signoff/winlux.toml bias --corner CORNER`). A start pulse samples the code pins, waits 512 cycles for the
chain to settle, then checks rx_data. Two checkers run, one on samples taken
at each clock edge, and the code reports the smaller count. Each checker
locks after 16 bits that follow the PRBS7 recurrence from a register that is
not all zero, then counts mismatches against a free-running PRBS7 generator
over exactly 127 bits. A checker that does not lock within 381 bits reports
255, so an output stuck low or high never passes. Unmeasured codes read 255.

When the run ends, done rises and the 67-bit frame leaves on sdo, MSB first,
one bit per cycle from the edge on which done rose: the eight 8-bit counts,
code 0 first, then the 3-bit best code. The best code is the centre of the
widest run of codes that share the fewest errors, the higher run among
equals, with a half-integer centre rounded up. The eight-code sweep is not
built yet, so sweep high behaves as sweep low.

## 4 Contents

The repository is organised by view. The table below gives the folders.

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, plus winlux_core and winlux_analog |
| rtl/ | winlux_test.sv, the test logic |
| benches/ | ngspice decks, one per bench, and generated stimulus in benches/stimulus |
| winlux/ | Python: stimulus generator and the measurements that the benches call |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, Icarus benches of the logic, a d_cosim smoke deck |
| doc/ | design review table and design notes |

The blocks and their ports are listed in the table below.

| Cell | Ports |
|---|---|
| winlux_tia | vdda vss in out fb ib |
| winlux_dcloop | vdda vss sense sink ib |
| winlux_degen | vdda vss in out code0 code1 code2 ib |
| winlux_lpf | vss in out |
| winlux_s2d | vdda vss inp inm outp outn ib |
| winlux_limiter | vdda vddd vss inp inm out ib |
| winlux_testsrc | vdda vddd vss out dump en bit ib |
| winlux_bias | vdda vss ib_tia ib_dcloop ib_degen ib_s2d ib_lim ib_testref |
| winlux_testref | vdda vss ib out |
| winlux_core | vdda vss pd outp outn code0 code1 code2 ib_tia ib_degen ib_s2d |
| winlux_analog | vdda vddd vss pd code_sel0 code_sel1 code_sel2 test_en tx_bit rx_data |
| winlux_test | tclk rst_n test_en start sweep code[2:0] rx_data tx_bit code_sel[2:0] sdo done |

Each ib input takes 10 uA (at tt) from winlux_bias into an NMOS diode. The
exceptions are winlux_testref, whose ib pin gives 20 uA into a sink of
winlux_bias, and the test source, whose ib pin is a sink of about 8.5 uA
into winlux_testref.
