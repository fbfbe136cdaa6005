tune: x3 frequency against VCTRL at the best band code
* ----------------------------------------------------------------------------
* tune.sp  x3 frequency against VCTRL at the best band code
* ----------------------------------------------------------------------------
.include benches/fixture.inc
.csparam vddv = {vdd}

vvdd    vdd_src   0  {vdd}
vvddd   vddd_src  0  {vddd}
ven     en_src    0  pwl(0 0 5n 0 5.2n {vdd})

.control
set wr_singlescale
set wr_vecnames
save v(lo_p) v(lo_n) v(xdut.a1) v(xdut.b1) v(vctrl_pin) v(vctrl_src)

* start-up and band code
let lk_t = 150e-9
stop when time = 150n
tran 10p 1.5u 0 20p
source $ROOT/benches/band_code.ngs
echo "band_code = $&lk_code"

* VCTRL points from 0 V to VDD. Each step waits until the pin is within
* 50 uV of its source (10 ns time constant of 500 ohm and 20 pF), then
* measures over 15 ns
let tn_points = vector(12) * 0.1
let tn_points[9]  = 1.0
let tn_points[10] = 0.5 * (1.0 + vddv)
let tn_points[11] = vddv
let tn_index = 0
let tn_last  = 0.5
echo "vctrl from to" > tune_points.txt
while tn_index < 12
  let tn_v = tn_points[tn_index]
  alter vctrl dc = $&tn_v
  let lk_t = lk_t + 10e-9 * ln(abs(tn_v - tn_last) / 50e-6 + 1) + 15e-9
  let tn_last = tn_v
  stop when time = $&lk_t
  resume
  let tn_from = lk_t - 15e-9
  echo "$&tn_v $&tn_from $&lk_t" >> tune_points.txt
  let tn_index = tn_index + 1
end

linearize v(lo_p) v(lo_n) v(xdut.a1) v(xdut.b1) v(vctrl_pin) v(vctrl_src)
let lo   = v(lo_p) - v(lo_n)
let a1b1 = v(xdut.a1) - v(xdut.b1)
let vpin = v(vctrl_pin)
let vsrc = v(vctrl_src)
wrdata tune_wave.txt lo a1b1 vpin vsrc
.endc
.end
