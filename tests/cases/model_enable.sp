liatrio model: EN low for 100 ns, then asserted
* ----------------------------------------------------------------------------
* model_enable.sp  enable and start-up of the behavioural model
* ----------------------------------------------------------------------------

* supplies and inputs
vdd     vdd     0  1.2
vddd    vddd    0  1.2
vref    vref    0  0.6
viref   iref    0  0.6
vctrl   vctrl   0  0.5
ven     en      0  pwl(0 0 100n 0 100.1n 1.2)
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
tran 10p 150n 0 10p
let lo = abs(v(lo_p) - v(lo_n))

* disabled
let off_vdd = -i(vdd)[0]
let off_vddd = -i(vddd)[0]
meas tran off_lo max lo from=0 to=100n
meas tran off_w0 max v(w0) from=0 to=100n
echo "off_vdd = $&off_vdd"
echo "off_vddd = $&off_vddd"
echo "off_lo = $&off_lo"
echo "off_w0 = $&off_w0"

* one start-up time after the middle of the EN edge
meas tran rising_vdd find i(vdd) at=140.05n
let rising = -rising_vdd
echo "rising_vdd = $&rising"
.endc
.end
