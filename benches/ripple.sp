ripple: x3 sidebands of a 20 mVpp, 20 MHz supply ripple
* ----------------------------------------------------------------------------
* ripple.sp  x3 sidebands of a 20 MHz supply ripple
* ----------------------------------------------------------------------------
.include benches/fixture.inc
.csparam vddv = {vdd}

* square ripple, gated by sign
vvdd    vdd_dc    0        {vdd}
vvddd   vddd_dc   0        {vddd}
vsquare square    0        pulse(-10m 10m 0 1n 1n 24n 50n)
vgate   gate      0        0
vgated  gated     0        0
brvdd   vdd_src   vdd_dc   v = v(square) * v(gate)
brvddd  vddd_src  vddd_dc  v = v(square) * v(gated)
ven     en_src    0        pwl(0 0 5n 0 5.2n {vdd})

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

* Set in the constant plot, so that later plots see them.
let window_start = vector(3) * 0
let window_size  = vector(3) * 0

* Windows are 8192 points over 250 ns, five ripple periods, so the 20 MHz
* sidebands fall five 4 MHz bins from the carrier, clear of its skirt.
let ripple_step = 250e-9 / 8192

* start-up and lock search
let lock_time = 150e-9
stop when time = 150n
tran $&ripple_step 1.5u 0 30p
source $ROOT/benches/band_code.ngs
source $ROOT/benches/lock_point.ngs
echo "lock_code = $&band_code"
echo "lock_vctrl_v = $&lock_vctrl"

* Settling is judged before the ripple, whose FM moves a window by up to
* 0.25 MHz, on two 30 ns windows within 60 kHz, inside the post script's
* 0.1 MHz. Two 15 ns windows within 75 kHz read 103.3 kHz apart in the post
* script (typ, CI run of commit 8422b80), because the bench reads ring
* periods of A1, only four in 15 ns, and the post script LO crossings.
let window_length    = 30e-9
let window_periods   = 8
let settle_tolerance = 60e3
let settle_limit     = 12
source $x3_settle
let window_start[0] = settle_from
let window_size[0]  = floor(2 * window_length / ripple_step + 0.5)

* in phase, then antiphase
alter vgate dc = 1
alter vgated dc = 1
let window_start[1] = lock_time + 30e-9
let window_size[1]  = 8192
let lock_time = window_start[1] + 8192 * ripple_step
stop when time = $&lock_time
resume
alter vgated dc = -1
let window_start[2] = lock_time + 30e-9
let window_size[2]  = 8192
let lock_time = window_start[2] + 8192 * ripple_step
stop when time = $&lock_time
resume

linearize v(lo_p) v(lo_n) v(xdut.a1) v(xdut.b1) v(vctrl_pin) v(vctrl_src)
set run_plot = $curplot

* one plot per window
foreach window_case 0 1 2
  setplot $run_plot
  let sample_first = floor(window_start[$window_case] / ripple_step + 0.5)
  let sample_last  = sample_first + window_size[$window_case] - 1
  let w_time = time[sample_first, sample_last]
  let w_lo   = v(lo_p)[sample_first, sample_last] - v(lo_n)[sample_first, sample_last]
  let w_ring = v(xdut.a1)[sample_first, sample_last] - v(xdut.b1)[sample_first, sample_last]
  let w_pin  = v(vctrl_pin)[sample_first, sample_last]
  let w_src  = v(vctrl_src)[sample_first, sample_last]
  setplot new
  let time = {$run_plot}.w_time
  let lo   = {$run_plot}.w_lo
  let a1b1 = {$run_plot}.w_ring
  let vpin = {$run_plot}.w_pin
  let vsrc = {$run_plot}.w_src
  settype time time
  setscale time
  wrdata ripple_wave_$window_case lo a1b1 vpin vsrc
  if $window_case > 0
    fft lo
    wrdata ripple_spectrum_$window_case mag(lo)
  end
end
.endc
.end
