search test: VCTRL step
* ----------------------------------------------------------------------------
* search_vctrl.sp  VCTRL step through vctrl_step.ngs
* ----------------------------------------------------------------------------
* fixture RC, 60 fF gate
vctrl   vctrl_src  0          0.5
rvctrl  vctrl_src  vctrl_pin  500
cvctrl  vctrl_pin  0          20p
cgate   vctrl_pin  0          60f

.control
set vctrl_step = benches/vctrl_step.ngs
set run_to     = benches/run_to.ngs
let lock_time = 20e-9
stop when time = 20n
tran 10p 1u 0 20p
let vctrl_tolerance = 50e-6
let vctrl_from = 0.5
let vctrl_to   = 0
source $vctrl_step
let step_end = lock_time
let step_last = length(time) - 1
let step_offset = abs(v(vctrl_pin)[step_last] - v(vctrl_src)[step_last])
let step_low = 1
meas tran step_low min v(vctrl_pin) from=20n to=$&step_end
echo "step_time = $&step_end"
echo "step_offset = $&step_offset"
echo "step_low = $&step_low"
.endc
.end
