bias: bias output currents and test-current amplitude
* ---------------------------------------------------------------------------
* bias.sp    Bias currents and test-current amplitude
* ---------------------------------------------------------------------------
* Each bias output is held at 0.70 V, the level of the diodes that it feeds.
* The test amplitude is the current into out with bit high less that with
* bit low, with out held at the TIA input level.

* ---------------------------------------------------------------------------
* Supplies and pins
* ---------------------------------------------------------------------------
vdda   vdda  0     {vdd}
vddd   vddd  0     {vddd}
ven    en    0     {vddd}
vbit   bit   0     0
ren    en    ten   1k
rbit   bit   tbit  1k
.csparam level = {vddd}

* ---------------------------------------------------------------------------
* Bias with its outputs held, test source
* ---------------------------------------------------------------------------
xbias  vdda  0     ib_tia ib_dcloop ib_degen ib_s2d ib_lim ib_testref ib_rate vdda 0 winlux_bias
xtref  vdda  0     ib_testref ib_test vdda 0                          winlux_testref
xtest  vdda  vddd  0     out   0     ten   tbit  ib_test               winlux_testsrc
vtia   ib_tia    0 0.70
vloop  ib_dcloop 0 0.70
vdegen ib_degen  0 0.70
vs2d   ib_s2d    0 0.70
vlim   ib_lim    0 0.70
vrate  ib_rate   0 0.70
vout   out       0 0.70

.control
op
let ib_tia_ua = i(vtia) * 1e6
let ib_dcloop_ua = i(vloop) * 1e6
let ib_degen_ua = i(vdegen) * 1e6
let ib_s2d_ua = i(vs2d) * 1e6
let ib_lim_ua = i(vlim) * 1e6
let off = i(vout)
print ib_tia_ua ib_dcloop_ua ib_degen_ua ib_s2d_ua ib_lim_ua
set first = $curplot
alter vbit dc = level
op
let off = {$first}.off
let itest_ua = abs(i(vout) - off) * 1e6
let ioff_na = abs(off) * 1e9
print itest_ua ioff_na
.endc
.end
