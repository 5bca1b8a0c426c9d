ambient: TIA input movement for 0 to 50 uA of ambient light
* ---------------------------------------------------------------------------
* ambient.sp    TIA input shift over the ambient range
* ---------------------------------------------------------------------------
.include ../circuits/winlux_core.spice
.include ../circuits/winlux_analog.spice

* ---------------------------------------------------------------------------
* Supplies and photodiode model
* ---------------------------------------------------------------------------
vdda   vdda  0     {vdd}
vddd   vddd  0     {vddd}
vpd    vpd   0     {vdd}
cpd    vpd   pd    300f
idark  vpd   pd    1n
iamb   vpd   pd    0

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
dc iamb 0 50u 5u
let shift_mv = abs(v(pd)[10] - v(pd)[0]) * 1000
let pd_mv    = v(pd)[0] * 1000
let reverse0_v  = v(vpd)[0] - v(pd)[0]
let reverse50_v = v(vpd)[10] - v(pd)[10]
print shift_mv pd_mv reverse0_v reverse50_v
.endc
.end
