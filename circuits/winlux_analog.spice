* ---------------------------------------------------------------------------
* winlux_analog.spice    Winlux analog top level
* ---------------------------------------------------------------------------
* The capacitors named cw* are estimated wire loads, not devices. The test
* current is dumped to vss while tx_bit is low.

.subckt winlux_analog vdda vddd vss pd enable code_sel0 code_sel1 code_sel2 rate_sel0 rate_sel1 test_en tx_bit
+ rx_data

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------
xpwr   vdda  vss   enable on    off   clamp                         winlux_power
xbias  vdda  vss   ib_tia ib_dcloop ib_degen ib_s2d ib_lim ib_testref ib_rate on off
+                                                                   winlux_bias
xrate  vdda  vss   rate_sel0 rate_sel1 ib_rate fast1 fast2 fast3 slow1 slow2 slow3 start on
+                                                                   winlux_rate
xtref  vdda  vss   ib_testref ib_test on off                        winlux_testref
xfe    vdda  vss   vfe   off                                         winlux_fesupply
xcore  vdda  vfe   vss   pd    tiaout tiaout s2dp s2dn code_sel0 code_sel1 code_sel2
+      ib_tia ib_degen ib_s2d slow1 slow2 slow3                 winlux_core
xloop  vdda  vss   pd    pd    ib_dcloop fast1 fast2 fast3 start on off clamp
+                                                                   winlux_dcloop
xlim   vdda  vddd  vss   s2dp  s2dn  rx_data ib_lim on               winlux_limiter
xtest  vdda  vddd  vss   pd    vss   test_en tx_bit ib_test          winlux_testsrc

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cwpd   pd        vss  20f
cwrx   rx_data   vss  10f
cwk0   code_sel0 vss  15f
cwk1   code_sel1 vss  15f
cwk2   code_sel2 vss  15f
cwr0   rate_sel0 vss  15f
cwr1   rate_sel1 vss  15f
cwen   test_en   vss  10f
cwtx   tx_bit    vss  10f
cwb1   ib_tia    vss  20f
cwb2   ib_dcloop vss  20f
cwb3   ib_degen  vss  20f
cwb4   ib_s2d    vss  20f
cwb5   ib_lim    vss  20f
cwb6   ib_test   vss  20f
cwb7   ib_testref vss 20f
cwb8   ib_rate   vss  20f

.ends winlux_analog
