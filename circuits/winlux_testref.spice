* ---------------------------------------------------------------------------
* winlux_testref.spice    test-current reference for winlux_testsrc
* ---------------------------------------------------------------------------
* The current is the VGS of the xm1 array over xr2. Minimum-length lvt
* devices are used because their threshold roll-off tracks the resistor over
* process, which a longer device does not. Each is its own instance, so their
* mismatch averages. The array takes its drain current from the constant-gm
* core through ib, because a load taken from tgate would close a positive
* loop through xm3 and latch. The loop has no zero-current state once the core
* runs, so it needs no start-up of its own. With the core off it keeps a
* state of a few uA, so power-down forces it off.
.subckt winlux_testref vdda vss ib out on off

* ---------------------------------------------------------------------------
* sense bias
* ---------------------------------------------------------------------------
xpda  ib      ib     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=16   l=4    ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 20 uA from the core, two units
xpdb  ib      ib     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=16   l=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
xpba  tdrv    ib     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=16   l=4    ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 140 uA in fourteen units, 17.5 uA per sense device
xpbb  tdrv    ib     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=16   l=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
xpbc  tdrv    ib     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=16   l=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
xpbd  tdrv    ib     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=16   l=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
xpbe  tdrv    ib     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=16   l=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
xpbf  tdrv    ib     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=16   l=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
xpbg  tdrv    ib     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=16   l=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
xpbh  tdrv    ib     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=16   l=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
xpbi  tdrv    ib     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=16   l=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
xpbj  tdrv    ib     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=16   l=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
xpbk  tdrv    ib     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=16   l=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
xpbl  tdrv    ib     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=16   l=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
xpbm  tdrv    ib     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=16   l=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
xpbn  tdrv    ib     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=16   l=4    ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---------------------------------------------------------------------------
* VGS over R loop
* ---------------------------------------------------------------------------
xm1a  tdrv    vtest  vss   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ density sets the corner spread
xm1b  tdrv    vtest  vss   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ as xm1a
xm1c  tdrv    vtest  vss   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ as xm1a
xm1d  tdrv    vtest  vss   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ as xm1a
xm1e  tdrv    vtest  vss   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ as xm1a
xm1f  tdrv    vtest  vss   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ as xm1a
xm1g  tdrv    vtest  vss   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ as xm1a
xm1h  tdrv    vtest  vss   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ as xm1a
xr2a  vtest   vss    vss        sky130_fd_pr__res_high_po   w=0.35 l=195                                             $ narrow for the corner spread
xr2b  vtest   vss    vss        sky130_fd_pr__res_high_po   w=0.35 l=195                                             $ as xr2a, 8.5 uA together
xm3   tgate   tdrv   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58        $ loop inverter
xpc   tgate   tgate  vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=32   l=8    ad=9.28 as=9.28 pd=64.58 ps=64.58      $ loop diode
xpa   vtest   tgate  vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=32   l=8    ad=9.28 as=9.28 pd=64.58 ps=64.58      $ resistor leg, large for matching
xc1   vtest   tdrv   sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                                         $ Miller 2 pF

* ---------------------------------------------------------------------------
* output sink
* ---------------------------------------------------------------------------
xpo   tsink   tgate  vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=24   l=8    ad=6.96 as=6.96 pd=48.58 ps=48.58      $ 3/4 of xpa, under 20 uA with the passives crossed
xmnd  tsink   tsink  vss   vss  sky130_fd_pr__nfet_01v8     w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58        $ diode
xmno  out     tsink  vss   vss  sky130_fd_pr__nfet_01v8     w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58        $ sinks from winlux_testsrc

* ---------------------------------------------------------------------------
* power-down
* ---------------------------------------------------------------------------
xmd1  tgate   on     vdda  vdda sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ loop diode off
xmd2  tdrv    off    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ loop inverter off
xmd3  ib      on     vdda  vdda sky130_fd_pr__pfet_01v8     w=1    l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ sense diode off

.ends winlux_testref
