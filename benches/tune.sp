tune: x3 frequency against VCTRL at the best band code
* ----------------------------------------------------------------------------
* tune.sp  x3 frequency against VCTRL at the best band code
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

* start-up and band code
let lock_time = 150e-9
stop when time = 150n
tran 10p 2u 0 30p
source $ROOT/benches/band_code.ngs
echo "band_code = $&band_code"

* Three ring periods fit a 20 ns window down to 200 MHz of ring frequency
* (600 MHz of x3).
let window_length    = 20e-9

* A point is read once two windows agree within 0.15 MHz, which waits for
* VTUNE and the bias nodes. That is tighter than the post script's 0.25 MHz,
* because a drifting pair reads differently in periods of A1 and in LO
* crossings. At 0.2 MHz the 0.6 V point of the ss, 85 C crossing with wcs
* passives passed here and read 280 kHz in the post script (make crossings,
* commit 52b063c).
let settle_tolerance = 0.15e6

* Below the cut-in x3 crept on for 300 ns after the step to 0 V (run
* after_tune_sch, typ, schematic), so a point may take 20 windows.
let settle_limit     = 20

* The pin must come within 50 uV of its source, because below the
* converter's cut-in x3 does not follow the pin.
let vctrl_tolerance  = 50e-6

* Points 0.2 V apart hold the band ends at 0.2 and 0.8 V and the slopes at
* 0.3, 0.5 and 0.7 V. Points below 0.5 V are read going down, because
* stepped up from 0 V, x3 at 0.2 V did not move for some 60 ns after the pin
* and two windows read in that time agreed 4.8 MHz below the value read from
* 0.1 V (runs after_tune_sch and before_tune_sch, typ, schematic). Stepped
* down, x3 follows at once.
let tune_points = vector(7) * 0.2
let tune_points[0] = 0.4
let tune_points[1] = 0.2
let tune_points[2] = 0
let tune_points[6] = vddv

* VCTRL points up to VDD
let tune_index = 0
let tune_last  = 0.5
echo "vctrl from middle to" > tune_points.txt
while tune_index < 7
  let tune_vctrl = tune_points[tune_index]
  let vctrl_from = tune_last
  let vctrl_to   = tune_vctrl
  source $vctrl_step
  let tune_last = tune_vctrl
  source $x3_settle
  echo "tune: VCTRL $&tune_vctrl V, x3 $&x3_frequency Hz after $&settle_count windows"
  echo "$&tune_vctrl $&settle_from $&settle_mid $&lock_time" >> tune_points.txt
  let tune_index = tune_index + 1
end

* wave for the post script
linearize v(lo_p) v(lo_n) v(xdut.a1) v(xdut.b1) v(vctrl_pin) v(vctrl_src)
let lo   = v(lo_p) - v(lo_n)
let a1b1 = v(xdut.a1) - v(xdut.b1)
let vpin = v(vctrl_pin)
let vsrc = v(vctrl_src)
wrdata tune_wave.txt lo a1b1 vpin vsrc
.endc
.end
