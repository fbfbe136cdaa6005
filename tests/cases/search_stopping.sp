search test: stopping ring
* ----------------------------------------------------------------------------
* search_stopping.sp  settle search on a stopping stand-in ring
* ----------------------------------------------------------------------------
.param fring = 305e6 foffset = 0 tau = 20n chirp = 0 tstop = 40n
.include search_ring.inc
.include search_control.inc
.end
