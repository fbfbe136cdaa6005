lo: x3 LO, w0 and supply current at the lock point
* ----------------------------------------------------------------------------
* lo.sp  x3 LO, w0 and supply current at lock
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
save v(lo_p) v(lo_n) v(w0) v(xdut.a1) v(xdut.b1) i(vvdd) i(vvddd)
+ v(vctrl_pin) v(vctrl_src)

* Set in the constant plot, so that the linearized plot sees it.
let steady_from = 0

* start-up and lock search
let lock_time = 150e-9
stop when time = 150n
tran 12p 1.2u 0 30p
source $ROOT/benches/band_code.ngs
source $ROOT/benches/lock_point.ngs
echo "lock_code = $&band_code"
echo "lock_vctrl_v = $&lock_vctrl"

* The 49.2 ns halves are settled here within 0.15 MHz, against the post
* script's 0.25 MHz. With only the lock point's 15 ns pair passed at
* 0.25 MHz, the halves read 260.7 kHz apart (typ, CI run of commit 8422b80).
* The margin covers the bench reading ring periods of A1 and the post script
* reading LO crossings.
let window_length    = 4096 * 12e-12
let window_periods   = 12
let settle_tolerance = 0.15e6
let settle_limit     = 12
source $x3_settle

* The steady window is the settled pair, 8192 points at 12 ps, so fft pads
* nothing and its 10.2 MHz bins resolve the 610 and 1220 MHz spurs.
let steady_from = settle_from
let window_end  = steady_from + 8192 * 12e-12 + 12e-12
stop when time = $&window_end
resume
linearize v(lo_p) v(lo_n) v(w0) v(xdut.a1) v(xdut.b1) i(vvdd) i(vvddd)
+ v(vctrl_pin) v(vctrl_src)

* window vectors
let sample_first = floor(steady_from / 12e-12 + 0.5)
let sample_last  = sample_first + 8191
let w_time = time[sample_first, sample_last]
let w_lo   = v(lo_p)[sample_first, sample_last] - v(lo_n)[sample_first, sample_last]
let w_w0   = v(w0)[sample_first, sample_last]
let w_ring = v(xdut.a1)[sample_first, sample_last] - v(xdut.b1)[sample_first, sample_last]
let w_idd  = -i(vvdd)[sample_first, sample_last] - i(vvddd)[sample_first, sample_last]
let w_pin  = v(vctrl_pin)[sample_first, sample_last]
let w_src  = v(vctrl_src)[sample_first, sample_last]

* window plot
set run_plot = $curplot
setplot new
let time  = {$run_plot}.w_time
let lo    = {$run_plot}.w_lo
let w0    = {$run_plot}.w_w0
let a1b1  = {$run_plot}.w_ring
let idd   = {$run_plot}.w_idd
let vpin  = {$run_plot}.w_pin
let vsrc  = {$run_plot}.w_src
settype time time
setscale time

* wave and spectrum
wrdata lo_wave.txt lo w0 a1b1 idd vpin vsrc
fft lo
wrdata lo_spectrum.txt mag(lo)
.endc
.end
