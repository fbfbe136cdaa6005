model_macro: whole macro at held-out VCTRL points of an unseen band code
* ----------------------------------------------------------------------------
* model_macro.sp  x3 of the whole macro at the model's held-out points
* ----------------------------------------------------------------------------
* run.inc holds the corner, the cells and the .param lines: compare_code
* and the VCTRL points compare_first to compare_third.
.include run.inc
.include benches/fixture.inc
.csparam vddv          = {vdd}
.csparam compare_code  = {compare_code}
.csparam compare_first = {compare_first}
.csparam compare_second = {compare_second}
.csparam compare_third = {compare_third}

vvdd    vdd_src   0  {vdd}
vvddd   vddd_src  0  {vddd}
ven     en_src    0  pwl(0 0 5n 0 5.2n {vdd})

.control
set wr_singlescale
set wr_vecnames
set x3_window  = $ROOT/benches/x3_window.ngs
set x3_node    = xdut.a1
set x3_settle  = $ROOT/benches/x3_settle.ngs
set band_set   = $ROOT/benches/band_set.ngs
set vctrl_step = $ROOT/benches/vctrl_step.ngs
set run_to     = $ROOT/benches/run_to.ngs
save v(lo_p) v(lo_n) v(xdut.a1) v(xdut.b1) v(vctrl_pin) v(vctrl_src)

* band code and first VCTRL point from the start
let band_code = 3
let band_next = compare_code
let lock_time = 1e-12
source $band_set
alter vctrl dc = $&compare_first

* window settings
* A point is read once two 24 ns windows agree within 0.3 MHz, a thirtieth
* of the 1% that the model must meet. A window holds four ring periods down
* to 625 MHz of x3 (code 2 at slow_cold and 0.3 V reads about 700 MHz).
let crossing_level   = 0.45
let window_length    = 24e-9
let window_periods   = 4
let window_required  = 1
let settle_tolerance = 0.3e6
let settle_limit     = 20
let settle_start     = -1e12
let vctrl_tolerance  = 50e-6

* points, the first once the ring runs at 160 ns
let lock_time = 160e-9
stop when time = 160n
tran 10p 1u 0 30p
compose compare_points values $&compare_first $&compare_second $&compare_third
echo "vctrl from middle to" > macro_points.txt
let compare_index = 0
while compare_index < 3
  let compare_vctrl = compare_points[compare_index]
  if compare_index > 0
    let vctrl_from = compare_points[compare_index - 1]
    let vctrl_to   = compare_vctrl
    source $vctrl_step
  end
  source $x3_settle
  echo "model_macro: VCTRL $&compare_vctrl V, x3 $&x3_frequency Hz after $&settle_count windows"
  echo "$&compare_vctrl $&settle_from $&settle_mid $&lock_time" >> macro_points.txt
  let compare_index = compare_index + 1
end

linearize v(lo_p) v(lo_n) v(xdut.a1) v(xdut.b1) v(vctrl_pin) v(vctrl_src)
let lo   = v(lo_p) - v(lo_n)
let a1b1 = v(xdut.a1) - v(xdut.b1)
let vpin = v(vctrl_pin)
let vsrc = v(vctrl_src)
wrdata macro_wave.txt lo a1b1 vpin vsrc
.endc
.end
