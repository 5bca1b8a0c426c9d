pair_bias: photodiode pair's bias currents, steered test current and output load
* ---------------------------------------------------------------------------
* pair_bias.sp    Pair bias currents, steered test current and load
* ---------------------------------------------------------------------------
* Each PMOS bias output is held at 0.70 V and ib_cm at 1.6 V. outp and outn
* are held at the TIA input level. The test current is the larger of the
* currents into outp with bit high and into outn with bit low, and the leak
* is the larger current into the unselected side. With en low, the
* capacitance on each output is read from its admittance at 10 MHz.

* ---------------------------------------------------------------------------
* Supplies and pins
* ---------------------------------------------------------------------------
vdda   vdda  0     {vdd}
vddd   vddd  0     {vddd}
ven    en    0     {vddd}
vbit   bit   0     0
ren    en    ten   1k
rbit   bit   tbit  1k
.csparam level = {vddd}

* ---------------------------------------------------------------------------
* Pair bias with its outputs held, reference and steered source
* ---------------------------------------------------------------------------
xbias  vdda  0     ib_tiap ib_tian ib_loopp ib_loopn ib_degenp ib_degenn
+      ib_s2d ib_lim ib_testref ib_cm ib_rate vdda 0                   winlux_pairbias
xtref  vdda  0     ib_testref ib_test vdda 0                          winlux_testref
xtest  vdda  vddd  0     outp  outn  ten   tbit  ib_test              winlux_pairsrc
vtiap  ib_tiap   0 0.70
vtian  ib_tian   0 0.70
vloopp ib_loopp  0 0.70
vloopn ib_loopn  0 0.70
vdegp  ib_degenp 0 0.70
vdegn  ib_degenn 0 0.70
vs2d   ib_s2d    0 0.70
vlim   ib_lim    0 0.70
vrate  ib_rate   0 0.70
vcm    ib_cm     0 1.6
voutp  outp      0 0.88 ac 0
voutn  outn      0 0.88 ac 0

.control
* bit low, current to outn
op
let ib_tiap_ua = i(vtiap) * 1e6
let ib_tian_ua = i(vtian) * 1e6
let ib_loopp_ua = i(vloopp) * 1e6
let ib_loopn_ua = i(vloopn) * 1e6
let ib_degenp_ua = i(vdegp) * 1e6
let ib_degenn_ua = i(vdegn) * 1e6
let ib_s2d_ua = i(vs2d) * 1e6
let ib_lim_ua = i(vlim) * 1e6
let ib_cm_ua = -i(vcm) * 1e6
print ib_tiap_ua ib_tian_ua ib_loopp_ua ib_loopn_ua ib_degenp_ua ib_degenn_ua ib_s2d_ua ib_lim_ua ib_cm_ua
let on_n = i(voutn)
let leak_p = i(voutp)
set low = $curplot

* bit high, current to outp
alter vbit dc = level
op
let on_p = i(voutp)
let leak_n = i(voutn)
let on_n = {$low}.on_n
let leak_p = {$low}.leak_p
let itest_p_ua = on_p * 1e6
let itest_n_ua = on_n * 1e6
let itest_ua = (itest_p_ua + itest_n_ua + abs(itest_p_ua - itest_n_ua)) / 2
let ileak_na = (abs(leak_p) + abs(leak_n) + abs(abs(leak_p) - abs(leak_n))) / 2 * 1e9
print itest_p_ua itest_n_ua itest_ua ileak_na

* en low, both outputs off
alter ven dc = 0
op
let ioff_p_na = abs(i(voutp)) * 1e9
let ioff_n_na = abs(i(voutn)) * 1e9
let ioff_na = (ioff_p_na + ioff_n_na + abs(ioff_p_na - ioff_n_na)) / 2
print ioff_p_na ioff_n_na ioff_na

* load on each output in turn, en low
alter voutp acmag = 1
ac lin 1 10meg 10meg
let cout_p_ff = -imag(i(voutp)) / (2 * pi * 10e6) * 1e15
set first = $curplot
alter voutp acmag = 0
alter voutn acmag = 1
ac lin 1 10meg 10meg
let cout_n_ff = -imag(i(voutn)) / (2 * pi * 10e6) * 1e15
let cout_p_ff = {$first}.cout_p_ff
print cout_p_ff cout_n_ff
.endc
.end
