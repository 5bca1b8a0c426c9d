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
xmtp   sp    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=10   l=2    ad=2.9    as=2.9    pd=20.58 ps=20.58  $ tail, 100 uA, low gm for low noise
xmtn   sn    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=10   l=2    ad=2.9    as=2.9    pd=20.58 ps=20.58  $ tail, 100 uA

* ---------------------------------------------------------------------------
* Pair and loads
* ---------------------------------------------------------------------------
xmp    outn  inp   sp    vss   sky130_fd_pr__nfet_01v8 w=16   l=0.25 ad=4.64   as=4.64   pd=32.58 ps=32.58  $ gm about 1.5 mS, low 1/f
xmn    outp  inm   sn    vss   sky130_fd_pr__nfet_01v8 w=16   l=0.25 ad=4.64   as=4.64   pd=32.58 ps=32.58
xrdeg  sp    sn    vss         sky130_fd_pr__res_high_po w=1 l=5.01                                        $ RDEG 2 kohm
xrlp   vdda  outp  vss         sky130_fd_pr__res_high_po w=1 l=5.01                                        $ RL 2 kohm, gain about 1.2
xrln   vdda  outn  vss         sky130_fd_pr__res_high_po w=1 l=5.01

.ends winlux_s2d
