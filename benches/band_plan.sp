band_plan: x3 at every band code, VCTRL 0.5 V
* ----------------------------------------------------------------------------
* band_plan.sp  x3 at every band code, outside CI
* ----------------------------------------------------------------------------
.include benches/fixture.inc
.csparam vddv = {vdd}

* supplies and enable
vvdd    vdd_src   0  {vdd}
vvddd   vddd_src  0  {vddd}
ven     en_src    0  pwl(0 0 5n 0 5.2n {vdd})

.control
* scripts and saved nodes
set x3_window = $ROOT/benches/x3_window.ngs
set x3_node   = xdut.a1
set x3_settle = $ROOT/benches/x3_settle.ngs
set band_set  = $ROOT/benches/band_set.ngs
save v(xdut.a1)

* ring start at code 3
let crossing_level   = 0.45
let window_length    = 20e-9
let window_periods   = 3
let window_required  = 0
let settle_tolerance = 1e6
let settle_limit     = 12
let band_code = 3
let lock_time = 150e-9
stop when time = 150n
tran 10p 2u 0 30p
let x3_frequency = 0
let start_count  = 0
while x3_frequency <= 0
  if start_count >= 10
    echo "band_plan: the ring did not start by $&lock_time s"
    quit 1
  end
  source $x3_window
  let start_count = start_count + 1
end
let window_required = 1

* codes 0 to 7
let band_next = 0
while band_next < 8
  source $band_set
  source $x3_settle
  let x3_mhz = x3_frequency / 1e6
  echo "band_plan_code$&band_code = $&x3_mhz MHz"
  let band_next = band_next + 1
end
quit 0
.endc
.end
