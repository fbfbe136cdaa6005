model_va: the fitted Verilog-A model at the held-out points
* ----------------------------------------------------------------------------
* model_va.sp  x3 of the model at the held-out points
* ----------------------------------------------------------------------------
* run.inc holds the .model card liatrio_fitted and the .param lines
* compare_code bits band0 to band2 and the VCTRL points compare_first to
* compare_third. One copy of the model runs at each point.
.include run.inc

* supplies, references and pins
vvdd    vdd       0  {vdd}
vvddd   vddd      0  {vddd}
vvref   vref      0  0.6
iiref   0         iref  10u
ven     en        0  pwl(0 0 5n 0 5.2n {vdd})
vband0  band0     0  {band0 * vdd}
vband1  band1     0  {band1 * vdd}
vband2  band2     0  {band2 * vdd}
vfirst  vctrl1    0  {compare_first}
vsecond vctrl2    0  {compare_second}
vthird  vctrl3    0  {compare_third}

* one model a point, each on the mixer load
n1  vdd vddd 0 vref iref vctrl1 en band2 band1 band0 lo_p1 lo_n1 w01  liatrio_fitted
n2  vdd vddd 0 vref iref vctrl2 en band2 band1 band0 lo_p2 lo_n2 w02  liatrio_fitted
n3  vdd vddd 0 vref iref vctrl3 en band2 band1 band0 lo_p3 lo_n3 w03  liatrio_fitted
c1p lo_p1 0 150f
c1n lo_n1 0 150f
c2p lo_p2 0 150f
c2n lo_n2 0 150f
c3p lo_p3 0 150f
c3n lo_n3 0 150f

.control
set wr_singlescale
set wr_vecnames
tran 10p 200n 0 10p
let lo1 = v(lo_p1) - v(lo_n1)
let lo2 = v(lo_p2) - v(lo_n2)
let lo3 = v(lo_p3) - v(lo_n3)
let w0  = v(w01)
wrdata va_wave.txt lo1 lo2 lo3 w0
.endc
.end
