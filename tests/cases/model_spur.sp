liatrio model: spurs at 2 f0 and 4 f0 with a 4 fF imbalance
* ----------------------------------------------------------------------------
* model_spur.sp  LO spectrum of the behavioural model
* ----------------------------------------------------------------------------

* supplies and inputs
vdd     vdd     0  1.2
vddd    vddd    0  1.2
vref    vref    0  0.6
viref   iref    0  0.6
vctrl   vctrl   0  0.5
ven     en      0  1.2
vband2  band2   0  0
vband1  band1   0  1.2
vband0  band0   0  0

* macro and mixer load
n1    vdd vddd 0 vref iref vctrl en band2 band1 band0 lo_p lo_n w0 liatrio_typ imbalance=4
.model liatrio_typ liatrio
clo_p  lo_p  0  150f
clo_n  lo_n  0  150f
cw0    w0    0  20f

.control
pre_osdi build/model/liatrio.osdi
set num_threads=1

* W0 period over 32 cycles
tran 10p 150n 0 10p
meas tran first when v(w0)=0.6 rise=5
meas tran last when v(w0)=0.6 rise=37
let window = last - first

* 4096 points over exactly 32 W0 periods, the last point one step short of
* the window so that the record repeats seamlessly
let step = window / 4096
let start = 20n
let stop = start + window - step
let limit = step / 4
tran $&step $&stop $&start $&limit
let lo = v(lo_p) - v(lo_n)
linearize lo
set specwindow = none
fft lo
let magnitude = mag(lo)
let spur2_dbc = db(magnitude[64] / magnitude[96])
let spur4_dbc = db(magnitude[128] / magnitude[96])
let points = length(magnitude)
echo "points = $&points"
echo "spur2_dbc = $&spur2_dbc"
echo "spur4_dbc = $&spur4_dbc"
.endc
.end
