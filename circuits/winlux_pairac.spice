* ---------------------------------------------------------------------------
* winlux_pairac.spice    AC coupling of the pair's two paths into the s2d
* ---------------------------------------------------------------------------
* The two degenerated stages are biased apart, so their outputs differ at DC
* by RD times their current mismatch. Both s2d gates are biased from one node
* instead, and only the signal passes the capacitors. The level matches the
* first channel's s2d inputs, vdda less RD times 120 uA. The rate lines add
* R0, 2 R0 and 4 R0 to each bias resistor for 100, 50 and 25 Mb/s.

.subckt winlux_pairac vdda vss inp inn outp outn cm slow1 slow2 slow3

xrcm   vdda  cm    vss         sky130_fd_pr__res_high_po w=1    l=57.77                                    $ 19.2 kohm, 0.19 V at the 10 uA sink on cm
xrbp   np3   outp  vss         sky130_fd_pr__res_high_po w=0.35 l=1004                                     $ R0 1 Mohm
xrbn   nn3   outn  vss         sky130_fd_pr__res_high_po w=0.35 l=1004                                     $ R0 1 Mohm, as xrbp
xcap   inp   outp              sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47                                  $ 2 pF, corner 80 kHz with 1 Mohm
xcan   inn   outn              sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47                                  $ 2 pF, as xcap

* rate strings, switches on the cm side
xrp1   cm    np1   vss         sky130_fd_pr__res_high_po w=0.35 l=4000                                     $ 4 R0, in at 25 Mb/s
xrp2   np1   np2   vss         sky130_fd_pr__res_high_po w=0.35 l=2000                                     $ 2 R0, in at 50 and 25 Mb/s
xrp3   np2   np3   vss         sky130_fd_pr__res_high_po w=0.35 l=1000                                     $ R0, in below 200 Mb/s
xrn1   cm    nn1   vss         sky130_fd_pr__res_high_po w=0.35 l=4000
xrn2   nn1   nn2   vss         sky130_fd_pr__res_high_po w=0.35 l=2000
xrn3   nn2   nn3   vss         sky130_fd_pr__res_high_po w=0.35 l=1000
xmp1   cm    slow1 np1   vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 6 kohm at 1.41 V, ss_cold
xmp2   np1   slow2 np2   vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp3   np2   slow3 np3   vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmn1   cm    slow1 nn1   vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmn2   nn1   slow2 nn2   vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmn3   nn2   slow3 nn3   vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends winlux_pairac
