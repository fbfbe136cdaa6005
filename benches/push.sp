push: DC supply pushing of x3 and the ring's own dF3/dVCORE
* ----------------------------------------------------------------------------
* push.sp  DC supply pushing and the ring's own dF3/dVCORE
* ----------------------------------------------------------------------------
.include benches/fixture.inc
.csparam vddv = {vdd}

vvdd    vdd_src   0  {vdd}
vvddd   vddd_src  0  {vddd}
ven     en_src    0  pwl(0 0 5n 0 5.2n {vdd})

* The ring alone on a forced VCORE, with its own bias on quiet supplies and
* the macro's band and VCTRL pins, gives dF3/dVCORE without the LDO.
vcore2   vcore2_src  0          0.9
rcore2   vcore2_src  vcore2     1
vquiet   vdd2        0          {vdd}
vquietd  vddd2       0          {vddd}
xbias2   vdd2 vcore2 0 iref2 vref_pin vctrl_pin en_pin iota2 ibuf2 vtune2 run2 runb2  bias
iiref2   0 iref2 10u
riref2   iref2 0 1meg
ciref2   iref2 0 1p
riota2   iota2 0 20k
ribuf2   ibuf2 0 20k
xcore2   a12 a22 a32 b12 b22 b32 sa2 sb2 vtune2 run2 runb2 band0_pin band1_pin band2_pin
+        w02 vcore2 vddd2 0  liatrio_core
xtank2   sa2 sb2 0  lc_tank

.control
set wr_singlescale
set wr_vecnames
save v(lo_p) v(lo_n) v(xdut.a1) v(xdut.b1) v(vctrl_pin) v(vctrl_src)
+ v(a12) v(b12) v(sa2) v(sb2)

* start-up and lock search
let lk_t = 150e-9
stop when time = 150n
tran 10p 1.2u 0 20p
source $ROOT/benches/band_code.ngs
source $ROOT/benches/lock_point.ngs
echo "lock_code = $&lk_code"
echo "lock_vctrl_v = $&lk_vctrl"

* supply pairs: together low and high, then opposite; the forced VCORE
* steps by -10 and +10 mV beside the first two
let ps_vdd   = vector(4)
let ps_vddd  = vector(4)
let ps_core  = vector(4)
let ps_vdd[0]  = 1.14
let ps_vddd[0] = 1.14
let ps_core[0] = 0.89
let ps_vdd[1]  = 1.32
let ps_vddd[1] = 1.32
let ps_core[1] = 0.91
let ps_vdd[2]  = 1.32
let ps_vddd[2] = 1.14
let ps_core[2] = 0.9
let ps_vdd[3]  = 1.14
let ps_vddd[3] = 1.32
let ps_core[3] = 0.9
echo "vdd vddd vcore from to" > push_points.txt
let ps_index = 0
while ps_index < 4
  let ps_value = ps_vdd[ps_index]
  alter vvdd dc = $&ps_value
  let ps_value = ps_vddd[ps_index]
  alter vvddd dc = $&ps_value
  let ps_value = ps_core[ps_index]
  alter vcore2 dc = $&ps_value
  let lk_t = lk_t + 80e-9
  stop when time = $&lk_t
  resume
  let ps_from = lk_t - 30e-9
  let ps_a = ps_vdd[ps_index]
  let ps_b = ps_vddd[ps_index]
  let ps_c = ps_core[ps_index]
  echo "$&ps_a $&ps_b $&ps_c $&ps_from $&lk_t" >> push_points.txt
  let ps_index = ps_index + 1
end

linearize v(lo_p) v(lo_n) v(xdut.a1) v(xdut.b1) v(vctrl_pin) v(vctrl_src)
+ v(a12) v(b12) v(sa2) v(sb2)
let lo    = v(lo_p) - v(lo_n)
let a1b1  = v(xdut.a1) - v(xdut.b1)
let vpin  = v(vctrl_pin)
let vsrc  = v(vctrl_src)
let ring  = v(a12)
let ring2 = v(a12) - v(b12)
let tank2 = v(sa2) - v(sb2)
wrdata push_wave.txt lo a1b1 vpin vsrc ring ring2 tank2
.endc
.end
