pair_input: photodiode pair, input capacitance of pdp and pdn in normal mode
* ---------------------------------------------------------------------------
* pair_input.sp    Capacitance that the pair presents at pdp and pdn
* ---------------------------------------------------------------------------
* A 1 A ac current drives each input in turn with the other input at rest.
* The input admittance of a shunt-feedback TIA is its closed-loop
* conductance in parallel with the capacitance at its input, so the
* capacitance is the admittance's imaginary part over omega at 10 MHz,
* far below the loop's bandwidth. The photodiodes' own 300 fF is excluded.
.include ../circuits/winlux_pair.spice

* ---------------------------------------------------------------------------
* Supplies and photodiode pair, test source disabled
* ---------------------------------------------------------------------------
vdda   vdda  0     {vdd}
vddd   vddd  0     {vddd}
vpd    vpd   0     {vdd}
cpdp   vpd   pdp   300f
cpdn   vpd   pdn   300f
idarkp vpd   pdp   1n
idarkn vpd   pdn   1n
iacp   vpd   pdp   dc 0 ac 1
iacn   vpd   pdn   dc 0 ac 0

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

xdut   vdda  vddd  0     pdp   pdn   pwr    code0 code1 code2 rsel0 rsel1 ten txb rx  winlux_pair
crx    rx    0     20f

.control
ac lin 1 10meg 10meg
let cin_p_ff = (imag(1 / v(pdp)) / (2 * pi * 10e6) - 300f) * 1e15
set first = $curplot
alter iacp ac = 0
alter iacn ac = 1
ac lin 1 10meg 10meg
let cin_n_ff = (imag(1 / v(pdn)) / (2 * pi * 10e6) - 300f) * 1e15
let cin_p_ff = {$first}.cin_p_ff
let cin_mismatch_pct = abs(cin_p_ff - cin_n_ff) / (cin_p_ff + cin_n_ff) * 200
print cin_p_ff cin_n_ff cin_mismatch_pct
.endc
.end
