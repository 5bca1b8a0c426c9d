* ---------------------------------------------------------------------------
* winlux_lpf.spice    RC low-pass reference for the s2d
* ---------------------------------------------------------------------------
* The capacitor returns to vdda, because the s2d input that it faces rides
* on vdda through RD, so supply ripple stays common mode.

.subckt winlux_lpf vdda vss in out slow1 slow2 slow3
xr     in    out   vss         sky130_fd_pr__res_high_po w=0.35 l=1000                                     $ 1 Mohm
xc     out   vdda              sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47                                  $ 2 pF, 2 us; bottom plate on vdda
.ends winlux_lpf
