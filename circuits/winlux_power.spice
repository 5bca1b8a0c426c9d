* ---------------------------------------------------------------------------
* winlux_power.spice    Power-down control on vdda
* ---------------------------------------------------------------------------
* off drives the PMOS headers and the bias pull-downs, on the pull-ups.
* clamp follows off two gates later both ways: it closes only once the
* headers are open, and opens only once they conduct, when the TIA already
* pulls pd up through RF.

.subckt winlux_power vdda vss enable on off clamp

* ---------------------------------------------------------------------------
* off = not enable, drives every header gate
* ---------------------------------------------------------------------------
xmop1 off     enable vdda  vdda sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ header gates, about 2 pF
xmop2 off     enable vdda  vdda sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmon1 off     enable vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmon2 off     enable vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* on = not off
* ---------------------------------------------------------------------------
xmnp  on      off    vdda  vdda sky130_fd_pr__pfet_01v8     w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ pull-up gates only, l 0.25 for leakage
xmnn  on      off    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* clamp = not on
* ---------------------------------------------------------------------------
xmcp  clamp   on     vdda  vdda sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ two clamp gates and the int switch
xmcn  clamp   on     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends winlux_power
