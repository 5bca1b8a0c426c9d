* ---------------------------------------------------------------------------
* winlux_fesupply.spice    RC filter for the TIA's supply
* ---------------------------------------------------------------------------
* The TIA's load resistor injects vdda ripple into tiaout, and the coupling
* capacitor passes it to the degenerated stage above the TIA's loop
* bandwidth. The filter takes that ripple down above 160 MHz. The header
* stops the TIA core, which biases itself through RF and RL, in power-down.

.subckt winlux_fesupply vdda vss vfe off
xmh    vtop  off   vdda  vdda  sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 m=50 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ header, 10 ohm at ss_cold, hvt for 3 nA off at ff_hot
xra    vtop  vfe   vss         sky130_fd_pr__res_high_po w=5.73 l=0.5                                      $ 100 ohm, wide for the TIA's 0.5 mA
xrb    vtop  vfe   vss         sky130_fd_pr__res_high_po w=5.73 l=0.5                                      $ with xra, 50 ohm, 25 mV drop at tt
xc     vfe   vss               sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=4                                    $ 20 pF, pole near 160 MHz
.ends winlux_fesupply
