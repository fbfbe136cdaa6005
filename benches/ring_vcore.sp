ring_vcore: the ring's own dF3/dVCORE on a forced VCORE
* ----------------------------------------------------------------------------
* ring_vcore.sp  ring dF3/dVCORE on a forced VCORE, outside CI
* ----------------------------------------------------------------------------
.include benches/fixture.inc
.csparam vddv = {vdd}

* supplies and enable
vvdd    vdd_src   0  {vdd}
vvddd   vddd_src  0  {vddd}
ven     en_src    0  pwl(0 0 5n 0 5.2n {vdd})

* copy on a forced VCORE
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
* scripts and saved nodes
set wr_singlescale
set wr_vecnames
set x3_window  = $ROOT/benches/x3_window.ngs
set x3_node    = xdut.a1
set x3_settle  = $ROOT/benches/x3_settle.ngs
set band_set   = $ROOT/benches/band_set.ngs
set vctrl_step = $ROOT/benches/vctrl_step.ngs
set run_to     = $ROOT/benches/run_to.ngs
save v(xdut.a1) v(xdut.b1) v(a12) v(b12) v(vctrl_pin)

* macro lock point, shared
let lock_time = 150e-9
stop when time = 150n
tran 10p 2u 0 30p
source $ROOT/benches/band_code.ngs
source $ROOT/benches/lock_point.ngs

* x3 from the copy's A1
set x3_node = a12

* After each step the copy settles within 40 kHz on 30 ns windows, inside
* the post script's 50 kHz, because VTUNE follows VCORE through its
* capacitor and the tuning path settles over a few windows.
let window_length    = 30e-9
let window_periods   = 6
let window_required  = 1
let settle_tolerance = 40e3
let settle_limit     = 12
echo "vcore from middle to" > ring_points.txt

* VCORE 10 mV either side
foreach core_value 0.89 0.91
  alter vcore2 dc = $core_value
  source $x3_settle
  echo "$core_value $&settle_from $&settle_mid $&lock_time" >> ring_points.txt
end

* wave for the post script
linearize v(a12) v(b12)
let ring  = v(a12)
let ring2 = v(a12) - v(b12)
wrdata ring_wave.txt ring ring2
.endc
.end
