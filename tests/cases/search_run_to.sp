search test: run on to a time through run_to.ngs
* ----------------------------------------------------------------------------
* search_run_to.sp  run_to.ngs with a held and a passed stop
* ----------------------------------------------------------------------------

* RC on 100 MHz sine
v1      a  0  sin(0 1 100meg)
r1      a  b  1k
c1      b  0  1p

.control
set run_to = benches/run_to.ngs
stop when time = 10n
tran 10p 1u 0 30p

* a stop that holds
let run_to_time = 20e-9
source $run_to
let held_offset = run_to_now - 20.01e-9

* A time 4 ps behind the run lands on the run itself on the 10 ps grid, so
* ngspice passes that stop, as it passed one at a crossing.
let run_to_time = run_to_now - 4e-12
let passed_target = run_to_time
source $run_to
let passed_offset = run_to_now - run_to_spare

* both end 10 ps on
echo "held_offset = $&held_offset"
echo "passed_offset = $&passed_offset"
.endc
.end
