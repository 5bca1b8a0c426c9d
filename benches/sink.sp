sink: DC-loop sink current at zero ambient
* ---------------------------------------------------------------------------
* sink.sp    Standing sink current of the DC-compensation loop
* ---------------------------------------------------------------------------
* The receiver is built from its leaf blocks so that vsink can measure the
* sink current where it joins pd. The loop regulates only while this
* current stays above zero, in every part.
.include ../circuits/winlux_core.spice

.param iamb = 0

* ---------------------------------------------------------------------------
* Supplies and photodiode model
* ---------------------------------------------------------------------------
vdda   vdda  0     {vdd}
vddd   vddd  0     {vddd}
vpd    vpd   0     {vdd}
cpd    vpd   pd    300f
idark  vpd   pd    1n
iamb   vpd   pd    {iamb}

* ---------------------------------------------------------------------------
* Digital pins through driver resistance, code 4
* ---------------------------------------------------------------------------
vk0    k0    0     0
vk1    k1    0     0
vk2    k2    0     {vddd}
ven    en    0     0
vtx    tx    0     0
rk0    k0    code0 1k
rk1    k1    code1 1k
rk2    k2    code2 1k
ren    en    ten   1k
rtx    tx    txb   1k

* ---------------------------------------------------------------------------
* Receiver from leaf blocks
* ---------------------------------------------------------------------------
xbias  vdda  0     ib_tia ib_dcloop ib_degen ib_s2d ib_lim ib_testref ib_rate vdda 0 winlux_bias
* rate_sel pins, 00 (200 Mb/s) unless the bench sets rate0 and rate1
.param rate0 = 0
.param rate1 = 0
vrs0   rsel0 0     {vddd * rate0}
vrs1   rsel1 0     {vddd * rate1}
xrate  vdda  0     rsel0 rsel1 ib_rate fast1 fast2 fast3 slow1 slow2 slow3 start vdda winlux_rate
xtref  vdda  0     ib_testref ib_test vdda 0                          winlux_testref
xfe    vdda  0     vfe 0                                           winlux_fesupply
xcore  vdda  vfe   0     pd    tiaout tiaout s2dp s2dn code0 code1 code2
+      ib_tia ib_degen ib_s2d slow1 slow2 slow3                   winlux_core
xlim   vdda  vddd  0     s2dp  s2dn  rx    ib_lim vdda                 winlux_limiter
xtest  vdda  vddd  0     pd    0     ten   txb   ib_test               winlux_testsrc
xloop  vdda  0     pd    sink  ib_dcloop fast1 fast2 fast3 start vdda 0 0 winlux_dcloop
vsink  pd    sink  0
crx    rx    0     20f
cwpd   pd    0     20f

.control
op
let sink_ua = i(vsink) * 1e6
let tia_in_mv = v(pd) * 1000
print sink_ua tia_in_mv
.endc
.end
