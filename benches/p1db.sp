p1db: input 1-dB compression, 10 MHz sine on top of 50 uA ambient
* ---------------------------------------------------------------------------
* p1db.sp    Input 1-dB compression point at the s2d output
* ---------------------------------------------------------------------------
.include ../circuits/winlux_core.spice
.include ../circuits/winlux_analog.spice

.param iamb = 50u
.param app  = 10

* ---------------------------------------------------------------------------
* Supplies and photodiode model, sine of app uA peak to peak
* ---------------------------------------------------------------------------
* Light only adds to the ambient, so the sine rides on iamb with its minimum
* there. The operating point starts the DC loop settled at the sine's mean.
vdda   vdda  0     {vdd}
vddd   vddd  0     {vddd}
vpd    vpd   0     {vdd}
cpd    vpd   pd    300f
idark  vpd   pd    1n
isig   vpd   pd    dc {iamb + app * 0.5u} sin({iamb + app * 0.5u} {app * 0.5u} 10meg)

* ---------------------------------------------------------------------------
* Digital pins through driver resistance, code 4
* ---------------------------------------------------------------------------
vk0    k0    0     0
vk1    k1    0     0
vk2    k2    0     {vddd}
vten   test  0     0
vtx    tx    0     0
rk0    k0    code0 1k
rk1    k1    code1 1k
rk2    k2    code2 1k
rten   test  ten   1k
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
save v(xdut.s2dp) v(xdut.s2dn)
* The first amplitude, 2 uA pp, is the small-signal reference for the gain.
foreach amplitude 002 010 020 030 040 050 060 080 100
  alterparam app = $amplitude
  reset
  tran 1n 400n
  let out = v(xdut.s2dp) - v(xdut.s2dn)
  wrdata p1db_{$amplitude}.txt out
end
.endc
.end
