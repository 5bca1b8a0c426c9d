* ---------------------------------------------------------------------------
* winlux_pairtia.spice    Low-noise shunt-feedback TIA for the photodiode pair
* ---------------------------------------------------------------------------
* Each source of the pair's front end appears twice at the s2d, so this TIA
* has twice the first channel's core width in the DC loop replica's 2 um
* fingers, more current and a larger RF. RL and the PMOS source keep the
* first channel's ratio to the replica. fb and out are joined by the level
* above.

.subckt winlux_pairtia vdda vss in out fb ib

* ---------------------------------------------------------------------------
* Load current bias
* ---------------------------------------------------------------------------
xmib   ib    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ ib diode, 10 uA
xmmir  pbias ib    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 10 uA into the PMOS diode
xmpd   pbias pbias vdda  vdda  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58   $ PMOS diode
xmload out   pgate vdda  vdda  sky130_fd_pr__pfet_01v8 w=16   l=1    ad=4.64  as=4.64  pd=32.58 ps=32.58  $ load source, 16 x 10 uA, long for low gm
xrflt  pbias pgate vss         sky130_fd_pr__res_high_po w=0.35 l=99.5                                     $ 100 kohm gate filter
xcflt  pgate vdda              sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2                                    $ 1 pF, mirror noise above 1.6 MHz

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------
xmcore out   in    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.25 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 12 fingers of the dcloop replica's 2 um, about 510 uA
xrl    vdda  out   vss         sky130_fd_pr__res_high_po w=1 l=3.47  $ RL 1.5 kohm
xrf    fb    in    vss         sky130_fd_pr__res_high_po w=1 l=54.09 $ RF 18 kohm

.ends winlux_pairtia
