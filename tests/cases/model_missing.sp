liatrio model: a model library that is not there
* ----------------------------------------------------------------------------
* model_missing.sp  behavioural model deck with an absent OSDI file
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

* macro
n1    vdd vddd 0 vref iref vctrl en band2 band1 band0 lo_p lo_n w0 liatrio_typ
.model liatrio_typ liatrio

.control
pre_osdi build/model/absent.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 20n 0 10p
let lo = v(lo_p) - v(lo_n)
let swing = maximum(lo) - minimum(lo)
echo "swing = $&swing"
wrdata build/model/missing_1.txt lo v(w0)
.endc
.end
