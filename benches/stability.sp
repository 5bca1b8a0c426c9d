stability: TIA and DC-loop phase margins with Tian probes
* ---------------------------------------------------------------------------
* stability.sp    Loop gains of the TIA and the DC-compensation loop
* ---------------------------------------------------------------------------
* The receiver is built here as in winlux_analog, so that a probe can sit
* where the core's fb joins tiaout and where sense joins pd. Each probe is a
* 0 V source with its + side on the driving node and a current source into
* that node.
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
* Receiver with both probes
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
xcore  vdda  vfe   0     pd    fb    tiaout s2dp s2dn code0 code1 code2
+      ib_tia ib_degen ib_s2d slow1 slow2 slow3                   winlux_core
xlim   vdda  vddd  0     s2dp  s2dn  rx    ib_lim vdda                 winlux_limiter
xtest  vdda  vddd  0     pd    0     ten   txb   ib_test               winlux_testsrc
xloop  vdda  0     sense pd    ib_dcloop fast1 fast2 fast3 start vdda 0 0 winlux_dcloop
crx    rx    0     20f

vptia  tiaout fb   dc 0 ac 1
iptia  0     tiaout dc 0 ac 0
vploop pd    sense dc 0 ac 0
iploop 0     pd    dc 0 ac 0

* ---------------------------------------------------------------------------
* Estimated wire loads, as in winlux_analog
* ---------------------------------------------------------------------------
cwpd   pd     0    20f
cwrx   rx     0    10f

.control
set wr_singlescale
set wr_vecnames

* TIA loop
ac dec 40 100k 20g
let v1 = v(tiaout)
let i1 = i(vptia)
set first = $curplot
alter @vptia[acmag] = 0
alter @iptia[acmag] = 1
ac dec 40 100k 20g
let v2 = v(tiaout)
let i2 = i(vptia)
let v1 = {$first}.v1
let i1 = {$first}.i1
wrdata tian_tia.txt v1 i1 v2 i2

* DC-compensation loop
alter @iptia[acmag] = 0
alter @vploop[acmag] = 1
ac dec 40 1 100meg
let v1 = v(pd)
let i1 = i(vploop)
set first = $curplot
alter @vploop[acmag] = 0
alter @iploop[acmag] = 1
ac dec 40 1 100meg
let v2 = v(pd)
let i2 = i(vploop)
let v1 = {$first}.v1
let i1 = {$first}.i1
wrdata tian_dcloop.txt v1 i1 v2 i2
.endc
.end
