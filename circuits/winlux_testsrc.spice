* ---------------------------------------------------------------------------
* winlux_testsrc.spice    steered test-current source for pd
* ---------------------------------------------------------------------------
.subckt winlux_testsrc vdda vddd vss out dump en bit ib

* ---------------------------------------------------------------------------
* gate drivers on vddd
* ---------------------------------------------------------------------------
* enable inverter
xmi1p enb     en     vddd  vddd sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ minimum inverter
xmi1n enb     en     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter

* nand of en and bit, low steers the current to out
xmn1p gout    bit    vddd  vddd sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ nand pull-up
xmn2p gout    en     vddd  vddd sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ nand pull-up
xmn1n gout    bit    nand  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked, twice the width
xmn2n nand    en     vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked, twice the width

* complement for the dump side
xmi2p gdump   gout   vddd  vddd sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ minimum inverter
xmi2n gdump   gout   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter

* ---------------------------------------------------------------------------
* cascoded current source
* ---------------------------------------------------------------------------
* Each branch has its own enable switch, so the diode and the source see the
* same drop and en low removes the current drawn from ib as well.
xsd   sd      enb    vdda  vdda sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ switch, half of xss
xmd1  md      ib     sd    vdda sky130_fd_pr__pfet_01v8_lvt w=8    l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ unit, large for matching
xmd2  ib      ib     md    vdda sky130_fd_pr__pfet_01v8_lvt w=8    l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ self-cascode of unit
xss   ss      enb    vdda  vdda sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ switch
xms1a ms      ib     ss    vdda sky130_fd_pr__pfet_01v8_lvt w=8    l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ unit, two for 2x
xms1b ms      ib     ss    vdda sky130_fd_pr__pfet_01v8_lvt w=8    l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ unit, two for 2x
xms2a common  ib     ms    vdda sky130_fd_pr__pfet_01v8_lvt w=8    l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ self-cascode
xms2b common  ib     ms    vdda sky130_fd_pr__pfet_01v8_lvt w=8    l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ self-cascode

* ---------------------------------------------------------------------------
* steering pair
* ---------------------------------------------------------------------------
xmso  out     gout   common vdda sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ lvt, common node low enough at 1.62 V
xmsd  dump    gdump  common vdda sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ matches xmso
.ends winlux_testsrc
