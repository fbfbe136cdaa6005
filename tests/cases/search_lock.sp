search test: lock point on a curve that flattens towards cut-in
* ----------------------------------------------------------------------------
* search_lock.sp  lock point on a stand-in tuning curve
* ----------------------------------------------------------------------------

* fixture VCTRL source
vctrl   vctrl_src  0          0.5
rvctrl  vctrl_src  vctrl_pin  500
cvctrl  vctrl_pin  0          20p

* x3 = 907 MHz + 600 MHz/V2 (VCTRL - 0.25 V)^2 above 0.25 V, the shape read
* at slow_cold on the drawn core, gives 944.5 MHz at 0.5 V and 915 MHz at
* 0.365 V. The phase is the integral of the ring frequency on a 1 F capacitor.
.subckt lock_ring out vctrl
bfreq   0      phase  i = (907e6 + 600e6 * pow(max(v(vctrl) - 0.25, 0), 2)) / 3
cphase  phase  0      1
ba1     a1     0      v = 0.45 + 0.5 * sin(2 * pi * v(phase))
r1      a1     out    1k
.ends

xdut    node   vctrl_pin  lock_ring
rnode   node   0          1k

.control
set x3_window  = benches/x3_window.ngs
set x3_node    = xdut.a1
set x3_settle  = benches/x3_settle.ngs
set vctrl_step = benches/vctrl_step.ngs
set run_to     = benches/run_to.ngs
let lock_time       = 100e-9
let lock_target     = 915e6
let crossing_level  = 0.45
let window_length   = 15e-9
let window_periods  = 3
let window_required = 1
let settle_limit    = 8
let settle_start    = -1e12
let band_code       = 1
let band_frequency  = 944.5e6
stop when time = 100n
tran 10p 1u 0 20p uic
source benches/lock_point.ngs
echo "vctrl = $&lock_vctrl"
echo "frequency = $&lock_frequency"
echo "steps = $&lock_count"
.endc
.end
