search test: band search, edge
* ----------------------------------------------------------------------------
* search_band_edge.sp  band search bracketed by codes 6 and 7
* ----------------------------------------------------------------------------
.param x3_code0 = {925e6*2.32} ramp0 = 1 ramp = 1 tstop = 1
.include search_bands.inc
.end
