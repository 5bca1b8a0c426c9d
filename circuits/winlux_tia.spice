* ---------------------------------------------------------------------------
* winlux_tia.spice    Shunt-feedback transimpedance amplifier
* ---------------------------------------------------------------------------
* RF runs from fb to in; the level above joins fb to out, so a loop probe
* can be inserted there. RL sets the open-loop gain near 4, which keeps the
* closed-loop input pole real and near 250 MHz with 0.4 pF at the input.

.subckt winlux_tia vdda vss in out fb ib

* ---------------------------------------------------------------------------
* Load current bias
* ---------------------------------------------------------------------------
xmib   ib    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ ib diode, 10 uA
xmmir  pbias ib    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 10 uA into the PMOS diode
xmpd   pbias pbias vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.5  l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ PMOS diode
xmload out   pgate vdda  vdda  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ load source, 8 x 10 uA, small drain
xrflt  pbias pgate vss         sky130_fd_pr__res_high_po w=0.35 l=99.5                                     $ 100 kohm gate filter
xcflt  pgate vdda              sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2                                    $ 1 pF, mirror noise above 1.6 MHz; bottom plate on vdda

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------
xmcore out   in    vss   vss   sky130_fd_pr__nfet_01v8 w=12   l=0.25 ad=3.48   as=3.48   pd=24.58 ps=24.58  $ about 380 uA, gm 2.7 mS
xrl    vdda  out   vss         sky130_fd_pr__res_high_po w=1 l=8.07  $ RL 3 kohm, open-loop gain about 4
xrf    fb    in    vss         sky130_fd_pr__res_high_po w=1 l=35.68 $ RF 12 kohm

.ends winlux_tia
