core_block: drawn core alone, transimpedance and bandwidth per code
* ---------------------------------------------------------------------------
* core_block.sp    Core alone, bias from the bench, receiver loads
* ---------------------------------------------------------------------------
* The bias currents come from the bench. The TIA's supply comes through its
* filter, pd carries the DC loop and the test source, and the s2d drives the
* limiter, as in the receiver.
.include ../circuits/winlux_fesupply.spice
.include ../circuits/winlux_dcloop.spice
.include ../circuits/winlux_testsrc.spice
.include ../circuits/winlux_limiter.spice

.csparam level = {vddd}

* ---------------------------------------------------------------------------
* Supplies and bias currents
* ---------------------------------------------------------------------------
vdda   vdda  0     {vdd}
vddd   vddd  0     {vddd}
ibtia  vdda  ib_tia    10u
ibdg   vdda  ib_degen  10u
ibs2d  vdda  ib_s2d    10u
ibloop vdda  ib_dcloop 10u
iblim  vdda  ib_lim    10u
ibtest ib_test 0       8.7u

* ---------------------------------------------------------------------------
* Photodiode model at zero ambient
* ---------------------------------------------------------------------------
cpd    vdda  pd    300f
idark  vdda  pd    1n
isig   vdda  pd    0 ac 1

* ---------------------------------------------------------------------------
* Code pins through driver resistance
* ---------------------------------------------------------------------------
vk0    k0    0     0
vk1    k1    0     0
vk2    k2    0     0
rk0    k0    code0 1k
rk1    k1    code1 1k
rk2    k2    code2 1k

* ---------------------------------------------------------------------------
* Core with its receiver loads
* ---------------------------------------------------------------------------
xfe    vdda  0     vfe 0                                           winlux_fesupply
xcore  vdda  vfe   0     pd    tiaout tiaout outp outn code0 code1 code2
+      ib_tia ib_degen ib_s2d 0 0 0                            winlux_core
xloop  vdda  0     pd    pd    ib_dcloop vdda vdda vdda 0 vdda 0 0     winlux_dcloop
xtest  vdda  vddd  0     pd    0     0     0     ib_test               winlux_testsrc
xlim   vdda  vddd  0     outp  outn  rx    ib_lim vdda                 winlux_limiter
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
  let zt = mag(v(outp) - v(outn))
  wrdata ac_code{$code}.txt zt
end
.endc
.end
