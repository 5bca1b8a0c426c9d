core_ac: core transimpedance and bandwidth at the eight codes
* ---------------------------------------------------------------------------
* core_ac.sp    Core transimpedance and bandwidth per code
* ---------------------------------------------------------------------------
* The whole receiver is simulated, so the s2d sees the limiter as its load.
.include ../circuits/winlux_core.spice
.include ../circuits/winlux_analog.spice

.param iamb = 0
.csparam level = {vddd}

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
* Digital pins through driver resistance
* ---------------------------------------------------------------------------
vk0    k0    0     0
vk1    k1    0     0
vk2    k2    0     0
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
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4) % 2
  alter vk0 dc = bit0 * level
  alter vk1 dc = bit1 * level
  alter vk2 dc = bit2 * level
  ac dec 50 1meg 3g
  let zt = mag(v(xdut.s2dp) - v(xdut.s2dn))
  wrdata ac_code{$code}.txt zt
end
.endc
.end
