* ---------------------------------------------------------------------------
* winlux_pairac.spice    AC coupling of the pair's two paths into the s2d
* ---------------------------------------------------------------------------
* The two degenerated stages are biased apart, so their outputs differ at DC
* by RD times their current mismatch. Both s2d gates are biased from one node
* instead, and only the signal passes the capacitors. The level matches the
* first channel's s2d inputs, vdda less RD times 120 uA.

.subckt winlux_pairac vdda vss inp inn outp outn cm slow1 slow2 slow3

xrcm   vdda  cm    vss         sky130_fd_pr__res_high_po w=1    l=57.77                                    $ 19.2 kohm, 0.19 V at the 10 uA sink on cm
xrbp   cm    outp  vss         sky130_fd_pr__res_high_po w=0.35 l=1004                                     $ 1 Mohm
xrbn   cm    outn  vss         sky130_fd_pr__res_high_po w=0.35 l=1004                                     $ 1 Mohm, as xrbp
xcap   inp   outp              sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47                                  $ 2 pF, corner 80 kHz with 1 Mohm
xcan   inn   outn              sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47                                  $ 2 pF, as xcap

.ends winlux_pairac
