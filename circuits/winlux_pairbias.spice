* ---------------------------------------------------------------------------
* winlux_pairbias.spice    constant-gm bias for the photodiode pair
* ---------------------------------------------------------------------------
.subckt winlux_pairbias vdda vss ib_tiap ib_tian ib_loopp ib_loopn ib_degenp ib_degenn
+ ib_s2d ib_lim ib_testref ib_cm ib_rate on off

* ---------------------------------------------------------------------------
* constant-gm core
* ---------------------------------------------------------------------------
xmn1  n1      n1     vss   vss  sky130_fd_pr__nfet_01v8     w=4  l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ unit
xmn2  p1      n1     deg   vss  sky130_fd_pr__nfet_01v8     w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ 4x unit
xr1   deg     vss    vss        sky130_fd_pr__res_high_po   w=0.35 l=8.6                                       $ 10 uA at tt
xmp1  p1      p1     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ lvt for headroom at 1.62 V
xmp2  n1      p1     vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ matches xmp1

* ---------------------------------------------------------------------------
* outputs, 10 uA each
* ---------------------------------------------------------------------------
xmp3  ib_tiap   p1   vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ long l, saturated to vdda-0.4
xmp4  ib_tian   p1   vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp5  ib_loopp  p1   vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp6  ib_loopn  p1   vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp7  ib_degenp p1   vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp8  ib_degenn p1   vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp9  ib_s2d    p1   vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp10 ib_lim    p1   vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp11 ib_rate   p1   vdda  vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ start-up timer

* sinks
xmn3a ib_testref n1  vss   vss  sky130_fd_pr__nfet_01v8     w=4  l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ unit, 20 uA to winlux_testref
xmn3b ib_testref n1  vss   vss  sky130_fd_pr__nfet_01v8     w=4  l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn4  ib_cm      n1  vss   vss  sky130_fd_pr__nfet_01v8     w=4  l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ unit, s2d input level

* start-up
* The kick device pulls p1 to vss only while n1 is low, so it works at any
* supply ramp rate and carries no current once the core runs. Its source on
* vss gives it the full supply as gate drive, because a kick into n1 sits
* on the n1 diode and passes under 1 uA at ss_cold.
xms1  kick1   off    vdda  vdda sky130_fd_pr__pfet_01v8     w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ weak pull-up, under 1 uA, off in power-down
xms2  kick1   n1     vss   vss  sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ senses core current
xms3  p1      kick1  vss   vss  sky130_fd_pr__nfet_01v8     w=1  l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ kick, 30 to 66 uA peak

* power-down
* The core is forced to its zero-current state from both sides, and the
* kick is held off, because a forced-off core would turn it fully on.
xmd1  p1      on     vdda  vdda sky130_fd_pr__pfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ p1 to vdda
xmd2  n1      off    vss   vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ n1 to vss
xmd3  kick1   off    vss   vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ kick gate to vss

* Every output is held at its rail, so no leakage reaches a mirror's gain.
xmo1  ib_tiap    off   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ outputs to vss
xmo2  ib_tian    off   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo3  ib_loopp   off   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo4  ib_loopn   off   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo5  ib_degenp  off   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo6  ib_degenn  off   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo7  ib_s2d     off   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo8  ib_lim     off   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo9  ib_rate    off   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmot  ib_testref on    vdda  vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ sinks to vdda, l 0.25 for 0.1 pA off
xmoc  ib_cm      on    vdda  vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends winlux_pairbias
