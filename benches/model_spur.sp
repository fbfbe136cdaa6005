model_spur: ring core alone with one node's capacitance raised
* ----------------------------------------------------------------------------
* model_spur.sp  mismatch spurs from a fixed imbalance on A2
* ----------------------------------------------------------------------------
* run.inc holds the corner, the cells and the .param lines: the band bits,
* buffer_current, core_voltage, tune_voltage and imbalance.
.include run.inc
.include benches/core_fixture.inc

* fixed imbalance
cimbalance a2 0 {imbalance}

.control
set wr_singlescale
set wr_vecnames
save v(a1) v(b1) v(lo_p) v(lo_n) v(w0)

* Window of 8192 points at 10 ps from 45 ns, so fft needs no zero padding
* and its 12.2 MHz bins resolve 2 f0 and 4 f0 from the carrier.
tran 10p 127n 0 30p
linearize v(lo_p) v(lo_n) v(a1) v(b1) v(w0)
let sample_first = 4500
let sample_last  = sample_first + 8191
let w_time = time[sample_first, sample_last]
let w_lo   = v(lo_p)[sample_first, sample_last] - v(lo_n)[sample_first, sample_last]
let w_ring = v(a1)[sample_first, sample_last] - v(b1)[sample_first, sample_last]
let w_w0   = v(w0)[sample_first, sample_last]
set run_plot = $curplot
setplot new
let time  = {$run_plot}.w_time
let lo    = {$run_plot}.w_lo
let a1b1  = {$run_plot}.w_ring
let w0    = {$run_plot}.w_w0
settype time time
setscale time
wrdata spur_wave.txt lo a1b1 w0
fft lo
wrdata spur_spectrum.txt mag(lo)
.endc
.end
