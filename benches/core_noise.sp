core_noise: input-referred noise of the core at code 7
* ---------------------------------------------------------------------------
* core_noise.sp    Core output noise and input-referred noise, code 7
* ---------------------------------------------------------------------------
* No KLU here: it breaks .noise.
.include ../circuits/winlux_core.spice
.include ../circuits/winlux_analog.spice

.param iamb = 0

* ---------------------------------------------------------------------------
* Supplies and photodiode model
* ---------------------------------------------------------------------------
vdda   vdda  0     {vdd}
vddd   vddd  0     {vddd}
vpd    vpd   0     {vdd}
cpd    vpd   pd    300f
idark  vpd   pd    1n
iamb   vpd   pd    {iamb} ac 1

* ---------------------------------------------------------------------------
* Digital pins through driver resistance, code 7 (450 fF)
* ---------------------------------------------------------------------------
vk0    k0    0     {vddd}
vk1    k1    0     {vddd}
vk2    k2    0     {vddd}
ven    en    0     0
vtx    tx    0     0
rk0    k0    code0 1k
rk1    k1    code1 1k
rk2    k2    code2 1k
ren    en    ten   1k
rtx    tx    txb   1k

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
ac dec 50 1meg 1g
let zt = mag(v(xdut.s2dp) - v(xdut.s2dn))
wrdata zt.txt zt
noise v(xdut.s2dp, xdut.s2dn) iamb dec 50 100k 400meg
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
