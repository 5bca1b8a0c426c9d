pair_stability: photodiode pair's TIA and DC-loop phase margins with Tian probes
* ---------------------------------------------------------------------------
* pair_stability.sp    Loop gains of both paths of the photodiode pair
* ---------------------------------------------------------------------------
* The pair is built here as in winlux_pair, so that a probe can sit where
* each TIA's fb joins its output and where each loop's sense joins its
* input. Each probe is a 0 V source with its + side on the driving node and
* a current source into that node. The masked path's loops are probed as
* well, and the post reports the worse path.

.param iamb = 0

* ---------------------------------------------------------------------------
* Supplies and photodiode pair
* ---------------------------------------------------------------------------
vdda   vdda  0     {vdd}
vddd   vddd  0     {vddd}
vpd    vpd   0     {vdd}
cpdp   vpd   pdp   300f
cpdn   vpd   pdn   300f
idarkp vpd   pdp   1n
idarkn vpd   pdn   1n
iambp  vpd   pdp   {iamb}
iambn  vpd   pdn   {iamb}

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
* Bias and supplies
* ---------------------------------------------------------------------------
xbias  vdda  0     ib_tiap ib_tian ib_loopp ib_loopn ib_degenp ib_degenn ib_s2d ib_lim
+      ib_testref cm ib_rate vdda 0                                  winlux_pairbias
* rate_sel pins, 00 (200 Mb/s) unless the bench sets rate0 and rate1
.param rate0 = 0
.param rate1 = 0
vrs0   rsel0 0     {vddd * rate0}
vrs1   rsel1 0     {vddd * rate1}
xrate  vdda  0     rsel0 rsel1 ib_rate fast1 fast2 fast3 slow1 slow2 slow3 start vdda winlux_rate
xtref  vdda  0     ib_testref ib_test vdda 0                        winlux_testref
xfep1  vdda  0     vfep 0                                            winlux_fesupply
xfep2  vdda  0     vfep 0                                            winlux_fesupply
xfen1  vdda  0     vfen 0                                            winlux_fesupply
xfen2  vdda  0     vfen 0                                            winlux_fesupply

* ---------------------------------------------------------------------------
* Lit path with its probes
* ---------------------------------------------------------------------------
xtiap  vfep  0     pdp   tiap  fbp   ib_tiap                         winlux_pairtia
xloopp vdda  0     sensep pdp  ib_loopp fast1 fast2 fast3 start vdda 0 0 winlux_pairloop
xdgp   vdda  0     tiap  dgp   code0 code1 code2 ib_degenp slow1 slow2 slow3 winlux_degen

vptiap tiap  fbp    dc 0 ac 0
iptiap 0     tiap   dc 0 ac 0
vplpp  pdp   sensep dc 0 ac 0
iplpp  0     pdp    dc 0 ac 0

* ---------------------------------------------------------------------------
* Masked path with its probes
* ---------------------------------------------------------------------------
xtian  vfen  0     pdn   tian  fbn   ib_tian                         winlux_pairtia
xloopn vdda  0     sensen pdn  ib_loopn fast1 fast2 fast3 start vdda 0 0 winlux_pairloop
xdgn   vdda  0     tian  dgn   code0 code1 code2 ib_degenn slow1 slow2 slow3 winlux_degen

vptian tian  fbn    dc 0 ac 0
iptian 0     tian   dc 0 ac 0
vplpn  pdn   sensen dc 0 ac 0
iplpn  0     pdn    dc 0 ac 0

* ---------------------------------------------------------------------------
* Difference, limiter and test source
* ---------------------------------------------------------------------------
xac    vdda  0     dgp   dgn   s2dinp s2dinn cm slow1 slow2 slow3    winlux_pairac
xs2d   vdda  0     s2dinp s2dinn s2dp s2dn ib_s2d                    winlux_s2d
xlim   vdda  vddd  0     s2dp  s2dn  rx    ib_lim vdda               winlux_limiter
xtest  vdda  vddd  0     pdp   pdn   ten   txb   ib_test             winlux_pairsrc
crx    rx    0     20f

* ---------------------------------------------------------------------------
* Estimated wire loads, as in winlux_pair
* ---------------------------------------------------------------------------
cwpdp  pdp        0    20f
cwpdn  pdn        0    20f
cwdgp  dgp        0    40f
cwdgn  dgn        0    40f
cwinp  s2dinp     0    10f
cwinn  s2dinn     0    10f
cwrx   rx         0    10f
cwk0   code0      0    30f
cwk1   code1      0    30f
cwk2   code2      0    30f
cwen   ten        0    10f
cwtx   txb        0    10f
cwb1   ib_tiap    0    20f
cwb2   ib_tian    0    20f
cwb3   ib_loopp   0    20f
cwb4   ib_loopn   0    20f
cwb5   ib_degenp  0    20f
cwb6   ib_degenn  0    20f
cwb7   ib_s2d     0    20f
cwb8   ib_lim     0    20f
cwb9   ib_test    0    20f
cwb10  ib_testref 0    20f
cwcm   cm         0    20f

.control
set wr_singlescale
set wr_vecnames

* lit TIA loop
alter @vptiap[acmag] = 1
ac dec 40 100k 20g
let v1 = v(tiap)
let i1 = i(vptiap)
set first = $curplot
alter @vptiap[acmag] = 0
alter @iptiap[acmag] = 1
ac dec 40 100k 20g
let v2 = v(tiap)
let i2 = i(vptiap)
let v1 = {$first}.v1
let i1 = {$first}.i1
wrdata tian_tia_lit.txt v1 i1 v2 i2
alter @iptiap[acmag] = 0

* masked TIA loop
alter @vptian[acmag] = 1
ac dec 40 100k 20g
let v1 = v(tian)
let i1 = i(vptian)
set first = $curplot
alter @vptian[acmag] = 0
alter @iptian[acmag] = 1
ac dec 40 100k 20g
let v2 = v(tian)
let i2 = i(vptian)
let v1 = {$first}.v1
let i1 = {$first}.i1
wrdata tian_tia_masked.txt v1 i1 v2 i2
alter @iptian[acmag] = 0

* lit DC-compensation loop
alter @vplpp[acmag] = 1
ac dec 40 1 100meg
let v1 = v(pdp)
let i1 = i(vplpp)
set first = $curplot
alter @vplpp[acmag] = 0
alter @iplpp[acmag] = 1
ac dec 40 1 100meg
let v2 = v(pdp)
let i2 = i(vplpp)
let v1 = {$first}.v1
let i1 = {$first}.i1
wrdata tian_dcloop_lit.txt v1 i1 v2 i2
alter @iplpp[acmag] = 0

* masked DC-compensation loop
alter @vplpn[acmag] = 1
ac dec 40 1 100meg
let v1 = v(pdn)
let i1 = i(vplpn)
set first = $curplot
alter @vplpn[acmag] = 0
alter @iplpn[acmag] = 1
ac dec 40 1 100meg
let v2 = v(pdn)
let i2 = i(vplpn)
let v1 = {$first}.v1
let i1 = {$first}.i1
wrdata tian_dcloop_masked.txt v1 i1 v2 i2
.endc
.end
