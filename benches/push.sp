push: DC supply pushing of x3
* ----------------------------------------------------------------------------
* push.sp  DC supply pushing of x3 at the lock point
* ----------------------------------------------------------------------------
.include benches/fixture.inc
.csparam vddv = {vdd}

* supplies and enable
vvdd    vdd_src   0  {vdd}
vvddd   vddd_src  0  {vddd}
ven     en_src    0  pwl(0 0 5n 0 5.2n {vdd})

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
save v(lo_p) v(lo_n) v(xdut.a1) v(xdut.b1) v(vctrl_pin) v(vctrl_src)

* start-up and lock search
let lock_time = 150e-9
stop when time = 150n
tran 10p 2u 0 30p
source $ROOT/benches/band_code.ngs
source $ROOT/benches/lock_point.ngs
echo "lock_code = $&band_code"
echo "lock_vctrl_v = $&lock_vctrl"

* Each point settles within 30 kHz on two 30 ns windows of eight ring
* periods, inside the post script's 50 kHz, because 40 kHz let a 55 kHz drift
* through after a VDD step at slow_cold. Eight periods span nearly the whole
* window, so a late drift is seen by both.
let window_length    = 30e-9
let window_periods   = 8
let settle_tolerance = 30e3
let settle_limit     = 12

* The pairs run low-low, low-high, high-high, high-low, so only two steps
* move VDD and wait for the LDO.
let supply_vdd  = vector(4) * 0
let supply_vddd = vector(4) * 0
let supply_vdd[0]  = 1.14
let supply_vddd[0] = 1.14
let supply_vdd[1]  = 1.14
let supply_vddd[1] = 1.32
let supply_vdd[2]  = 1.32
let supply_vddd[2] = 1.32
let supply_vdd[3]  = 1.32
let supply_vddd[3] = 1.14
echo "vdd vddd from middle to" > push_points.txt
let supply_index = 0
while supply_index < 4
  let supply_value = supply_vdd[supply_index]
  alter vvdd dc = $&supply_value
  let supply_value = supply_vddd[supply_index]
  alter vvddd dc = $&supply_value

  * The window right after a step holds its transient and is skipped. At
  * slow_cold the post script saw 94 kHz across a VDDD step that the two
  * bench windows after it had passed.
  let lock_time = lock_time + window_length
  stop when time = $&lock_time
  resume

  source $x3_settle
  let supply_a = supply_vdd[supply_index]
  let supply_b = supply_vddd[supply_index]
  echo "push: VDD $&supply_a V, VDDD $&supply_b V, x3 $&x3_frequency Hz after $&settle_count windows"
  echo "$&supply_a $&supply_b $&settle_from $&settle_mid $&lock_time" >> push_points.txt
  let supply_index = supply_index + 1
end

* wave for the post script
linearize v(lo_p) v(lo_n) v(xdut.a1) v(xdut.b1) v(vctrl_pin) v(vctrl_src)
let lo   = v(lo_p) - v(lo_n)
let a1b1 = v(xdut.a1) - v(xdut.b1)
let vpin = v(vctrl_pin)
let vsrc = v(vctrl_src)
wrdata push_wave.txt lo a1b1 vpin vsrc
.endc
.end
