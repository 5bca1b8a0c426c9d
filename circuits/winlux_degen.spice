* ---------------------------------------------------------------------------
* winlux_degen.spice    Common-source stage with switched capacitive degeneration
* ---------------------------------------------------------------------------
* The zero 1/(2 pi RS Ceq) sits on the TIA pole at code 7 and moves out of
* band at code 0. The ib diode, with 12 x RS below it, is a 1/12 replica of
* the stage and biases its gate through 1 Mohm, so the coupling capacitor
* frees the stage from the TIA output level. The rate lines add R0, 2 R0 and
* 4 R0 to that resistor for 100, 50 and 25 Mb/s.

.subckt winlux_degen vdda vss in out code0 code1 code2 ib slow1 slow2 slow3

* ---------------------------------------------------------------------------
* Gate bias and coupling
* ---------------------------------------------------------------------------
xmrep  ib    ib    srep  vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 1/12 replica, 10 uA
xrrep  srep  vss   vss         sky130_fd_pr__res_high_po w=0.35 l=17.12                                    $ 12 x RS
xrb1   ib    nb1   vss         sky130_fd_pr__res_high_po w=0.35 l=4000                                     $ 4 R0, in at 25 Mb/s
xrb2   nb1   nb2   vss         sky130_fd_pr__res_high_po w=0.35 l=2000                                     $ 2 R0, in at 50 and 25 Mb/s
xrb3   nb2   nb3   vss         sky130_fd_pr__res_high_po w=0.35 l=1000                                     $ R0, in below 200 Mb/s
xrbias nb3   gate  vss         sky130_fd_pr__res_high_po w=0.35 l=1004                                     $ R0 1 Mohm, 2 us with Cc
xcc    in    gate              sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47                                  $ Cc 2 pF, bottom plate off tiaout

* Bypass switches. The string sits near 0.95 V, where a standard PMOS is
* 1.7 Mohm and an lvt NMOS 3 Mohm at ss_cold, so these are lvt PMOS.
xms4   ib    slow1 nb1   vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29  pd=2.58  ps=2.58   $ 20 kohm at ss_cold
xms5   nb1   slow2 nb2   vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29  pd=2.58  ps=2.58
xms6   nb2   slow3 nb3   vdda  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29  pd=2.58  ps=2.58

* ---------------------------------------------------------------------------
* Stage
* ---------------------------------------------------------------------------
xmampa  out   gate  src   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ twelve 2 um fingers, 120 uA, gm RS about 3
xmampb  out   gate  src   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmampc  out   gate  src   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmampd  out   gate  src   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmampe  out   gate  src   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmampf  out   gate  src   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmampg  out   gate  src   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmamph  out   gate  src   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmampi  out   gate  src   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmampj  out   gate  src   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmampk  out   gate  src   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmampl  out   gate  src   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xrs    src   vss   vss         sky130_fd_pr__res_high_po w=1 l=3.47                                        $ RS 1.5 kohm
xrd    vdda  out   vss         sky130_fd_pr__res_high_po w=1 l=3.78                                        $ RD 1.6 kohm, gain 0.8

* ---------------------------------------------------------------------------
* Degeneration array, 50 fF units
* ---------------------------------------------------------------------------
* Top plates face the source, bottom plates face the switches. Each switch
* is scaled with its capacitance, so every branch has the same time constant.
xcf1   src   vss               sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85                                    $ fixed 100 fF
xcf2   src   vss               sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc0a   src   bot0              sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85                                    $ bit 0, 50 fF
xc1a   src   bot1              sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85                                    $ bit 1, 100 fF
xc1b   src   bot1              sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2a   src   bot2              sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85                                    $ bit 2, 200 fF
xc2b   src   bot2              sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2c   src   bot2              sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2d   src   bot2              sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xms0   bot0  code0 vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ switch per unit, under 50 ps
xms1a  bot1  code1 vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2 um fingers, as drawn
xms1b  bot1  code1 vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xms2a  bot2  code2 vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xms2b  bot2  code2 vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xms2c  bot2  code2 vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xms2d  bot2  code2 vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

.ends winlux_degen
