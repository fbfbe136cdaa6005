search test: band search, bottom
* ----------------------------------------------------------------------------
* search_band_bottom.sp  slow ring, band search down to code 0
* ----------------------------------------------------------------------------
.param x3_code0 = {950e6} ramp0 = 1 ramp = 1 tstop = 1
.include search_bands.inc
.end
