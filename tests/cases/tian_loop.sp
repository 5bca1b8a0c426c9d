Tian probe on a two-pole VCVS loop
* ---------------------------------------------------------------------------
* tian_loop.sp    Tian probe on a two-pole VCVS loop
* ---------------------------------------------------------------------------
.param gain=100

* Inverting amplifier and first pole
e1     amp   0     0     fb    {gain}
r1     amp   drv   1k
c1     drv   0     1n

* Tian probe at drv
* itian injects into the + node of vtian, and the loop gain is computed from v(drv) and i(vtian).
vtian  drv   load  dc 0  ac 1
itian  0     drv   dc 0  ac 0

* Second pole, loading the first
r2     load  fb    1k
c2     fb    0     10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run 1, probe source
ac dec 100 1k 1g
let v1 = v(drv)
let i1 = i(vtian)
set run1 = $curplot

* Run 2, injected current
alter @vtian[acmag]=0
alter @itian[acmag]=1
ac dec 100 1k 1g
let v2 = v(drv)
let i2 = i(vtian)
let v1 = {$run1}.v1
let i1 = {$run1}.i1
wrdata tian.txt v1 i1 v2 i2
.endc
.end
