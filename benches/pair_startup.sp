pair_startup: photodiode pair, supply ramps of 1 us and 10 ms to settled bias and both inputs
* ---------------------------------------------------------------------------
* pair_startup.sp    Start-up of the photodiode pair from both supply ramps
* ---------------------------------------------------------------------------
* As in startup.sp, a 1 us ramp can start the bias through the capacitors on
* the supplies, so a 10 ms ramp is run as well, and the test reference's
* loop gate is recorded as a source-gate voltage. test_en stays low. The
* pair's test source steers its current onto pdp or pdn and never to vss,
* so a record with test_en high would end with one path in another state,
* and the post requires every record to end in the same state. The test
* reference has no enable and starts in both records. Both ramps run once
* more with rate_sel at 11 (25 Mb/s). The 10 ms records allow steps of up
* to 10 us, as the circuit follows that ramp quasi-statically.
.include ../circuits/winlux_pair.spice

.param iamb = 0
.param ramp = 1u

* ---------------------------------------------------------------------------
* Supplies and photodiode pair
* ---------------------------------------------------------------------------
vdda   vdda  0     pwl(0 0 {ramp} {vdd})
vddd   vddd  0     pwl(0 0 {ramp} {vddd})
vpd    vpd   0     pwl(0 0 {ramp} {vdd})
cpdp   vpd   pdp   300f
cpdn   vpd   pdn   300f
idarkp vpd   pdp   1n
idarkn vpd   pdn   1n
iambp  vpd   pdp   {iamb}
iambn  vpd   pdn   {iamb}

* ---------------------------------------------------------------------------
* Digital pins through driver resistance, code 4, following vddd
* ---------------------------------------------------------------------------
rk0    vss0  code0 1k
rk1    vss0  code1 1k
rk2    vddd  code2 1k
rten   vss0  ten   1k
rtx    vss0  txb   1k
vss0   vss0  0     0

* rate_sel through driver resistance, 00 (200 Mb/s) unless the bench sets it
.param rate0 = 0
.param rate1 = 0
vrs0   rs0   0     pwl(0 0 {ramp} {vddd * rate0})
vrs1   rs1   0     pwl(0 0 {ramp} {vddd * rate1})
rrs0   rs0   rsel0 1k
rrs1   rs1   rsel1 1k

* Power-down pin through driver resistance, high (on) unless the bench sets it,
* following vddd
.param powered = 1
vpwr   pwrs  0     pwl(0 0 {ramp} {vddd * powered})
rpwr   pwrs  pwr   1k

xdut   vdda  vddd  0     pdp   pdn   pwr    code0 code1 code2 rsel0 rsel1 ten txb rx  winlux_pair
crx    rx    0     20f

.control
set wr_singlescale
set wr_vecnames
save v(vdda) v(pdp) v(pdn) v(xdut.ib_tiap) v(xdut.ib_tian) v(xdut.ib_loopp) v(xdut.ib_loopn)
+ v(xdut.xloopp.int) v(xdut.xloopn.int) v(xdut.xtref.vtest) v(xdut.xtref.tgate) v(xdut.xtref.tsink)

* 1 us ramp
tran 10n 31u uic
let tgate_vsg = v(vdda) - v(xdut.xtref.tgate)
wrdata startup_1us.txt v(vdda) v(pdp) v(pdn) v(xdut.ib_tiap) v(xdut.ib_tian) v(xdut.ib_loopp) v(xdut.ib_loopn)
+ v(xdut.xloopp.int) v(xdut.xloopn.int) v(xdut.xtref.vtest) tgate_vsg v(xdut.xtref.tsink)

* 10 ms ramp
alterparam ramp = 10m
reset
tran 1u 10.03m 0 10u uic
let tgate_vsg = v(vdda) - v(xdut.xtref.tgate)
wrdata startup_10ms.txt v(vdda) v(pdp) v(pdn) v(xdut.ib_tiap) v(xdut.ib_tian) v(xdut.ib_loopp) v(xdut.ib_loopn)
+ v(xdut.xloopp.int) v(xdut.xloopn.int) v(xdut.xtref.vtest) tgate_vsg v(xdut.xtref.tsink)

* rate_sel 11
alterparam rate0 = 1
alterparam rate1 = 1
alterparam ramp = 1u
reset
tran 10n 31u uic
let tgate_vsg = v(vdda) - v(xdut.xtref.tgate)
wrdata startup_1us_slow.txt v(vdda) v(pdp) v(pdn) v(xdut.ib_tiap) v(xdut.ib_tian) v(xdut.ib_loopp) v(xdut.ib_loopn)
+ v(xdut.xloopp.int) v(xdut.xloopn.int) v(xdut.xtref.vtest) tgate_vsg v(xdut.xtref.tsink)
alterparam ramp = 10m
reset
tran 1u 10.03m 0 10u uic
let tgate_vsg = v(vdda) - v(xdut.xtref.tgate)
wrdata startup_10ms_slow.txt v(vdda) v(pdp) v(pdn) v(xdut.ib_tiap) v(xdut.ib_tian) v(xdut.ib_loopp) v(xdut.ib_loopn)
+ v(xdut.xloopp.int) v(xdut.xloopn.int) v(xdut.xtref.vtest) tgate_vsg v(xdut.xtref.tsink)
.endc
.end
