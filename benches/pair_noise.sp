pair_noise: input-referred noise of the photodiode pair at code 7
* ---------------------------------------------------------------------------
* pair_noise.sp    Pair output noise over the whole photocurrent on pdp
* ---------------------------------------------------------------------------
* The light source reaches pdp as 70% fast current and 30% through a 5 ns
* lag, and the lagged part reaches pdn as well. The lag is a VCCS and a
* capacitor, so it adds no noise of its own. No KLU here: it breaks .noise.
.include ../circuits/winlux_pair.spice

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

vlight light 0     dc 0 ac 1
glag   0     lag   light lag   0.2m
clag   lag   0     1p
gfast  vpd   pdp   light 0     0.7
glagp  vpd   pdp   lag   0     0.3
glagn  vpd   pdn   lag   0     0.3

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

xdut   vdda  vddd  0     pdp   pdn   pwr    code0 code1 code2 rsel0 rsel1 ten txb rx  winlux_pair
crx    rx    0     20f

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1meg 1g
let zt = mag(v(xdut.s2dp) - v(xdut.s2dn))
wrdata zt.txt zt
noise v(xdut.s2dp, xdut.s2dn) vlight dec 50 100k 400meg
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
