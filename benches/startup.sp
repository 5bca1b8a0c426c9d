startup: supply ramps of 1 us and 10 ms to settled bias and TIA input
* ---------------------------------------------------------------------------
* startup.sp    Start-up from both supply ramps
* ---------------------------------------------------------------------------
* A 1 us ramp injects current through every capacitor on the supplies and
* can start the bias on its own, so a 10 ms ramp is run as well and the
* worse settling time is reported. Both ramps run again with test_en
* following vddd, and every record carries the test reference's nodes. Its
* loop gate is recorded as a source-gate voltage, because the node itself
* follows vdda to the end of the 10 ms ramp. The circuit follows a 10 ms
* ramp quasi-statically, so those records allow steps of up to 10 us. The
* ramp's end is a breakpoint, so the settling after it is still resolved.
* Both ramps run once more with rate_sel at 11 (25 Mb/s), which starts on
* the 200 Mb/s constants and changes over when the rate timer ends.
.include ../circuits/winlux_core.spice
.include ../circuits/winlux_analog.spice

.param iamb = 0
.param ramp = 1u
.param test = 0

* ---------------------------------------------------------------------------
* Supplies and photodiode model
* ---------------------------------------------------------------------------
vdda   vdda  0     pwl(0 0 {ramp} {vdd})
vddd   vddd  0     pwl(0 0 {ramp} {vddd})
vpd    vpd   0     pwl(0 0 {ramp} {vdd})
cpd    vpd   pd    300f
idark  vpd   pd    1n
iamb   vpd   pd    {iamb}

* ---------------------------------------------------------------------------
* Digital pins through driver resistance, code 4, following vddd
* ---------------------------------------------------------------------------
rk0    vss0  code0 1k
rk1    vss0  code1 1k
rk2    vddd  code2 1k
rten   tpin  ten   1k
rtx    vss0  txb   1k
vss0   vss0  0     0
vten   tpin  0     pwl(0 0 {ramp} {vddd * test})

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

xdut   vdda  vddd  0     pd    pwr    code0 code1 code2 rsel0 rsel1 ten txb rx  winlux_analog
crx    rx    0     20f

.control
set wr_singlescale
set wr_vecnames
save v(vdda) v(pd) v(xdut.ib_tia) v(xdut.ib_dcloop) v(xdut.xloop.int) v(xdut.xtref.vtest) v(xdut.xtref.tgate) v(xdut.xtref.tsink)

* test_en low
tran 10n 31u uic
let tgate_vsg = v(vdda) - v(xdut.xtref.tgate)
wrdata startup_1us.txt v(vdda) v(pd) v(xdut.ib_tia) v(xdut.ib_dcloop) v(xdut.xloop.int) v(xdut.xtref.vtest) tgate_vsg v(xdut.xtref.tsink)
alterparam ramp = 10m
reset
tran 1u 10.03m 0 10u uic
let tgate_vsg = v(vdda) - v(xdut.xtref.tgate)
wrdata startup_10ms.txt v(vdda) v(pd) v(xdut.ib_tia) v(xdut.ib_dcloop) v(xdut.xloop.int) v(xdut.xtref.vtest) tgate_vsg v(xdut.xtref.tsink)

* test_en following vddd
alterparam test = 1
alterparam ramp = 1u
reset
tran 10n 31u uic
let tgate_vsg = v(vdda) - v(xdut.xtref.tgate)
wrdata startup_1us_test.txt v(vdda) v(pd) v(xdut.ib_tia) v(xdut.ib_dcloop) v(xdut.xloop.int) v(xdut.xtref.vtest) tgate_vsg v(xdut.xtref.tsink)
alterparam ramp = 10m
reset
tran 1u 10.03m 0 10u uic
let tgate_vsg = v(vdda) - v(xdut.xtref.tgate)
wrdata startup_10ms_test.txt v(vdda) v(pd) v(xdut.ib_tia) v(xdut.ib_dcloop) v(xdut.xloop.int) v(xdut.xtref.vtest) tgate_vsg v(xdut.xtref.tsink)
* rate_sel 11, test_en low
alterparam test = 0
alterparam rate0 = 1
alterparam rate1 = 1
alterparam ramp = 1u
reset
tran 10n 31u uic
let tgate_vsg = v(vdda) - v(xdut.xtref.tgate)
wrdata startup_1us_slow.txt v(vdda) v(pd) v(xdut.ib_tia) v(xdut.ib_dcloop) v(xdut.xloop.int) v(xdut.xtref.vtest) tgate_vsg v(xdut.xtref.tsink)
alterparam ramp = 10m
reset
tran 1u 10.03m 0 10u uic
let tgate_vsg = v(vdda) - v(xdut.xtref.tgate)
wrdata startup_10ms_slow.txt v(vdda) v(pd) v(xdut.ib_tia) v(xdut.ib_dcloop) v(xdut.xloop.int) v(xdut.xtref.vtest) tgate_vsg v(xdut.xtref.tsink)
.endc
.end
