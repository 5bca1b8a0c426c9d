* ---------------------------------------------------------------------------
* winlux_s2d.spice    Single-to-differential amplifier
* ---------------------------------------------------------------------------
* Split tail with RDEG between the sources: the pair stays linear to about
* I RDEG = 0.2 V of differential input.

.subckt winlux_s2d vdda vss inp inm outp outn ib

* ---------------------------------------------------------------------------
* Tails
* ---------------------------------------------------------------------------
xmib   ib    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58  ps=2.58  $ ib diode, 10 uA
xmtpa  sp    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=2.5  l=2    ad=0.3625 as=0.3625 pd=2.79  ps=2.79   $ tail, four 2.5 um fingers, 100 uA, low gm for low noise
xmtpb  sp    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=2.5  l=2    ad=0.3625 as=0.3625 pd=2.79  ps=2.79
xmtpc  sp    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=2.5  l=2    ad=0.3625 as=0.3625 pd=2.79  ps=2.79
xmtpd  sp    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=2.5  l=2    ad=0.3625 as=0.3625 pd=2.79  ps=2.79
xmtna  sn    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=2.5  l=2    ad=0.3625 as=0.3625 pd=2.79  ps=2.79   $ tail, 100 uA
xmtnb  sn    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=2.5  l=2    ad=0.3625 as=0.3625 pd=2.79  ps=2.79
xmtnc  sn    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=2.5  l=2    ad=0.3625 as=0.3625 pd=2.79  ps=2.79
xmtnd  sn    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=2.5  l=2    ad=0.3625 as=0.3625 pd=2.79  ps=2.79

* ---------------------------------------------------------------------------
* Pair and loads
* ---------------------------------------------------------------------------
xmpa   outn  inp   sp    vss   sky130_fd_pr__nfet_01v8 w=4    l=0.25 ad=0.58   as=1.16   pd=4.29  ps=8.58   $ four 4 um fingers, gm about 1.5 mS, low 1/f
xmpb   outn  inp   sp    vss   sky130_fd_pr__nfet_01v8 w=4    l=0.25 ad=0.58   as=1.16   pd=4.29  ps=8.58
xmpc   outn  inp   sp    vss   sky130_fd_pr__nfet_01v8 w=4    l=0.25 ad=0.58   as=1.16   pd=4.29  ps=8.58
xmpd   outn  inp   sp    vss   sky130_fd_pr__nfet_01v8 w=4    l=0.25 ad=0.58   as=1.16   pd=4.29  ps=8.58
xmna   outp  inm   sn    vss   sky130_fd_pr__nfet_01v8 w=4    l=0.25 ad=0.58   as=1.16   pd=4.29  ps=8.58
xmnb   outp  inm   sn    vss   sky130_fd_pr__nfet_01v8 w=4    l=0.25 ad=0.58   as=1.16   pd=4.29  ps=8.58
xmnc   outp  inm   sn    vss   sky130_fd_pr__nfet_01v8 w=4    l=0.25 ad=0.58   as=1.16   pd=4.29  ps=8.58
xmnd   outp  inm   sn    vss   sky130_fd_pr__nfet_01v8 w=4    l=0.25 ad=0.58   as=1.16   pd=4.29  ps=8.58
xrdeg  sp    sn    vss         sky130_fd_pr__res_high_po w=1 l=5.01                                        $ RDEG 2 kohm
xrlp   vdda  outp  vss         sky130_fd_pr__res_high_po w=1 l=5.01                                        $ RL 2 kohm, gain about 1.2
xrln   vdda  outn  vss         sky130_fd_pr__res_high_po w=1 l=5.01

.ends winlux_s2d
