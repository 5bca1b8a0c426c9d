pair_ambient: photodiode pair, input movement for 0 to 50 uA on each input
* ---------------------------------------------------------------------------
* pair_ambient.sp    Pair input shift over the ambient range
* ---------------------------------------------------------------------------
* Each input is swept with the other input's ambient at the far end of its
* range, 0 on pdn while pdp is swept and 50 uA on pdp while pdn is swept.
* The sinks' standing currents are read at the start of each sweep.
.include ../circuits/winlux_pair.spice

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
iambp  vpd   pdp   0
iambn  vpd   pdn   0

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
save all @m.xdut.xloopp.xmsk.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xloopn.xmsk.msky130_fd_pr__nfet_01v8_lvt[id]
dc iambp 0 50u 5u
let shiftp_mv = abs(v(pdp)[10] - v(pdp)[0]) * 1000
let pdp_mv    = v(pdp)[0] * 1000
let sinkp_ua  = @m.xdut.xloopp.xmsk.msky130_fd_pr__nfet_01v8_lvt[id][0] * 1e6
set first = $curplot
alter iambp dc = 50u
dc iambn 0 50u 5u
let shiftn_mv = abs(v(pdn)[10] - v(pdn)[0]) * 1000
let pdn_mv    = v(pdn)[0] * 1000
let sinkn_ua  = @m.xdut.xloopn.xmsk.msky130_fd_pr__nfet_01v8_lvt[id][0] * 1e6
let sinkp_ua  = {$first}.sinkp_ua
let sink_ua   = min(sinkp_ua, sinkn_ua)
let shiftp_mv = {$first}.shiftp_mv
let pdp_mv    = {$first}.pdp_mv
let shift_mv  = max(shiftp_mv, shiftn_mv)
print shiftp_mv shiftn_mv shift_mv pdp_mv pdn_mv sinkp_ua sinkn_ua sink_ua
.endc
.end
