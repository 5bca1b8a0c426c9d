headroom: saturation margin of the signal path and front-end supply drop, both channels
* ---------------------------------------------------------------------------
* headroom.sp    Saturation margins and vfe drop, both channels
* ---------------------------------------------------------------------------
* The first channel is built from the core's leaf blocks, so that every
* device keeps its schematic name. The extraction adds only capacitance, and
* the schematic is written as the layout's fingers, so the operating point
* is the drawn core's. The limiter's inputs are joined, which holds it at the
* balanced point that every edge passes.
*
* headroom.txt gets one line per device below, in this order: its position,
* its name and |vds| - |vdsat| in mV, and vfe.txt the drop below vdda of
* each vfe node. The log holds the same lines. The figure margin_mv is the
* least margin, worst_index the position of its device in the log, and
* each block's figure (tia_mv, pair_tiap_mv and so on) its own least
* margin. Diodes are saturated by construction and are left out, and so
* are switches and the logic.
.include ../circuits/winlux_pair.spice

.param iamb = 0

* ---------------------------------------------------------------------------
* Supplies and photodiode models
* ---------------------------------------------------------------------------
vdda   vdda  0     {vdd}
vddd   vddd  0     {vddd}
vpd    vpd   0     {vdd}
cpd    vpd   pd    300f
idark  vpd   pd    1n
iamb   vpd   pd    {iamb}
cpdp   vpd   pdp   300f
cpdn   vpd   pdn   300f
idarkp vpd   pdp   1n
idarkn vpd   pdn   1n
iambp  vpd   pdp   {iamb}
iambn  vpd   pdn   {iamb}

* ---------------------------------------------------------------------------
* Digital pins, code 4, 200 Mb/s, normal mode
* ---------------------------------------------------------------------------
vk0    code0 0     0
vk1    code1 0     0
vk2    code2 0     {vddd}
ven    ten   0     0
vtx    txb   0     0

* ---------------------------------------------------------------------------
* First channel from leaf blocks
* ---------------------------------------------------------------------------
xbias  vdda  0     ib_tia ib_dcloop ib_degen ib_s2d ib_lim ib_testref ib_rate vdda 0 winlux_bias
xrate  vdda  0     0     0     ib_rate fast1 fast2 fast3 slow1 slow2 slow3 start vdda winlux_rate
xtref  vdda  0     ib_testref ib_test vdda 0                        winlux_testref
xfe    vdda  0     vfe 0                                             winlux_fesupply
xtia   vfe   0     pd    tiaout tiaout ib_tia                        winlux_tia
xdegen vdda  0     tiaout dgout code0 code1 code2 ib_degen slow1 slow2 slow3 winlux_degen
xlpf   vdda  0     dgout dgavg slow1 slow2 slow3                     winlux_lpf
xs2d   vdda  0     dgout dgavg s2dp  s2dn  ib_s2d                    winlux_s2d
xloop  vdda  0     pd    pd    ib_dcloop fast1 fast2 fast3 start vdda 0 0 winlux_dcloop
xlim   vdda  vddd  0     s2dp  s2dp  rx    ib_lim vdda               winlux_limiter
xtest  vdda  vddd  0     pd    0     ten   txb   ib_test             winlux_testsrc

* ---------------------------------------------------------------------------
* Photodiode pair
* ---------------------------------------------------------------------------
* Power-down pin through driver resistance, high (on) unless the bench sets it
.param powered = 1
vpwr   pwrs  0     {vddd * powered}
rpwr   pwrs  pwr   1k

xpair  vdda  vddd  0     pdp   pdn   pwr    code0 code1 code2 0 0 ten txb rxp winlux_pair

.control
op

* ---------------------------------------------------------------------------
* Devices, one block a line
* ---------------------------------------------------------------------------
* A device drawn as fingers is listed by one finger, because its fingers
* share every node. Update these lines when a block's devices change.
set n = msky130_fd_pr__nfet_01v8
set p = msky130_fd_pr__pfet_01v8
set nl = msky130_fd_pr__nfet_01v8_lvt
set pl = msky130_fd_pr__pfet_01v8_lvt

set tia    = ( xmcorea.$n xmloada.$p xmmira.$n )
set loop   = ( xmpm.$n xmcp2.$p xmc2a.$n xmt1.$n xmt4a.$n xmpre.$p xmrl.$p xmi1a.$n xmi2a.$n xmld2.$p xmsk.$nl )
set degen  = ( xmampa.$n )
set s2d    = ( xmtpa.$n xmtna.$n xmpa.$n xmna.$n )
set lim    = ( xmt1.$n xmt2.$n xmt3.$n xmt4.$n xm1a.$n xm1b.$n xm2a1.$n xm2b1.$n xm3a.$n xm3b.$n xm4a1.$nl xm4b1.$nl xp4b.$pl )
set bias   = ( xmp3.$pl xmp4.$pl xmp5.$pl xmp6.$pl xmp7.$pl xmp8.$pl xmn3a.$n xmn3b.$n )
set pbias  = ( xmp3.$pl xmp4.$pl xmp5.$pl xmp6.$pl xmp7.$pl xmp8.$pl xmp9.$pl xmp10.$pl xmp11.$pl xmn3a.$n xmn3b.$n xmn4.$n )

set devices = ( )
foreach device $tia
  set devices = ( $devices xtia.$device xpair.xtiap.$device xpair.xtian.$device )
end
foreach device $loop
  set devices = ( $devices xloop.$device xpair.xloopp.$device xpair.xloopn.$device )
end
foreach device $degen
  set devices = ( $devices xdegen.$device xpair.xdgp.$device xpair.xdgn.$device )
end
foreach device $s2d
  set devices = ( $devices xs2d.$device xpair.xs2d.$device )
end
foreach device $lim
  set devices = ( $devices xlim.$device xpair.xlim.$device )
end
foreach device $bias
  set devices = ( $devices xbias.$device )
end
foreach device $pbias
  set devices = ( $devices xpair.xbias.$device )
end

* ---------------------------------------------------------------------------
* Margins and supply drops
* ---------------------------------------------------------------------------
let index = 0
foreach device $devices
  let index = index + 1
  let margin_mv = (abs(@m.{$device}[vds]) - abs(@m.{$device}[vdsat])) * 1000
  echo $&index $device $&margin_mv
  echo $&index $device $&margin_mv >> headroom.txt
end

let vfe_mv = (v(vdda) - v(vfe)) * 1000
let vfep_mv = (v(vdda) - v(xpair.vfep)) * 1000
let vfen_mv = (v(vdda) - v(xpair.vfen)) * 1000
echo vfe $&vfe_mv
echo vfe $&vfe_mv > vfe.txt
echo xpair.vfep $&vfep_mv
echo xpair.vfep $&vfep_mv >> vfe.txt
echo xpair.vfen $&vfen_mv
echo xpair.vfen $&vfen_mv >> vfe.txt
.endc
.end
