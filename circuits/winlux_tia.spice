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
xmiba    ib    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58   $ ib diode, two 1 um fingers as drawn
xmibb    ib    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xmmira   pbias ib    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58   $ ib into the PMOS diode
xmmirb   pbias ib    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xmpd     pbias pbias vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ diode, one finger of the load, 5 uA/um
xmloada  out   pgate vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=0.5  ad=0.29  as=0.29  pd=2.29  ps=2.29   $ load, six fingers of the diode: 38, 56, 81 uA (ss_cold, tt, ff_hot)
xmloadb  out   pgate vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=0.5  ad=0.29  as=0.29  pd=2.29  ps=2.29
xmloadc  out   pgate vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=0.5  ad=0.29  as=0.29  pd=2.29  ps=2.29
xmloadd  out   pgate vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=0.5  ad=0.29  as=0.29  pd=2.29  ps=2.29
xmloade  out   pgate vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=0.5  ad=0.29  as=0.29  pd=2.29  ps=2.29
xmloadf  out   pgate vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=0.5  ad=0.29  as=0.29  pd=2.29  ps=2.29
xrflt    pbias pgate vss         sky130_fd_pr__res_high_po w=0.35 l=99.5                                     $ 100 kohm gate filter
xcflt    pgate vdda              sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2                                    $ 1 pF, mirror noise above 1.6 MHz; bottom plate on vdda

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------
xmcorea  out   in    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.25 ad=0.29  as=0.39  pd=2.29  ps=3.05   $ six 2 um fingers as drawn: 206, 290, 398 uA
xmcoreb  out   in    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.25 ad=0.29  as=0.39  pd=2.29  ps=3.05
xmcorec  out   in    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.25 ad=0.29  as=0.39  pd=2.29  ps=3.05
xmcored  out   in    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.25 ad=0.29  as=0.39  pd=2.29  ps=3.05
xmcoree  out   in    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.25 ad=0.29  as=0.39  pd=2.29  ps=3.05
xmcoref  out   in    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.25 ad=0.29  as=0.39  pd=2.29  ps=3.05
xrl      vdda  out   vss         sky130_fd_pr__res_high_po w=1 l=8.07  $ RL 3 kohm, open-loop gain about 4
xrf      fb    in    vss         sky130_fd_pr__res_high_po w=1 l=35.68 $ RF 12 kohm

.ends winlux_tia
