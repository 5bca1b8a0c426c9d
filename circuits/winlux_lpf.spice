* ---------------------------------------------------------------------------
* winlux_lpf.spice    RC low-pass reference for the s2d
* ---------------------------------------------------------------------------

.subckt winlux_lpf vss in out
xr     in    out   vss         sky130_fd_pr__res_high_po w=0.35 l=250.3                                    $ 250 kohm
xc     out   vss               sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47                                  $ 2 pF, 0.5 us
.ends winlux_lpf
