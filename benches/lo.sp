lo: x3 LO, w0 and supply current at the lock point
* ----------------------------------------------------------------------------
* lo.sp  x3 LO, w0 and supply current at the lock point
* ----------------------------------------------------------------------------
.include benches/fixture.inc
.csparam vddv = {vdd}

vvdd    vdd_src   0  {vdd}
vvddd   vddd_src  0  {vddd}
ven     en_src    0  pwl(0 0 5n 0 5.2n {vdd})

.control
set wr_singlescale
set wr_vecnames
save v(lo_p) v(lo_n) v(w0) v(xdut.a1) v(xdut.b1) i(vvdd) i(vvddd)
+ v(vctrl_pin) v(vctrl_src)

* start-up and lock search
let lk_t = 150e-9
stop when time = 150n
tran 10p 900n 0 20p
source $ROOT/benches/band_code.ngs
source $ROOT/benches/lock_point.ngs

echo "lock_code = $&lk_code"
echo "lock_vctrl_v = $&lk_vctrl"

* steady window of 16384 points at 10 ps, so fft needs no zero padding
let lo_to = lk_t + 165e-9
stop when time = $&lo_to
resume
linearize v(lo_p) v(lo_n) v(w0) v(xdut.a1) v(xdut.b1) i(vvdd) i(vvddd)
+ v(vctrl_pin) v(vctrl_src)
let lo_n1 = floor(lk_t / 10e-12 + 0.5)
let lo_n2 = lo_n1 + 16383
let w_time = time[lo_n1, lo_n2]
let w_lo   = v(lo_p)[lo_n1, lo_n2] - v(lo_n)[lo_n1, lo_n2]
let w_w0   = v(w0)[lo_n1, lo_n2]
let w_ring = v(xdut.a1)[lo_n1, lo_n2] - v(xdut.b1)[lo_n1, lo_n2]
let w_idd  = -i(vvdd)[lo_n1, lo_n2] - i(vvddd)[lo_n1, lo_n2]
let w_pin  = v(vctrl_pin)[lo_n1, lo_n2]
let w_src  = v(vctrl_src)[lo_n1, lo_n2]
set lo_plot = $curplot
setplot new
let time  = {$lo_plot}.w_time
let lo    = {$lo_plot}.w_lo
let w0    = {$lo_plot}.w_w0
let a1b1  = {$lo_plot}.w_ring
let idd   = {$lo_plot}.w_idd
let vpin  = {$lo_plot}.w_pin
let vsrc  = {$lo_plot}.w_src
settype time time
setscale time
wrdata lo_wave.txt lo w0 a1b1 idd vpin vsrc
fft lo
wrdata lo_spectrum.txt mag(lo)
.endc
.end
