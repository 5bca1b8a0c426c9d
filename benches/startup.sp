startup: supply ramps of 1 us and 10 ms to settled bias and TIA input
* ---------------------------------------------------------------------------
* startup.sp    Start-up from both supply ramps
* ---------------------------------------------------------------------------
* A 1 us ramp injects current through every capacitor on the supplies and
* can start the bias on its own, so a 10 ms ramp is run as well and the
* worse settling time is reported.
.include ../circuits/winlux_core.spice
.include ../circuits/winlux_analog.spice

.param iamb = 0
.param ramp = 1u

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
ren    vss0  ten   1k
rtx    vss0  txb   1k
vss0   vss0  0     0

xdut   vdda  vddd  0     pd    code0 code1 code2 ten txb rx  winlux_analog
crx    rx    0     20f

.control
set wr_singlescale
set wr_vecnames
save v(vdda) v(pd) v(xdut.ib_tia) v(xdut.ib_dcloop) v(xdut.xloop.int)
tran 10n 31u uic
wrdata startup_1us.txt v(vdda) v(pd) v(xdut.ib_tia) v(xdut.ib_dcloop) v(xdut.xloop.int)
alterparam ramp = 10m
reset
tran 100n 10.03m uic
wrdata startup_10ms.txt v(vdda) v(pd) v(xdut.ib_tia) v(xdut.ib_dcloop) v(xdut.xloop.int)
.endc
.end
