search test: drifting ring
* ----------------------------------------------------------------------------
* search_drifting.sp  settle search on a drifting stand-in ring
* ----------------------------------------------------------------------------
.param fring = 305e6 foffset = 0 tau = 20n chirp = 2e13 tstop = 1
.include search_ring.inc
.include search_control.inc
.end
