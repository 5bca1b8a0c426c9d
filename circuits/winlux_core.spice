* ---------------------------------------------------------------------------
* winlux_core.spice    Receiver core: TIA, degenerated stage, s2d
* ---------------------------------------------------------------------------
* The capacitors named cw* are estimated wire loads, not devices. They go
* once the core's extracted netlist replaces this schematic.

.subckt winlux_core vdda vss pd outp outn code0 code1 code2 ib_tia ib_degen ib_s2d

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------
xtia   vdda  vss   pd    tiaout tiaout ib_tia                 winlux_tia
xdegen vdda  vss   tiaout dgout code0 code1 code2 ib_degen    winlux_degen
xlpf   vss   dgout dgavg                                      winlux_lpf
xs2d   vdda  vss   dgout dgavg outp outn ib_s2d               winlux_s2d

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cwtia  tiaout vss  15f
cwdg   dgout  vss  10f
cwavg  dgavg  vss  5f
cwop   outp   vss  10f
cwon   outn   vss  10f

.ends winlux_core
