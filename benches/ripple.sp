ripple: x3 sidebands of a 20 mVpp, 20 MHz supply ripple
* ----------------------------------------------------------------------------
* ripple.sp  x3 sidebands of a 20 MHz supply ripple
* ----------------------------------------------------------------------------
.include benches/fixture.inc
.csparam vddv = {vdd}

* 20 mVpp square ripple with 1 ns edges, gated onto each rail by a sign
* (0 off, 1 in phase, -1 in antiphase)
vvdd    vdd_dc    0        {vdd}
vvddd   vddd_dc   0        {vddd}
vsquare square    0        pulse(-10m 10m 0 1n 1n 24n 50n)
vgate   gate      0        0
vgated  gated     0        0
brvdd   vdd_src   vdd_dc   v = v(square) * v(gate)
brvddd  vddd_src  vddd_dc  v = v(square) * v(gated)
ven     en_src    0        pwl(0 0 5n 0 5.2n {vdd})

.control
set wr_singlescale
set wr_vecnames
save v(lo_p) v(lo_n) v(xdut.a1) v(xdut.b1) v(vctrl_pin) v(vctrl_src)

* window starts, kept in the constant plot so that later plots see them
let rp_from1 = 0
let rp_from2 = 0

* start-up and lock search
let lk_t = 150e-9
stop when time = 150n
tran 20p 1.5u 0 20p
source $ROOT/benches/band_code.ngs
source $ROOT/benches/lock_point.ngs
echo "lock_code = $&lk_code"
echo "lock_vctrl_v = $&lk_vctrl"

* in phase, then antiphase; each window of 16384 points at 20 ps (3 MHz
* bins, so the 20 MHz sidebands sit 6.5 bins from the carrier) follows
* 30 ns of ripple
alter vgate dc = 1
alter vgated dc = 1
let rp_from1 = lk_t + 30e-9
let lk_t = rp_from1 + 16384 * 20e-12
stop when time = $&lk_t
resume
alter vgated dc = -1
let rp_from2 = lk_t + 30e-9
let lk_t = rp_from2 + 16384 * 20e-12
stop when time = $&lk_t
resume

linearize v(lo_p) v(lo_n) v(xdut.a1) v(xdut.b1) v(vctrl_pin) v(vctrl_src)
set rp_plot = $curplot
foreach rp_case 1 2
  setplot $rp_plot
  let rp_n1 = floor(rp_from$rp_case / 20e-12 + 0.5)
  let rp_n2 = rp_n1 + 16383
  let w_time = time[rp_n1, rp_n2]
  let w_lo   = v(lo_p)[rp_n1, rp_n2] - v(lo_n)[rp_n1, rp_n2]
  let w_ring = v(xdut.a1)[rp_n1, rp_n2] - v(xdut.b1)[rp_n1, rp_n2]
  let w_pin  = v(vctrl_pin)[rp_n1, rp_n2]
  let w_src  = v(vctrl_src)[rp_n1, rp_n2]
  setplot new
  let time = {$rp_plot}.w_time
  let lo   = {$rp_plot}.w_lo
  let a1b1 = {$rp_plot}.w_ring
  let vpin = {$rp_plot}.w_pin
  let vsrc = {$rp_plot}.w_src
  settype time time
  setscale time
  wrdata ripple_wave_$rp_case lo a1b1 vpin vsrc
  fft lo
  wrdata ripple_spectrum_$rp_case mag(lo)
end
.endc
.end
