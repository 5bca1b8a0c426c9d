* ---------------------------------------------------------------------------
* winlux_limiter.spice    limiting amplifier with hysteresis to rx_data
* ---------------------------------------------------------------------------
.subckt winlux_limiter vdda vddd vss inp inm out ib on

* ---------------------------------------------------------------------------
* bias
* ---------------------------------------------------------------------------
xmb0  ib      ib     vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ unit, 10 uA
xmt1  tail1   ib     vss   vss  sky130_fd_pr__nfet_01v8     w=30   l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58         $ 15x, 150 uA
xmt2  tail2   ib     vss   vss  sky130_fd_pr__nfet_01v8     w=30   l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58         $ 15x
xmt3  tail3   ib     vss   vss  sky130_fd_pr__nfet_01v8     w=30   l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58         $ 15x
xmt4  tail4   ib     vss   vss  sky130_fd_pr__nfet_01v8     w=16   l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58       $ 8x, low vdsat at 1.62 V

* ---------------------------------------------------------------------------
* gain stage 1
* ---------------------------------------------------------------------------
* Input pair area sets the offset. The kit draws 3.36 mV um for each nfet_01v8
* on its own, so 2.52 um2 gives 3.0 mV sigma for the pair, at about 17 fF a side.
xm1a  s1m     inp    tail1 vss  sky130_fd_pr__nfet_01v8     w=6    l=0.42 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ offset
xm1b  s1p     inm    tail1 vss  sky130_fd_pr__nfet_01v8     w=6    l=0.42 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ offset
xr1a  vdda    s1m    vss        sky130_fd_pr__res_high_po   w=0.35 l=4.3                                       $ 0.3 V drop
xr1b  vdda    s1p    vss        sky130_fd_pr__res_high_po   w=0.35 l=4.3                                       $ 0.3 V drop
* The load poles bound the noise that the limiter takes from the front end,
* about half of which lay above 500 MHz at ff_hot without them.
xc1a  s1m     vdda                 sky130_fd_pr__cap_mim_m3_1  w=6.4  l=6.4                                        $ 90 fF, pole near 300 MHz on 4 kohm
xc1b  s1p     vdda                 sky130_fd_pr__cap_mim_m3_1  w=6.4  l=6.4                                        $ 90 fF

* ---------------------------------------------------------------------------
* gain stage 2
* ---------------------------------------------------------------------------
xm2a1 s2m     s1p    tail2 vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29      $ fast, two fingers
xm2a2 s2m     s1p    tail2 vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29
xm2b1 s2p     s1m    tail2 vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29
xm2b2 s2p     s1m    tail2 vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29
xr2a  vdda    s2m    vss        sky130_fd_pr__res_high_po   w=0.35 l=4.3                                       $ 0.3 V drop
xr2b  vdda    s2p    vss        sky130_fd_pr__res_high_po   w=0.35 l=4.3                                       $ 0.3 V drop

* ---------------------------------------------------------------------------
* hysteresis stage
* ---------------------------------------------------------------------------
* Cross-coupled loads wider than the diodes give the hysteresis. The loads
* run at a low density, so hm and hp sit high enough for the next stage's
* tail at 1.62 V.
xm3a  hm      s2p    tail3 vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ fast
xm3b  hp      s2m    tail3 vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ fast
xp3a1 hm      hm     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29      $ diode, three fingers, 0.89 V at ss_cold
xp3a2 hm      hm     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
xp3a3 hm      hm     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
xp3b1 hp      hp     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
xp3b2 hp      hp     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
xp3b3 hp      hp     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
xp3c1 hm      hp     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=5.1  l=0.35 ad=0.74 as=0.74 pd=5.39 ps=5.39      $ cross-coupled, three fingers, 2.6 mV hysteresis at tt
xp3c2 hm      hp     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=5.1  l=0.35 ad=0.74 as=0.74 pd=5.39 ps=5.39
xp3c3 hm      hp     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=5.1  l=0.35 ad=0.74 as=0.74 pd=5.39 ps=5.39
xp3d1 hp      hm     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=5.1  l=0.35 ad=0.74 as=0.74 pd=5.39 ps=5.39
xp3d2 hp      hm     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=5.1  l=0.35 ad=0.74 as=0.74 pd=5.39 ps=5.39
xp3d3 hp      hm     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=5.1  l=0.35 ad=0.74 as=0.74 pd=5.39 ps=5.39

* ---------------------------------------------------------------------------
* differential to single ended
* ---------------------------------------------------------------------------
xm4a1 dm      hp     tail4 vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29      $ lvt, two fingers, tail saturated at 1.62 V
xm4a2 dm      hp     tail4 vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29
xm4b1 se      hm     tail4 vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29
xm4b2 se      hm     tail4 vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29
xp4a  dm      dm     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ mirror
xp4b  se      dm     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ mirror


* ---------------------------------------------------------------------------
* output stage on vddd
* ---------------------------------------------------------------------------
* The first gate is a nand with on, so rx_data is held low in power-down
* while se floats with the tails off. on swings to vdda, which equals vddd
* at every corner of the benches.
xo1p  ob      se     vddd  vddd sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ nand pull-up
xo1q  ob      on     vddd  vddd sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ power-down pull-up
xo1n  ob      se     nob   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ stacked, twice the inverter's
xo1m  nob     on     vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ stacked, twice the inverter's
xo2p  out     ob     vddd  vddd sky130_fd_pr__pfet_01v8     w=8    l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ drives 30 fF, l 0.25 for 0.2 nA off at ff_hot
xo2n  out     ob     vss   vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ drives 30 fF
.ends winlux_limiter
