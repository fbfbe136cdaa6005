search test: band search, bottom
* ----------------------------------------------------------------------------
* search_band_bottom.sp  band search on a stand-in ring
* ----------------------------------------------------------------------------
.param x3_code0 = {950e6} ramp0 = 1 ramp = 1 tstop = 1
.include search_bands.inc
.end
