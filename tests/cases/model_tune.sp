liatrio model: x3 and W0 at two VCTRL values and two band codes
* ----------------------------------------------------------------------------
* model_tune.sp  x3 and W0 waveforms of the behavioural model
* ----------------------------------------------------------------------------

* supplies and inputs
vdd     vdd     0  1.2
vddd    vddd    0  1.2
vref    vref    0  0.6
viref   iref    0  0.6
vctrl   vctrl   0  0.4
ven     en      0  1.2
vband2  band2   0  0
vband1  band1   0  1.2
vband0  band0   0  0

* macro and mixer load
n1    vdd vddd 0 vref iref vctrl en band2 band1 band0 lo_p lo_n w0 liatrio_typ
.model liatrio_typ liatrio
clo_p  lo_p  0  150f
clo_n  lo_n  0  150f
cw0    w0    0  20f

.control
pre_osdi build/model/liatrio.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames

* case 1, VCTRL 0.4 V, code 2
tran 10p 200n 0 10p
let lo = v(lo_p) - v(lo_n)
wrdata build/model/tune_1.txt lo v(w0)

* case 2, VCTRL 0.6 V, code 2
alter vctrl dc = 0.6
tran 10p 200n 0 10p
let lo = v(lo_p) - v(lo_n)
wrdata build/model/tune_2.txt lo v(w0)

* case 3, VCTRL 0.4 V, code 3
alter vctrl dc = 0.4
alter vband0 dc = 1.2
tran 10p 200n 0 10p
let lo = v(lo_p) - v(lo_n)
wrdata build/model/tune_3.txt lo v(w0)

* case 4, VCTRL 0.6 V, code 3
alter vctrl dc = 0.6
tran 10p 200n 0 10p
let lo = v(lo_p) - v(lo_n)
wrdata build/model/tune_4.txt lo v(w0)
.endc
.end
