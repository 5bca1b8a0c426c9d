pair_testmode: test-mode run of the photodiode pair at code 4 with the test logic in d_cosim
* ---------------------------------------------------------------------------
* pair_testmode.sp    Production test mode, photodiode pair and test logic
* ---------------------------------------------------------------------------
* The logic runs in Icarus from build/rtl/winlux_test.vvp (make rtl). No
* light reaches either photodiode: the test source alone drives the pair.
.include ../circuits/winlux_pair.spice

.param period = 5n
.param edge   = 100p

* ---------------------------------------------------------------------------
* Supplies and dark photodiodes, pdp lit and pdn masked
* ---------------------------------------------------------------------------
vdda   vdda  0     {vdd}
vddd   vddd  0     {vddd}
vpd    vpd   0     {vdd}
cpdp   vpd   pdp   300f
idarkp vpd   pdp   1n
cpdn   vpd   pdn   300f
idarkn vpd   pdn   1n

* ---------------------------------------------------------------------------
* Tester pins: 200 MHz clock, single-code run at code 4, pair selected
* ---------------------------------------------------------------------------
* Inputs change near the falling edge of tclk; start covers one rising edge.
vtclk  tclk_s  0   pulse(0 {vddd} 1n {edge} {edge} {period/2 - edge} {period})
vrst   rst_s   0   pwl(0 0 20n 0 {20n + edge} {vddd})
vtest  test_s  0   pwl(0 0 40n 0 {40n + edge} {vddd})
vstart start_s 0   pwl(0 0 103.5n 0 {103.5n + edge} {vddd} 108.5n {vddd} {108.5n + edge} 0)
vsweep sweep_s 0   0
vcode2 code2_s 0   {vddd}
vcode1 code1_s 0   0
vcode0 code0_s 0   0
vrate1 rate1_s 0   0
vrate0 rate0_s 0   0
venab  enab_s  0   {vddd}
vchan  chan_s  0   {vddd}
rtclk  tclk_s  tclk    50
rrst   rst_s   rst_n   50
rtest  test_s  test_en 50
rstart start_s start   50
rsweep sweep_s sweep   50
rcode2 code2_s code2   50
rcode1 code1_s code1   50
rcode0 code0_s code0   50
rrate1 rate1_s rate1   50
rrate0 rate0_s rate0   50
renab  enab_s  enable  50
rchan  chan_s  channel 50
ctclk  tclk    0       20f
crst   rst_n   0       20f
ctest  test_en 0       20f
cstart start   0       20f
csweep sweep   0       20f
ccode2 code2   0       20f
ccode1 code1   0       20f
ccode0 code0   0       20f
crate1 rate1   0       20f
crate0 rate0   0       20f
cenab  enable  0       20f
cchan  channel 0       20f

* ---------------------------------------------------------------------------
* Test logic, vectors in port order, buses MSB first
* ---------------------------------------------------------------------------
ain    [tclk rst_n test_en start sweep code2 code1 code0 rate1 rate0 enable channel rx_first rx]
+      [d_tclk d_rst_n d_test_en d_start d_sweep d_code2 d_code1 d_code0 d_rate1 d_rate0
+       d_enable d_channel d_rx_first d_rx]
+      to_logic
alogic [d_tclk d_rst_n d_test_en d_start d_sweep d_code2 d_code1 d_code0 d_rate1 d_rate0
+       d_enable d_channel d_rx_first d_rx]
+      [d_tx_bit d_source1 d_source0 d_sel2 d_sel1 d_sel0 d_rsel1 d_rsel0 d_enable_sel d_sdo
+       d_done]
+      winlux_test
aout   [d_tx_bit d_source1 d_source0 d_sel2 d_sel1 d_sel0 d_rsel1 d_rsel0 d_enable_sel d_sdo
+       d_done]
+      [tx_drv source1_drv source0_drv sel2_drv sel1_drv sel0_drv rsel1_drv rsel0_drv
+       enable_drv sdo done]
+      to_analog

.model to_logic    adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model winlux_test d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/winlux_test.vvp"] delay=10p
.model to_analog   dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p

* Logic outputs reach the receiver through a driver's resistance
rtx      tx_drv      txb    200
rsource1 source1_drv srcen  200
rsel2    sel2_drv    code2r 200
rsel1    sel1_drv    code1r 200
rsel0    sel0_drv    code0r 200
rrsel1   rsel1_drv   rsel1  200
rrsel0   rsel0_drv   rsel0  200
renable  enable_drv  pwr    200
csource0 source0_drv 0      20f
csdo     sdo         0      20f
cdone    done        0      20f

* The first channel's receiver input is held low, so a logic that read it in
* place of the pair's would find no lock and report 255.
rrxfirst rx_first    0      1k
crxfirst rx_first    0      20f

* ---------------------------------------------------------------------------
* Receiver
* ---------------------------------------------------------------------------
xdut   vdda  vddd  0     pdp   pdn   pwr    code0r code1r code2r rsel0 rsel1 srcen txb rx  winlux_pair
crx    rx    0     20f

* KLU keeps this run near 10 minutes
.options klu

.control
set wr_singlescale
set wr_vecnames
save v(tclk) v(done) v(sdo)
* Steps of up to 200 ps, 1/25 of a bit, keep the run inside the CI budget
tran 100p 9.35u 0 200p
wrdata testmode.txt v(tclk) v(done) v(sdo)
.endc
.end
