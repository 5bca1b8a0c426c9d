* ---------------------------------------------------------------------------
* winlux_pair.spice    Receiver channel for a differential photodiode pair
* ---------------------------------------------------------------------------
* pdp is lit by the data and pdn is its masked twin. Each input has its own
* TIA and DC loop, and both degenerated stages take the same code bits. The
* capacitors named cw* are estimated wire loads, not devices.

.subckt winlux_pair vdda vddd vss pdp pdn enable code_sel0 code_sel1 code_sel2 rate_sel0 rate_sel1 test_en tx_bit
+ rx_data

* ---------------------------------------------------------------------------
* Bias and supplies
* ---------------------------------------------------------------------------
xbias  vdda  vss   ib_tiap ib_tian ib_loopp ib_loopn ib_degenp ib_degenn ib_s2d ib_lim
+      ib_testref cm ib_rate on off                                  winlux_pairbias
xpwr   vdda  vss   enable on    off   clamp                         winlux_power
xrate  vdda  vss   rate_sel0 rate_sel1 ib_rate fast1 fast2 fast3 slow1 slow2 slow3 start on
+                                                                   winlux_rate
xtref  vdda  vss   ib_testref ib_test on off                        winlux_testref
* Each TIA has its own supply filter of two cells in parallel (25 ohm,
* 40 pF), as the pair's cores draw twice the first channel's current.
xfep1  vdda  vss   vfep  off                                        winlux_fesupply
xfep2  vdda  vss   vfep  off                                        winlux_fesupply
xfen1  vdda  vss   vfen  off                                        winlux_fesupply
xfen2  vdda  vss   vfen  off                                        winlux_fesupply

* ---------------------------------------------------------------------------
* Lit path
* ---------------------------------------------------------------------------
xtiap  vfep  vss   pdp   tiap  tiap  ib_tiap                         winlux_pairtia
xloopp vdda  vss   pdp   pdp   ib_loopp fast1 fast2 fast3 start on off clamp
+                                                                   winlux_pairloop
xdgp   vdda  vss   tiap  dgp   code_sel0 code_sel1 code_sel2 ib_degenp slow1 slow2 slow3
+                                                                   winlux_degen

* ---------------------------------------------------------------------------
* Masked path
* ---------------------------------------------------------------------------
xtian  vfen  vss   pdn   tian  tian  ib_tian                         winlux_pairtia
xloopn vdda  vss   pdn   pdn   ib_loopn fast1 fast2 fast3 start on off clamp
+                                                                   winlux_pairloop
xdgn   vdda  vss   tian  dgn   code_sel0 code_sel1 code_sel2 ib_degenn slow1 slow2 slow3
+                                                                   winlux_degen

* ---------------------------------------------------------------------------
* Difference, limiter and test source
* ---------------------------------------------------------------------------
xac    vdda  vss   dgp   dgn   s2dinp s2dinn cm slow1 slow2 slow3    winlux_pairac
xs2d   vdda  vss   s2dinp s2dinn s2dp s2dn ib_s2d                    winlux_s2d
xlim   vdda  vddd  vss   s2dp  s2dn  rx_data ib_lim on               winlux_limiter
xtest  vdda  vddd  vss   pdp   pdn   test_en tx_bit ib_test          winlux_pairsrc

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cwpdp  pdp       vss  20f
cwpdn  pdn       vss  20f
cwdgp  dgp       vss  40f
cwdgn  dgn       vss  40f
cwinp  s2dinp    vss  10f
cwinn  s2dinn    vss  10f
cwrx   rx_data   vss  10f
cwk0   code_sel0 vss  30f
cwk1   code_sel1 vss  30f
cwk2   code_sel2 vss  30f
cwr0   rate_sel0 vss  15f
cwr1   rate_sel1 vss  15f
cwen   test_en   vss  10f
cwtx   tx_bit    vss  10f
cwb1   ib_tiap   vss  20f
cwb2   ib_tian   vss  20f
cwb3   ib_loopp  vss  20f
cwb4   ib_loopn  vss  20f
cwb5   ib_degenp vss  20f
cwb6   ib_degenn vss  20f
cwb7   ib_s2d    vss  20f
cwb8   ib_lim    vss  20f
cwb9   ib_test   vss  20f
cwb10  ib_testref vss 20f
cwcm   cm        vss  20f
cwb11  ib_rate   vss  20f

.ends winlux_pair
