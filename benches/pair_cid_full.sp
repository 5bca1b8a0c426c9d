pair_cid_full: photodiode pair, 15-bit runs at 200 Mb/s, code 4
* ---------------------------------------------------------------------------
* pair_cid_full.sp    Pair bit errors and eye on 15-bit runs, 200 Mb/s
* ---------------------------------------------------------------------------
* The light reaches pdp as 70% fast current and 30% through a 5 ns lag, and
* the lagged part reaches pdn as well. The lag is a VCCS into a capacitor.
.include ../circuits/winlux_pair.spice
.include stimulus/cid_bits.inc

.param iambp = 50u
.param iambn = 50u
.param ipp   = 20u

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
iambp  vpd   pdp   {iambp}
iambn  vpd   pdn   {iambn}

glag   0     lag   bits  lag   0.2m
clag   lag   0     1p
gfast  vpd   pdp   bits  0     {0.7 * ipp}
glagp  vpd   pdp   lag   0     {0.3 * ipp}
glagn  vpd   pdn   lag   0     {0.3 * ipp}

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
* Pair, rx_data loaded by the test logic's input and a wire
* ---------------------------------------------------------------------------
* rate_sel through driver resistance, 00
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
save v(bits) v(rx) v(xdut.s2dp) v(xdut.s2dn)
tran 100p 1.03u
let eye = v(xdut.s2dp) - v(xdut.s2dn)
set wr_singlescale
set wr_vecnames
wrdata chain.txt v(bits) v(rx) eye
.endc
.end
