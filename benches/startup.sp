startup: x3 and w0 start-up after enable, and on a VDD ramp
* ----------------------------------------------------------------------------
* startup.sp  x3 and w0 start-up after enable and on a VDD ramp
* ----------------------------------------------------------------------------
.include benches/fixture.inc
.csparam vddv = {vdd}

vvdd    vdd_src   0  pwl(0 {vdd} 1 {vdd})
vvddd   vddd_src  0  {vddd}
ven     en_src    0  pwl(0 0 5n 0 5.2n {vdd})

.control
set wr_singlescale
set wr_vecnames
save v(lo_p) v(lo_n) v(xdut.a1) v(xdut.b1) v(vctrl_pin) v(vctrl_src)

* lock point settings, kept in the constant plot for the later runs
let su_bit0  = 0
let su_bit1  = 0
let su_bit2  = 0
let su_vctrl = 0
let su_ramp  = vector(4)

* lock point first, in a run of its own
let lk_t = 150e-9
stop when time = 150n
tran 20p 700n 0 20p
source $ROOT/benches/band_code.ngs
source $ROOT/benches/lock_point.ngs
echo "lock_code = $&lk_code"
echo "lock_vctrl_v = $&lk_vctrl"
let su_bit0 = vddv * (lk_code % 2)
let su_bit1 = vddv * (floor(lk_code / 2) % 2)
let su_bit2 = vddv * floor(lk_code / 4)
let su_vctrl = lk_vctrl

* enable from cold at the lock point
reset
alter vband0 dc = $&su_bit0
alter vband1 dc = $&su_bit1
alter vband2 dc = $&su_bit2
alter vctrl dc = $&su_vctrl
save v(lo_p) v(lo_n) v(w0) v(xdut.a1) v(xdut.b1) v(en_pin) v(xdut.run)
+ v(xdut.vcore) v(xdut.ibuf)
tran 20p 400n 0 20p
linearize v(lo_p) v(lo_n) v(w0) v(xdut.a1) v(xdut.b1) v(en_pin) v(xdut.run)
+ v(xdut.vcore) v(xdut.ibuf)
let lo    = v(lo_p) - v(lo_n)
let a1b1  = v(xdut.a1) - v(xdut.b1)
let w0    = v(w0)
let en    = v(en_pin)
let run   = v(xdut.run)
let vcore = v(xdut.vcore)
let ibuf  = v(xdut.ibuf)
wrdata startup_wave.txt lo a1b1 w0 en run vcore ibuf

* VDD ramp over 200 ns with EN tied to it
reset
alter vband0 dc = $&su_bit0
alter vband1 dc = $&su_bit1
alter vband2 dc = $&su_bit2
alter vctrl dc = $&su_vctrl
let su_ramp[2] = 200e-9
let su_ramp[3] = vddv
alter @vvdd[pwl] = su_ramp
alter @ven[pwl] = su_ramp
save v(lo_p) v(lo_n) v(xdut.a1) v(xdut.b1) v(vdd_pin)

* With VDD at 0 V the operating point has no unique solution and ngspice
* stalls in its stepping, so this run starts from every node at 0 V.
tran 20p 400n 0 20p uic
linearize v(lo_p) v(lo_n) v(xdut.a1) v(xdut.b1) v(vdd_pin)
let lo   = v(lo_p) - v(lo_n)
let a1b1 = v(xdut.a1) - v(xdut.b1)
let vdd  = v(vdd_pin)
wrdata ramp_wave.txt lo a1b1 vdd
.endc
.end
