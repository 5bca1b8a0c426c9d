* ---------------------------------------------------------------------------
* winlux_pairsrc.spice    steered test-current source for pdp and pdn
* ---------------------------------------------------------------------------
.subckt winlux_pairsrc vdda vddd vss outp outn en bit ib

* ---------------------------------------------------------------------------
* gate drivers
* ---------------------------------------------------------------------------
* enable and bit inverters
xmi1p enb     en     vddd  vddd sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ minimum inverter
xmi1n enb     en     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xmi2p bitb    bit    vddd  vddd sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ minimum inverter
xmi2n bitb    bit    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter

* Both nands run on vdda, so en low holds each steering gate at the
* steering devices' source supply whatever the digital supply does.
* nand of en and bit, low steers the current to outp
xnp1p gp      bit    vdda  vdda sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ nand pull-up
xnp2p gp      en     vdda  vdda sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ nand pull-up
xnp1n gp      bit    nandp vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked, twice the width
xnp2n nandp   en     vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked, twice the width

* nand of en and bitb, low steers the current to outn
xnn1p gn      bitb   vdda  vdda sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ as xnp1p
xnn2p gn      en     vdda  vdda sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ as xnp2p
xnn1n gn      bitb   nandn vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xnp1n
xnn2n nandn   en     vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xnp2n

* ---------------------------------------------------------------------------
* cascoded current source, 2/3 of ib
* ---------------------------------------------------------------------------
* The ratio is set by slow devices on low resistors at 1.98 V, where the
* reference peaks, so that the steered current stays under 7 uA there with
* three sigma of mismatch. Each branch has its own enable switch, sized in
* its ratio, so en low also removes the current drawn from ib.
xsd   sd      enb    vdda  vdda sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ switch, 3/2 of xss
xmd1a md      ib     sd    vdda sky130_fd_pr__pfet_01v8_lvt w=8    l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ unit, three for the diode
xmd1b md      ib     sd    vdda sky130_fd_pr__pfet_01v8_lvt w=8    l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ unit
xmd1c md      ib     sd    vdda sky130_fd_pr__pfet_01v8_lvt w=8    l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ unit
xmd2a ib      ib     md    vdda sky130_fd_pr__pfet_01v8_lvt w=8    l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ self-cascode of unit
xmd2b ib      ib     md    vdda sky130_fd_pr__pfet_01v8_lvt w=8    l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ self-cascode of unit
xmd2c ib      ib     md    vdda sky130_fd_pr__pfet_01v8_lvt w=8    l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ self-cascode of unit

xss   ss      enb    vdda  vdda sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ switch
xms1a ms      ib     ss    vdda sky130_fd_pr__pfet_01v8_lvt w=8    l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ unit, two for 2/3
xms1b ms      ib     ss    vdda sky130_fd_pr__pfet_01v8_lvt w=8    l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ unit
xms2a common  ib     ms    vdda sky130_fd_pr__pfet_01v8_lvt w=8    l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ self-cascode
xms2b common  ib     ms    vdda sky130_fd_pr__pfet_01v8_lvt w=8    l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ self-cascode

* ---------------------------------------------------------------------------
* steering pair
* ---------------------------------------------------------------------------
xmsp  outp    gp     common vdda sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ lvt, common node low enough at 1.62 V
xmsn  outn    gn     common vdda sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ matches xmsp, equal load on pdp and pdn
.ends winlux_pairsrc
