s2d_gain: s2d differential gain against differential input
* ---------------------------------------------------------------------------
* s2d_gain.sp    s2d gain and linear range, limiter as its load
* ---------------------------------------------------------------------------
* The s2d under test takes its input common mode from a degenerated stage
* biased as in the receiver, through that stage's output resistance.

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vdda   vdda  0     {vdd}
vddd   vddd  0     {vddd}
vdiff  diff  0     0
vk     k     0     0

* ---------------------------------------------------------------------------
* Common mode from a biased degenerated stage
* ---------------------------------------------------------------------------
xbias1 vdda  0     ib_tia1 ib_dcloop1 ib_degen1 ib_s2d1 ib_lim1 ib_tref1 ib_rate1 vdda 0 winlux_bias
xtref1 vdda  0     ib_tref1 ib_test1 vdda 0                             winlux_testref
xdegen vdda  0     dgin  dgout k     k     k     ib_degen1 0    0    0    winlux_degen
vdgin  dgin  0     0.9
rl1    0     ib_tia1    60k
rl2    0     ib_dcloop1 60k
rl3    0     ib_s2d1    60k
rl4    0     ib_lim1    60k
rl5    ib_test1 vdda   60k
cwdg   dgout 0     10f

* ---------------------------------------------------------------------------
* s2d under test, loaded by the limiter
* ---------------------------------------------------------------------------
xbias2 vdda  0     ib_tia2 ib_dcloop2 ib_degen2 ib_s2d ib_lim ib_tref2 ib_rate2 vdda 0 winlux_bias
xtref2 vdda  0     ib_tref2 ib_test2 vdda 0                             winlux_testref
binp   drvp  0     v = v(dgout) + v(diff) / 2
binm   drvm  0     v = v(dgout) - v(diff) / 2
rsp    drvp  inp   1.6k
rsm    drvm  inm   1.6k
xs2d   vdda  0     inp   inm   outp  outn  ib_s2d                     winlux_s2d
xlim   vdda  vddd  0     outp  outn  rx    ib_lim vdda                winlux_limiter
crx    rx    0     20f
rl6    0     ib_tia2    60k
rl7    0     ib_dcloop2 60k
rl8    0     ib_degen2  60k
rl9    ib_test2 vdda   60k

.control
set wr_singlescale
set wr_vecnames
dc vdiff -0.8 0.8 5m
let out = v(outp) - v(outn)
wrdata s2d.txt out
.endc
.end
