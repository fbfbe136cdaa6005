liatrio model: operating point with EN high at time zero
* ----------------------------------------------------------------------------
* model_op.sp  operating point and pin loads of the behavioural model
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
n1    vdd vddd 0 vref iref vctrl en band2 band1 band0 lo_p lo_n w0 liatrio_typ
.model liatrio_typ liatrio
clo_p  lo_p  0  150f
clo_n  lo_n  0  150f
cw0    w0    0  20f

.control
pre_osdi build/model/liatrio.osdi
set num_threads=1

* static operating point
op
let op_lo_p = v(lo_p)
let op_lo_n = v(lo_n)
let op_w0 = v(w0)
let op_vdd = -i(vdd)
let op_vddd = -i(vddd)
let op_iref = -i(viref)
let op_vctrl = -i(vctrl)
echo "op_lo_p = $&op_lo_p"
echo "op_lo_n = $&op_lo_n"
echo "op_w0 = $&op_w0"
echo "op_vdd = $&op_vdd"
echo "op_vddd = $&op_vddd"
echo "op_iref = $&op_iref"
echo "op_vctrl = $&op_vctrl"

* operating point of a transient, then the first nanoseconds
tran 10p 5n 0 10p
let start_w0 = v(w0)[0]
let start_vdd = -i(vdd)[0]
let lo = v(lo_p) - v(lo_n)
let swing = maximum(lo) - minimum(lo)
echo "start_w0 = $&start_w0"
echo "start_vdd = $&start_vdd"
echo "swing = $&swing"
.endc
.end
