Winlux test logic in d_cosim, single-code loop-back
* ---------------------------------------------------------------------------
* winlux_test_cosim.spice    d_cosim smoke run of the test logic
* ---------------------------------------------------------------------------
* Run from the folder that holds winlux_test.vvp, compiled by
*   iverilog -g2012 -s winlux_test -Pwinlux_test.SETTLE=512 -o winlux_test.vvp
*   rtl/winlux_test.sv
* The short settling wait keeps this run, with its 25 Mb/s count, within
* 10.2 us.

.param vddd   = 1.8
.param period = 5n
.param edge   = 100p

* ---------------------------------------------------------------------------
* Tester pins
* ---------------------------------------------------------------------------
* Inputs change near the falling edge of tclk, and start covers exactly one
* rising edge (at 106.05 ns).
vtclk   tclk_s    0 pulse(0 {vddd} 1n {edge} {edge} {period/2 - edge} {period})
vrst    rst_s     0 pwl(0 0 20n 0 {20n + edge} {vddd})
vtest   test_s    0 pwl(0 0 40n 0 {40n + edge} {vddd})
vstart  start_s   0 pwl(0 0 103.5n 0 {103.5n + edge} {vddd} 108.5n {vddd} {108.5n + edge} 0)
vsweep  sweep_s   0 0
vcode2  code2_s   0 {vddd}
vcode1  code1_s   0 {vddd}
vcode0  code0_s   0 0
vrate1  rate1_s   0 {vddd}
vrate0  rate0_s   0 {vddd}
venab   enab_s    0 0
vchan   chan_s    0 0

* Source impedance and pin load
rtclk   tclk_s    tclk    50
rrst    rst_s     rst_n   50
rtest   test_s    test_en 50
rstart  start_s   start   50
rsweep  sweep_s   sweep   50
rcode2  code2_s   code2   50
rcode1  code1_s   code1   50
rcode0  code0_s   code0   50
rrate1  rate1_s   rate1   50
rrate0  rate0_s   rate0   50
renab   enab_s    enable  50
rchan   chan_s    channel 50
ctclk   tclk      0       20f
crst    rst_n     0       20f
ctest   test_en   0       20f
cstart  start     0       20f
csweep  sweep     0       20f
ccode2  code2     0       20f
ccode1  code1     0       20f
ccode0  code0     0       20f
crate1  rate1     0       20f
crate0  rate0     0       20f
cenab   enable    0       20f
cchan   channel   0       20f

* ---------------------------------------------------------------------------
* Loop-back
* ---------------------------------------------------------------------------
rloop   tx_bit    rx_data 1k
cloop   rx_data   0       100f

* The pair's input is held low, so reading it would lock on no code
rpair   rx_pair   0       1k
cpair   rx_pair   0       20f

* ---------------------------------------------------------------------------
* Logic
* ---------------------------------------------------------------------------
* Vector order follows the module ports, inputs then outputs, and a bus
* enters MSB first.
ain  [tclk rst_n test_en start sweep code2 code1 code0 rate1 rate0 enable channel rx_data
+     rx_pair]
+    [d_tclk d_rst_n d_test_en d_start d_sweep d_code2 d_code1 d_code0 d_rate1 d_rate0
+     d_enable d_channel d_rx_data d_rx_pair]
+    to_logic
alogic [d_tclk d_rst_n d_test_en d_start d_sweep d_code2 d_code1 d_code0 d_rate1 d_rate0
+       d_enable d_channel d_rx_data d_rx_pair]
+      [d_tx_bit d_source1 d_source0 d_sel2 d_sel1 d_sel0 d_rsel1 d_rsel0 d_enable_sel d_sdo
+       d_done]
+      winlux_test
aout [d_tx_bit d_source1 d_source0 d_sel2 d_sel1 d_sel0 d_rsel1 d_rsel0 d_enable_sel d_sdo
+     d_done]
+    [tx_bit source1 source0 sel2 sel1 sel0 rsel1 rsel0 enable_sel sdo done]
+    to_analog

.model to_logic    adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model winlux_test d_cosim simulation="ivlng" sim_args=["winlux_test.vvp"] delay=10p
.model to_analog   dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p

cdone   done      0       20f
csdo    sdo       0       20f
csrc1   source1   0       20f
csrc0   source0   0       20f
crsel1  rsel1     0       20f
crsel0  rsel0     0       20f
censel  enable_sel 0      20f

* ---------------------------------------------------------------------------
* Run and frame read-out
* ---------------------------------------------------------------------------
.control
set num_threads=1
tran 20p 10.2u

* A failed meas leaves t_done at zero
let t_done = 0
meas tran t_done when v(done)=0.9 rise=1
if t_done < 1n
  echo FAIL winlux_test_cosim (done never rose)
  quit 1
end

* Frame bit j is taken at the falling edge inside the j-th cycle after the
* rising tclk edge on which done rose.
let first_edge = 1.05e-9
let rise_index = floor((t_done - first_edge) / 5e-9)
let frame = vector(75) * 0
let j = 0
while j < 75
  let sample_time = first_edge + (rise_index + j) * 5e-9 + 2.5e-9
  meas tran level find v(sdo) at=$&sample_time
  if level > 0.9
    let frame[j] = 1
  end
  let j = j + 1
end

let counts = vector(8) * 0
let bad = 0
let i = 0
while i < 8
  let b = 0
  while b < 8
    let counts[i] = counts[i] + frame[8 * i + b] * 2^(7 - b)
    let b = b + 1
  end
  if i = 6
    if counts[i] ne 0
      let bad = bad + 1
    end
  else
    if counts[i] ne 255
      let bad = bad + 1
    end
  end
  let i = i + 1
end
let best = 4 * frame[64] + 2 * frame[65] + frame[66]
if best ne 6
  let bad = bad + 1
end
let slow = 0
let b = 0
while b < 8
  let slow = slow + frame[67 + b] * 2^(7 - b)
  let b = b + 1
end
if slow ne 0
  let bad = bad + 1
end

* rate_sel at 11 during the slow count only, enable_sel high in test mode
meas tran rsel_fast find v(rsel1) at=2u
meas tran rsel_slow find v(rsel0) at=6u
meas tran rsel_after find v(rsel1) at=10u
meas tran powered find v(enable_sel) at=6u
if rsel_fast > 0.9 | rsel_slow < 0.9 | rsel_after > 0.9 | powered < 0.9
  let bad = bad + 1
end

meas tran sel2 find v(sel2) at=2u
meas tran sel1 find v(sel1) at=2u
meas tran sel0 find v(sel0) at=2u
if sel2 < 0.9 | sel1 < 0.9 | sel0 > 0.9
  let bad = bad + 1
end
meas tran source1 find v(source1) at=2u
meas tran source0 find v(source0) at=2u
if source1 > 0.9 | source0 < 0.9
  let bad = bad + 1
end

echo done rose at $&t_done s
echo counts $&counts
echo best code $&best
echo slow count $&slow
if bad = 0
  echo PASS winlux_test_cosim
else
  echo FAIL winlux_test_cosim ($&bad mismatches)
  quit 1
end
quit 0
.endc

.end
