cid_low: whole receiver, 15-bit runs at 25 Mb/s on ambient light, code 4
* ---------------------------------------------------------------------------
* cid_low.sp    Bit errors and eye on 15-bit runs, 25 Mb/s
* ---------------------------------------------------------------------------
* One PRBS7 period with a run of 15 ones and one of 15 zeros inserted;
* each run lasts 600 ns at this rate.
.include ../circuits/winlux_core.spice
.include ../circuits/winlux_analog.spice
.include stimulus/cid_bits_25m.inc

.param iamb = 50u
.param ipp  = 20u

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vdda   vdda  0     {vdd}
vddd   vddd  0     {vddd}
vpd    vpd   0     {vdd}

* ---------------------------------------------------------------------------
* Photodiode model
* ---------------------------------------------------------------------------
cpd    vpd   pd    300f
idark  vpd   pd    1n
iamb   vpd   pd    {iamb}
gdata  vpd   pd    bits  0     {ipp}

* ---------------------------------------------------------------------------
* Digital pins through driver resistance, code 4 (300 fF)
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

* ---------------------------------------------------------------------------
* Receiver, rx_data loaded by the test logic's input and a wire
* ---------------------------------------------------------------------------
* rate_sel through driver resistance, 11
.param rate0 = 1
.param rate1 = 1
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
save v(bits) v(rx) v(xdut.s2dp) v(xdut.s2dn)
tran 500p 8.07u
let eye = v(xdut.s2dp) - v(xdut.s2dn)
set wr_singlescale
set wr_vecnames
wrdata chain.txt v(bits) v(rx) eye
.endc
.end
