psrr: supply ripple on vdda and on vddd referred to the input current
* ---------------------------------------------------------------------------
* psrr.sp    Supply rejection of the receiver, 1 to 300 MHz
* ---------------------------------------------------------------------------
* The cathode is held by a quiet source at the vdda value. Its 300 fF
* couples any cathode ripple straight into pd, which is the integrator's
* path to keep quiet, not the IP's. The code pins follow the rippled vddd
* through their drivers, as they do from the test logic.
.include ../circuits/winlux_core.spice
.include ../circuits/winlux_analog.spice

.param iamb = 0

* ---------------------------------------------------------------------------
* Supplies, each with an AC ripple source
* ---------------------------------------------------------------------------
vdda   vdda  0     dc {vdd}  ac 0
vddd   vddd  0     dc {vddd} ac 0
vpd    vpd   0     {vdd}

* ---------------------------------------------------------------------------
* Photodiode model
* ---------------------------------------------------------------------------
cpd    vpd   pd    300f
idark  vpd   pd    1n
iamb   vpd   pd    dc {iamb} ac 0

* ---------------------------------------------------------------------------
* Digital pins through driver resistance, code 7 (450 fF)
* ---------------------------------------------------------------------------
rk0    vddd  code0 1k
rk1    vddd  code1 1k
rk2    vddd  code2 1k
ren    0     ten   1k
rtx    0     txb   1k

* rate_sel through driver resistance, 00 (200 Mb/s) unless the bench sets it
.param rate0 = 0
.param rate1 = 0
vrs0   rs0   0     {vddd * rate0}
vrs1   rs1   0     {vddd * rate1}
rrs0   rs0   rsel0 1k
rrs1   rs1   rsel1 1k

* Power-down pin through driver resistance, high (on) unless the bench sets it
.param powered = 1
vpwr   pwrs  0     {vddd * powered}
rpwr   pwrs  pwr   1k

xdut   vdda  vddd  0     pd    pwr    code0 code1 code2 rsel0 rsel1 ten txb rx  winlux_analog
crx    rx    0     20f

.control
set wr_singlescale
set wr_vecnames

* Transimpedance
alter @iamb[acmag] = 1
ac dec 50 1meg 400meg
let out = mag(v(xdut.s2dp) - v(xdut.s2dn))
wrdata zt.txt out

* Ripple on vdda
alter @iamb[acmag] = 0
alter @vdda[acmag] = 1
ac dec 50 1meg 400meg
let out = mag(v(xdut.s2dp) - v(xdut.s2dn))
wrdata ripple_vdda.txt out

* Ripple on vddd
alter @vdda[acmag] = 0
alter @vddd[acmag] = 1
ac dec 50 1meg 400meg
let out = mag(v(xdut.s2dp) - v(xdut.s2dn))
wrdata ripple_vddd.txt out
.endc
.end
