search test: run on to a time through run_to.ngs
* ----------------------------------------------------------------------------
* search_run_to.sp  run_to.ngs with a stop that holds and one that is passed
* ----------------------------------------------------------------------------
* An RC on a 100 MHz sine. The first call stops at its time. The second is
* given a time 4 ps behind the run, which the 10 ps grid puts on the run
* itself, so ngspice never stops there, as it passed one at a crossing.
* Both calls must end at their spare, 10 ps on.
v1      a  0  sin(0 1 100meg)
r1      a  b  1k
c1      b  0  1p

.control
set run_to = benches/run_to.ngs
stop when time = 10n
tran 10p 1u 0 30p
let run_to_time = 20e-9
source $run_to
let held_offset = run_to_now - 20.01e-9
let run_to_time = run_to_now - 4e-12
let passed_target = run_to_time
source $run_to
let passed_offset = run_to_now - run_to_spare
echo "held_offset = $&held_offset"
echo "passed_offset = $&passed_offset"
.endc
.end
