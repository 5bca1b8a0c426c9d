* ---------------------------------------------------------------------------
* winlux_dcloop.spice    Ambient-light DC-compensation loop
* ---------------------------------------------------------------------------
* The OTA integrates sense (pd through a res_high_po) against a tap of a
* half-scale replica of the TIA core and drives the degenerated NMOS sink on
* pd. The tap sits vref/20 below the replica, so pd settles about 44 mV low
* and the sink keeps a standing current at zero ambient. The OTA tail comes
* from a weak-inversion beta multiplier, so the pair's gm is set by xrb and
* does not follow temperature or the bias spread.

.subckt winlux_dcloop vdda vss sense sink ib fast1 fast2 fast3 start on off clamp

* ---------------------------------------------------------------------------
* Replica load bias
* ---------------------------------------------------------------------------
xmib   ib    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ ib diode, 10 uA
xmpm   pbias ib    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 10 uA into the PMOS diode
xmpd   pbias pbias vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ PMOS diode

* ---------------------------------------------------------------------------
* Constant-gm core
* ---------------------------------------------------------------------------
* n kT/q ln 4 across xrb
xmcp1  pb    pb    vdda  vdda  sky130_fd_pr__pfet_01v8 w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmcp2  nb    pb    vdda  vdda  sky130_fd_pr__pfet_01v8 w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmc1a  nb    nb    vss   vss   sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ unit, two fingers
xmc1b  nb    nb    vss   vss   sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmc2a  pb    nb    cr    vss   sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 4 x unit, eight fingers
xmc2b  pb    nb    cr    vss   sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmc2c  pb    nb    cr    vss   sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmc2d  pb    nb    cr    vss   sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmc2e  pb    nb    cr    vss   sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmc2f  pb    nb    cr    vss   sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmc2g  pb    nb    cr    vss   sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmc2h  pb    nb    cr    vss   sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xrb    cr    vss   vss         sky130_fd_pr__res_high_po w=0.35 l=52.1                                      $ 52 kohm, sets the OTA gm

* core start-up
* xmk3 feeds nb only while the core's own copy xmk2 cannot hold kick up
* against xmk1, so it carries no current once the core runs.
xmk1   kick  ib    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.12  as=0.12  pd=1.42  ps=1.42   $ about 0.25 uA from ib
xmk2   kick  pb    vdda  vdda  sky130_fd_pr__pfet_01v8 w=8    l=4    ad=2.32  as=2.32  pd=16.58 ps=16.58  $ twice the core current
xmk3   nb    kick  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42   $ kick

