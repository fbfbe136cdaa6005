search test: steady ring
* ----------------------------------------------------------------------------
* search_steady.sp  settle search on a steady stand-in ring
* ----------------------------------------------------------------------------
.param fring = 305e6 foffset = 0 tau = 20n chirp = 0 tstop = 1
.include search_ring.inc
.include search_control.inc
.end
