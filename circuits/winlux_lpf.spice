* ---------------------------------------------------------------------------
* winlux_lpf.spice    RC low-pass reference for the s2d
* ---------------------------------------------------------------------------
* The capacitor returns to vdda, because the s2d input that it faces rides
* on vdda through RD, so supply ripple stays common mode. The rate lines add
* R0, 2 R0 and 4 R0 in series for 100, 50 and 25 Mb/s. The switches sit on
* the capacitor side, where their junctions load the 2 pF and not dgout.

.subckt winlux_lpf vdda vss in out slow1 slow2 slow3

xr     in    n0    vss         sky130_fd_pr__res_high_po w=0.35 l=1000                                     $ R0 1 Mohm, always in
xr1    n0    n1    vss         sky130_fd_pr__res_high_po w=0.35 l=4000                                     $ 4 R0, in at 25 Mb/s
xr2    n1    n2    vss         sky130_fd_pr__res_high_po w=0.35 l=2000                                     $ 2 R0, in at 50 and 25 Mb/s
xr3    n2    out   vss         sky130_fd_pr__res_high_po w=0.35 l=1000                                     $ R0, in below 200 Mb/s
xc     out   vdda              sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47                                  $ 2 pF, 2 us; bottom plate on vdda

* bypass switches, 6 kohm at 1.41 V and ss_cold
xms1   n0    slow1 n1    vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xms2   n1    slow2 n2    vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xms3   n2    slow3 out   vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
.ends winlux_lpf
