* ---------------------------------------------------------------------------
* winlux_pairtia.spice    Low-noise shunt-feedback TIA for the photodiode pair
* ---------------------------------------------------------------------------
* Each source of the pair's front end appears twice at the s2d, so this TIA
* has twice the first channel's core width in the DC loop replica's 2 um
* fingers, more current and a larger RF. The PMOS load is ten fingers of
* its diode. fb and out are joined by the level above.

.subckt winlux_pairtia vdda vss in out fb ib

* ---------------------------------------------------------------------------
* Load current bias
* ---------------------------------------------------------------------------
xmiba    ib    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58   $ ib diode, as the first channel's
xmibb    ib    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xmmira   pbias ib    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58   $ ib into the PMOS diode
xmmirb   pbias ib    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xmpd     pbias pbias vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ diode, one finger of the load, 5 uA/um
xmloada  out   pgate vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.29  as=0.29  pd=2.29  ps=2.29   $ load, ten fingers of the diode, long for low gm: 63, 93, 132 uA
xmloadb  out   pgate vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.29  as=0.29  pd=2.29  ps=2.29
xmloadc  out   pgate vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.29  as=0.29  pd=2.29  ps=2.29
xmloadd  out   pgate vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.29  as=0.29  pd=2.29  ps=2.29
xmloade  out   pgate vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.29  as=0.29  pd=2.29  ps=2.29
xmloadf  out   pgate vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.29  as=0.29  pd=2.29  ps=2.29
xmloadg  out   pgate vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.29  as=0.29  pd=2.29  ps=2.29
xmloadh  out   pgate vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.29  as=0.29  pd=2.29  ps=2.29
xmloadi  out   pgate vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.29  as=0.29  pd=2.29  ps=2.29
xmloadj  out   pgate vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.29  as=0.29  pd=2.29  ps=2.29
xrflt    pbias pgate vss         sky130_fd_pr__res_high_po w=0.35 l=99.5                                     $ 100 kohm gate filter
xcflt    pgate vdda              sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2                                    $ 1 pF, mirror noise above 1.6 MHz

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------
xmcorea  out   in    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ twelve of the dcloop replica's 2 um fingers: 363, 514, 712 uA
xmcoreb  out   in    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmcorec  out   in    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmcored  out   in    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmcoree  out   in    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmcoref  out   in    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmcoreg  out   in    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmcoreh  out   in    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmcorei  out   in    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmcorej  out   in    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmcorek  out   in    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmcorel  out   in    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58  ps=4.58
xrl      vdda  out   vss         sky130_fd_pr__res_high_po w=1 l=3.47  $ RL 1.5 kohm
xrf      fb    in    vss         sky130_fd_pr__res_high_po w=1 l=54.09 $ RF 18 kohm

.ends winlux_pairtia