* ---------------------------------------------------------------------------
* OTA tail, eight units of half the core current
* ---------------------------------------------------------------------------
* Each rate step halves the tail, so the crossover, and leaves the
* integrating capacitor alone.
xmt1   tail  nb    vss   vss   sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ always on
xmt2   t2    nb    vss   vss   sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ with fast1
xmt3a  t3    nb    vss   vss   sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ with fast2
xmt3b  t3    nb    vss   vss   sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmt4a  t4    nb    vss   vss   sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ with fast3
xmt4b  t4    nb    vss   vss   sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmt4c  t4    nb    vss   vss   sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmt4d  t4    nb    vss   vss   sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xms2   tail  fast1 t2    vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ tail near 0.4 V, gate at vdda
xms3   tail  fast2 t3    vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xms4   tail  fast3 t4    vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---------------------------------------------------------------------------
* Reference: half-scale replica of the TIA core
* ---------------------------------------------------------------------------
xmrl   vref  pbias vdda  vdda  sky130_fd_pr__pfet_01v8 w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ load source, 4 x 10 uA
xrrl   vrl   vref  vss         sky130_fd_pr__res_high_po w=1 l=17.28                                       $ RL 6 kohm
xmrca  vref  vref  vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ half of the TIA core, in its 2 um fingers
xmrcb  vref  vref  vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmrcc  vref  vref  vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---------------------------------------------------------------------------
* OTA integrator
* ---------------------------------------------------------------------------
xrsns  sense senf  vss         sky130_fd_pr__res_high_po w=0.35 l=99.5                                     $ 100 kohm, its noise current 4kT/R reaches pd
xrsk1  vref  vrefs vss         sky130_fd_pr__res_high_po w=1 l=13.93                                       $ 5 kohm over 95, skew vref/20
xrsk2  vrefs vss   vss         sky130_fd_pr__res_high_po w=0.35 l=94.5                                     $ low impedance, little noise at the OTA
xmi1a  mir   senf  tail  vss   sky130_fd_pr__nfet_01v8 w=10   l=4    ad=2.9   as=2.9   pd=20.58 ps=20.58  $ sense side, four fingers
xmi1b  mir   senf  tail  vss   sky130_fd_pr__nfet_01v8 w=10   l=4    ad=2.9   as=2.9   pd=20.58 ps=20.58
xmi1c  mir   senf  tail  vss   sky130_fd_pr__nfet_01v8 w=10   l=4    ad=2.9   as=2.9   pd=20.58 ps=20.58
xmi1d  mir   senf  tail  vss   sky130_fd_pr__nfet_01v8 w=10   l=4    ad=2.9   as=2.9   pd=20.58 ps=20.58
xmi2a  int   vrefs tail  vss   sky130_fd_pr__nfet_01v8 w=10   l=4    ad=2.9   as=2.9   pd=20.58 ps=20.58  $ replica side, four fingers
xmi2b  int   vrefs tail  vss   sky130_fd_pr__nfet_01v8 w=10   l=4    ad=2.9   as=2.9   pd=20.58 ps=20.58
xmi2c  int   vrefs tail  vss   sky130_fd_pr__nfet_01v8 w=10   l=4    ad=2.9   as=2.9   pd=20.58 ps=20.58
xmi2d  int   vrefs tail  vss   sky130_fd_pr__nfet_01v8 w=10   l=4    ad=2.9   as=2.9   pd=20.58 ps=20.58
xmld1  mir   mir   vdda  vdda  sky130_fd_pr__pfet_01v8 w=16   l=4    ad=4.64  as=4.64  pd=32.58 ps=32.58  $ mirror load, large for matching
xmld2  int   mir   vdda  vdda  sky130_fd_pr__pfet_01v8 w=16   l=4    ad=4.64  as=4.64  pd=32.58 ps=32.58
xcint  int   vss               sky130_fd_pr__cap_mim_m3_1 w=70.7  l=70.7                                    $ 10 pF, crossover with RS

* ---------------------------------------------------------------------------
* Start-up preset
* ---------------------------------------------------------------------------
* The clamp holds int just below the sink's turn-on while start is high, so
* the integrator never has to charge up from 0 V with only the skew as its
* input. It is switched out afterwards, so it never loads the integrator
* while the loop regulates.
xmpre  ptop  pb    vdda  vdda  sky130_fd_pr__pfet_01v8 w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58   $ quarter of the core current
xmpb   ptop  ptop  pa    vss   sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ level shift, lvt for xmpre's headroom
xmpa   pa    pa    ra    vss   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 1/10 sink replica
xrpa   ra    vss   vss         sky130_fd_pr__res_high_po w=0.35 l=39.22                                    $ 10 x the sink's RS
xmsi   startb start vdda vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42   $ start inverter
xmsn   startb start vss  vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xmcs   cld   startb vdda  vdda sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ clamp enable
xmcl   cld   ptop  int   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ clamp follower, regular Vt so the preset sits below the sink's turn-on

* ---------------------------------------------------------------------------
* Sink
* ---------------------------------------------------------------------------
* The sink carries the ambient, the signal's mean and the standing current,
* up to about 100 uA. RS drops under 0.5 V there with high poly, so the sink
* stays saturated below pd at every supply and temperature.
xmsk   sink  int   rs    vss   sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8   pd=40.58 ps=40.58  $ lvt, OTA headroom at 1.62 V and 50 uA
xrsk   rs    vss   vss         sky130_fd_pr__res_high_po w=1 l=11.14                                       $ RS 4 kohm, flat transconductance

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
* The constant-gm core is forced off from both sides and its kick held off.
* The replica biases itself through RL, so it has a header. clamp rises only
* once the headers are open: it then takes the ambient from the input in
* place of the sink and empties the integrator, so a wake starts from the
* preset as after a supply ramp.
xmh    vrl   off   vdda  vdda  sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ replica header, about 31 ohm at ss_cold
xmd1   pb    on    vdda  vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ pb to vdda
xmd2   nb    off   vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ nb to vss
xmd3   kick  on    vdda  vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ kick held off
xmd4   int   clamp vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ integrator emptied
xmcp   sink  clamp vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ input clamp, 50 uA at under 0.1 V

.ends winlux_dcloop
