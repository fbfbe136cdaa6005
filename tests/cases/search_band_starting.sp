search test: band search, starting
* ----------------------------------------------------------------------------
* search_band_starting.sp  band search on a stand-in ring still speeding up
* ----------------------------------------------------------------------------
* At code 3 the ring reaches 955 MHz of x3 only at 270 ns, and runs below
* 800 MHz in the first windows.
.param x3_code0 = {955e6*1.66} ramp0 = 0.1 ramp = 300n tstop = 1
.include search_bands.inc
.end
