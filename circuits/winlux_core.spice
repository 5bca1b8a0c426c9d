* ---------------------------------------------------------------------------
* winlux_core.spice    Receiver core: TIA, degenerated stage, s2d
* ---------------------------------------------------------------------------
* fb and tiaout are separate ports. The level above joins them, so that a
* loop probe can sit between them on the drawn core too. The TIA runs from
* vfe, the filtered supply that the level above provides.

.subckt winlux_core vdda vfe vss pd fb tiaout outp outn code0 code1 code2 ib_tia ib_degen ib_s2d slow1 slow2 slow3

xtia   vfe   vss   pd    tiaout fb    ib_tia                  winlux_tia
xdegen vdda  vss   tiaout dgout code0 code1 code2 ib_degen slow1 slow2 slow3 winlux_degen
xlpf   vdda  vss   dgout dgavg slow1 slow2 slow3                 winlux_lpf
xs2d   vdda  vss   dgout dgavg outp  outn  ib_s2d             winlux_s2d

.ends winlux_core
