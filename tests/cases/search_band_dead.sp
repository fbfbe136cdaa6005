search test: band search, dead
* ----------------------------------------------------------------------------
* search_band_dead.sp  band search on a dead ring
* ----------------------------------------------------------------------------
.param x3_code0 = {950e6} ramp0 = 1 ramp = 1 tstop = 0
.include search_bands.inc
.end
