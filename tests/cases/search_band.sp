search test: band code change
* ----------------------------------------------------------------------------
* search_band.sp  band code 4 to 3 through band_set.ngs
* ----------------------------------------------------------------------------
vband0  band0  0  pwl(0 0 1 0)
vband1  band1  0  pwl(0 0 1 0)
vband2  band2  0  pwl(0 1.2 1 1.2)
rband0  band0  0  1k
rband1  band1  0  1k
rband2  band2  0  1k

.control
set band_set = benches/band_set.ngs
let vddv      = 1.2
let band_code = 4
let lock_time = 50e-9
stop when time = 50n
tran 10p 100n 0 10p
let band_next = 3
source $band_set
resume
meas tran band0_rise when v(band0)=0.6 rise=1
meas tran band2_fall when v(band2)=0.6 fall=1
meas tran band0_10 when v(band0)=0.12 rise=1
meas tran band0_90 when v(band0)=1.08 rise=1
let band0_edge = band0_90 - band0_10
let last = length(time) - 1
let band0_end = v(band0)[last]
let band1_end = v(band1)[last]
let band2_end = v(band2)[last]
echo "code = $&band_code"
echo "band0_rise = $&band0_rise"
echo "band2_fall = $&band2_fall"
echo "band0_edge = $&band0_edge"
echo "band_end = $&band2_end $&band1_end $&band0_end"
.endc
.end
