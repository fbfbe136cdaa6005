search test: settling ring
* ----------------------------------------------------------------------------
* search_settling.sp  settle search on a settling stand-in ring
* ----------------------------------------------------------------------------
.param fring = 305e6 foffset = 2e6 tau = 20n chirp = 0 tstop = 1
.include search_ring.inc
.include search_control.inc
.end
