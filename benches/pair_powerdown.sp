pair_powerdown: photodiode pair, supply current, input clamps and wake-up of the power-down pin
* ---------------------------------------------------------------------------
* pair_powerdown.sp    Power-down of the photodiode pair
* ---------------------------------------------------------------------------
* Records as in powerdown.sp, with the ambient on pdp and on pdn, both inputs
* recorded against vdda, and the start-up bench's monitored nodes.
.include ../circuits/winlux_pair.spice

.param iamb    = 0
.param pd_from = 1
.param pd_to   = 0
.param edge    = 1n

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

.param rate0 = 0
.param rate1 = 0
vrs0   rs0   0     {vddd * rate0}
vrs1   rs1   0     {vddd * rate1}
rrs0   rs0   rsel0 1k
rrs1   rs1   rsel1 1k

* enable steps from pd_from to pd_to at 1 us
vpwr   pwrs  0     pwl(0 {vddd * pd_from} 1u {vddd * pd_from} {1u + edge} {vddd * pd_to})
rpwr   pwrs  pwr   1k

xdut   vdda  vddd  0     pdp   pdn   pwr   code0 code1 code2 rsel0 rsel1 ten txb rx  winlux_pair
crx    rx    0     20f

.control
set wr_singlescale
set wr_vecnames
save v(vdda) v(pdp) v(pdn) v(pwr) vdda#branch vddd#branch v(xdut.ib_tiap) v(xdut.ib_tian)
+    v(xdut.ib_loopp) v(xdut.ib_loopn) v(xdut.xloopp.int) v(xdut.xloopn.int) v(xdut.xtref.vtest)
+    v(xdut.xtref.tgate) v(xdut.xtref.tsink)

* entry while receiving
tran 10n 4u
wrdata rails_entry_p.txt v(vdda) v(pdp)
wrdata rails_entry_n.txt v(vdda) v(pdn)

* wake at 200 Mb/s
alterparam pd_from = 0
alterparam pd_to = 1
reset
tran 10n 31u
meas tran ia avg vdda#branch from=0.2u to=0.9u
meas tran id avg vddd#branch from=0.2u to=0.9u
let current_ua = (abs(ia) + abs(id)) * 1e6
print current_ua
let tgate_vsg = v(vdda) - v(xdut.xtref.tgate)
wrdata rails_fast_p.txt v(vdda) v(pdp)
wrdata rails_fast_n.txt v(vdda) v(pdn)
wrdata wake_fast.txt v(pwr) v(pdp) v(pdn) v(xdut.ib_tiap) v(xdut.ib_tian) v(xdut.ib_loopp) v(xdut.ib_loopn)
+ v(xdut.xloopp.int) v(xdut.xloopn.int) v(xdut.xtref.vtest) tgate_vsg v(xdut.xtref.tsink)

* wake at 25 Mb/s
alterparam rate0 = 1
alterparam rate1 = 1
reset
tran 10n 31u
let tgate_vsg = v(vdda) - v(xdut.xtref.tgate)
wrdata rails_slow_p.txt v(vdda) v(pdp)
wrdata rails_slow_n.txt v(vdda) v(pdn)
wrdata wake_slow.txt v(pwr) v(pdp) v(pdn) v(xdut.ib_tiap) v(xdut.ib_tian) v(xdut.ib_loopp) v(xdut.ib_loopn)
+ v(xdut.xloopp.int) v(xdut.xloopn.int) v(xdut.xtref.vtest) tgate_vsg v(xdut.xtref.tsink)
.endc
.end
