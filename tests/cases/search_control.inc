* ----------------------------------------------------------------------------
* search_control.inc  settle search on the stand-in ring
* ----------------------------------------------------------------------------
.control
set x3_window = benches/x3_window.ngs
set x3_node   = xdut.a1
set x3_settle = benches/x3_settle.ngs
let lock_time        = 20e-9
let crossing_level   = 0.45
let window_length    = 15e-9
let window_periods   = 3
let window_required  = 1
let settle_tolerance = 0.25e6
let settle_limit     = 8
let settle_start     = -1e12
stop when time = 20n
tran 10p 400n 0 20p
source $x3_settle
echo "settled = $&x3_frequency"
echo "windows = $&settle_count"
.endc
