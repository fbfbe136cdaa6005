* ----------------------------------------------------------------------------
* search_bands.inc  stand-in ring that follows the BAND pins
* ----------------------------------------------------------------------------

.subckt band_ring out band2 band1 band0
bcode   code   0      v = (v(band0) + 2 * v(band1) + 4 * v(band2)) / 1.2
* The band step of 0.22 is steeper than the search assumes.
bfreq   0      phase  i = x3_code0 / 3 / (1 + 0.22 * v(code)) * min(1, ramp0 + time / ramp)
* The phase integrates the frequency on 1 F, so the run starts with uic.
cphase  phase  0      1
ba1     a1     0      v = 0.45 + 0.5 * u(tstop - time) * sin(2 * pi * v(phase))
r1      a1     out    1k
.ends

* band pins at code 3
vband0  band0  0  pwl(0 1.2 1 1.2)
vband1  band1  0  pwl(0 1.2 1 1.2)
vband2  band2  0  pwl(0 0 1 0)
rband0  band0  0  1k
rband1  band1  0  1k
rband2  band2  0  1k

* stand-in ring
xdut   node  band2  band1  band0  band_ring
rnode  node  0      1k

* band search
.control
set x3_window = benches/x3_window.ngs
set x3_node   = xdut.a1
set x3_settle = benches/x3_settle.ngs
set band_set  = benches/band_set.ngs
let vddv      = 1.2
let lock_time = 150e-9
stop when time = 150n
tran 10p 1u 0 20p uic
source benches/band_code.ngs
echo "code = $&band_code"
echo "frequency = $&band_frequency"
.endc
