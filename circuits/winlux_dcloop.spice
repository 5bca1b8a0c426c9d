* ---------------------------------------------------------------------------
* winlux_dcloop.spice    Ambient-light DC-compensation loop
* ---------------------------------------------------------------------------
* The OTA integrates sense (pd through a res_high_po) against a half-scale
* replica of the TIA core and drives the degenerated NMOS sink on pd. Its
* pair runs in weak inversion with the sense device twice as wide, so pd
* settles about 23 mV at 27 C (n kT/q ln 2) below the replica and the sink keeps
* about 9 uA at zero ambient even at ss_cold.

.subckt winlux_dcloop vdda vss sense sink ib fast1 fast2 fast3 start

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
xmib   ib    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ ib diode, 10 uA
xmpm   pbias ib    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 10 uA into the PMOS diode
xmpd   pbias pbias vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ PMOS diode
xmtail tail  ib    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12  as=0.12  pd=1.42  ps=1.42   $ OTA tail, about 1 uA
xmpre  ptop  pbias vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=10   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ preset stack, about 0.1 uA

* ---------------------------------------------------------------------------
* Reference: half-scale replica of the TIA core
* ---------------------------------------------------------------------------
xmrl   vref  pbias vdda  vdda  sky130_fd_pr__pfet_01v8 w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ load source, 4 x 10 uA
xrrl   vdda  vref  vss         sky130_fd_pr__res_high_po w=1 l=17.28                                       $ RL 6 kohm
xmrca  vref  vref  vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ half of the TIA core, in its 2 um fingers
xmrcb  vref  vref  vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmrcc  vref  vref  vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---------------------------------------------------------------------------
* OTA integrator
* ---------------------------------------------------------------------------
xrsns  sense senf  vss         sky130_fd_pr__res_high_po w=0.35 l=99.5                                     $ 100 kohm isolates pd
xmin1  mir   senf  tail  vss   sky130_fd_pr__nfet_01v8 w=20   l=2    ad=5.8   as=5.8   pd=40.58 ps=40.58  $ 2 x wide, skew 18 mV when cold
xmin2  int   vref  tail  vss   sky130_fd_pr__nfet_01v8 w=10   l=2    ad=2.9   as=2.9   pd=20.58 ps=20.58  $ sigma 0.7 mV
xmld1  mir   mir   vdda  vdda  sky130_fd_pr__pfet_01v8 w=16   l=4    ad=4.64  as=4.64  pd=32.58 ps=32.58  $ mirror load, large for matching
xmld2  int   mir   vdda  vdda  sky130_fd_pr__pfet_01v8 w=16   l=4    ad=4.64  as=4.64  pd=32.58 ps=32.58
xcint  int   vss               sky130_fd_pr__cap_mim_m3_1 w=53    l=53                                     $ 5.6 pF, time constant 2.7 us at ss_cold

* ---------------------------------------------------------------------------
* Start-up preset
* ---------------------------------------------------------------------------
* The clamp holds int near the sink's turn-on level, so the integrator never
* has to charge up from 0 V with only the skew as its input.
xmpa   pa    pa    ra    vss   sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 1/10 sink replica
xrpa   ra    vss   vss         sky130_fd_pr__res_high_po w=0.35 l=39.2                                     $ 10 x the sink's RS
xmpb   ptop  ptop  pa    vss   sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ level shift
xmcl   vdda  ptop  int   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ clamp follower

* ---------------------------------------------------------------------------
* Sink
* ---------------------------------------------------------------------------
xmsk   sink  int   rs    vss   sky130_fd_pr__nfet_01v8 w=20   l=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58  $ 100 uA at 0.4 V drop
xrsk   rs    vss   vss         sky130_fd_pr__res_high_po w=1 l=11.14                                       $ RS 4 kohm, low sink noise

.ends winlux_dcloop
