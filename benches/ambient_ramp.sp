ambient_ramp: whole receiver, PRBS7 at 200 Mb/s through ambient ramps, code 4
* ---------------------------------------------------------------------------
* ambient_ramp.sp    Bit errors through ambient ramps and steps
* ---------------------------------------------------------------------------
* PRBS7 repeats from time zero while the ambient, amb in uA, ramps
* from 38 to 50 uA and back at 2 uA/us. Each ramp lasts 6 us, about six
* loop time constants at the slowest corner, so the tracking error
* settles before the ramp turns at the top of the range, where the sink
* carries most. A second record steps the ambient from 0 to 50 uA in 1 us
* and back, each level held for 4.5 us, for the recovery time.
.include ../circuits/winlux_core.spice
.include ../circuits/winlux_analog.spice
.include stimulus/prbs7_bits.inc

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
.param low = 38 high = 50 rise = 1u risen = 7u fall = 8u fallen = 14u stop = 15u
vamb   amb   0     pwl(0 {low} {rise} {low} {risen} {high} {fall} {high} {fallen} {low} {stop} {low})
gamb   vpd   pd    amb   0     1u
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

xdut   vdda  vddd  0     pd    pwr    code0 code1 code2 rsel0 rsel1 ten txb rx  winlux_analog
crx    rx    0     20f

.control
save v(bits) v(rx) v(amb)
set wr_singlescale
set wr_vecnames

* ramps at 2 uA/us
tran 1n 15u
wrdata ramp.txt v(bits) v(rx) v(amb)

* full-scale steps
alterparam low = 0
alterparam rise = 1u
alterparam risen = 2u
alterparam fall = 6.5u
alterparam fallen = 7.5u
alterparam stop = 12u
reset
tran 1n 12u
wrdata step.txt v(bits) v(rx) v(amb)
.endc
.end
