* ---------------------------------------------------------------------------
* winlux_rate.spice    Rate-select decoder with start-up timer
* ---------------------------------------------------------------------------
* fastN high bypasses reference segment N and turns on loop tail group N;
* slowN is its complement for PMOS switches. Every line is forced fast while
* the timer runs, so each setting starts with the 200 Mb/s constants.
*
*   rate_sel   rate       fast1 fast2 fast3
*   00         200 Mb/s     1     1     1
*   01         100 Mb/s     1     1     0
*   10          50 Mb/s     1     0     0
*   11          25 Mb/s     0     0     0

.subckt winlux_rate vdda vss rate_sel0 rate_sel1 ib fast1 fast2 fast3 slow1 slow2 slow3 start on

* ---------------------------------------------------------------------------
* Start-up timer
* ---------------------------------------------------------------------------
* tmr rides up with vdda on its capacitor, and the 1/85 mirror then pulls it
* down. Once it passes the first inverter's threshold, xmfb latches it low.
xmib   ib    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ ib diode, 10 uA
xmt1   tmr   ib    t1    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=6    ad=0.12  as=0.12  pd=1.42  ps=1.42   $ three in series, l 18 for 1/85
xmt2   t1    ib    t2    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=6    ad=0.12  as=0.12  pd=1.42  ps=1.42
xmt3   t2    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=6    ad=0.12  as=0.12  pd=1.42  ps=1.42
xct    tmr   vdda              sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2                                    $ 1 pF, about 8.5 us at tt
xmfb   tmr   done  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12  as=0.12  pd=1.42  ps=1.42   $ latch once tripped
xmrs   tmr   on    vdda  vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ rearmed in power-down, so a wake starts like a ramp

* threshold inverter, long devices for a slow input
xmdp   done  tmr   vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42
xmdn   done  tmr   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42
xmsp   start done  vdda  vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum inverter
xmsn   start done  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42

* ---------------------------------------------------------------------------
* Decoder on vdda
* ---------------------------------------------------------------------------
* a1 = nand(rate_sel0, rate_sel1), high unless 25 Mb/s
xa1p1  a1    rate_sel0 vdda vdda sky130_fd_pr__pfet_01v8 w=1  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xa1p2  a1    rate_sel1 vdda vdda sky130_fd_pr__pfet_01v8 w=1  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xa1n1  a1    rate_sel0 na1  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa1n2  na1   rate_sel1 vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* a2 = not rate_sel1, high at 200 and 100 Mb/s
xa2p   a2    rate_sel1 vdda vdda sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2n   a2    rate_sel1 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* a3 = nor(rate_sel0, rate_sel1), high at 200 Mb/s
xa3p1  pa3   rate_sel0 vdda vdda sky130_fd_pr__pfet_01v8 w=2  l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xa3p2  a3    rate_sel1 pa3  vdda sky130_fd_pr__pfet_01v8 w=2  l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xa3n1  a3    rate_sel0 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa3n2  a3    rate_sel1 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* slowN = nor(start, aN), fastN = not slowN
xs1p1  ps1   start vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xs1p2  slow1 a1    ps1   vdda  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xs1n1  slow1 start vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xs1n2  slow1 a1    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xf1p   fast1 slow1 vdda  vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xf1n   fast1 slow1 vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42

xs2p1  ps2   start vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xs2p2  slow2 a2    ps2   vdda  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xs2n1  slow2 start vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xs2n2  slow2 a2    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xf2p   fast2 slow2 vdda  vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xf2n   fast2 slow2 vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42

xs3p1  ps3   start vdda  vdda  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xs3p2  slow3 a3    ps3   vdda  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xs3n1  slow3 start vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xs3n2  slow3 a3    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xf3p   fast3 slow3 vdda  vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xf3n   fast3 slow3 vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42

.ends winlux_rate
