startup: x3 and w0 start-up after enable, and on supply ramps
* ----------------------------------------------------------------------------
* startup.sp  x3 and w0 start-up after EN and supply ramps
* ----------------------------------------------------------------------------
.include benches/fixture.inc
.csparam vddv  = {vdd}
.csparam vdddv = {vddd}

* supplies and enable
vvdd    vdd_src   0  pwl(0 {vdd} 1 {vdd})
vvddd   vddd_src  0  pwl(0 {vddd} 1 {vddd})
ven     en_src    0  pwl(0 0 5n 0 5.2n {vdd})

.control
* scripts and saved nodes
set wr_singlescale
set wr_vecnames
set x3_window  = $ROOT/benches/x3_window.ngs
set x3_node    = xdut.a1
set x3_settle  = $ROOT/benches/x3_settle.ngs
set band_set   = $ROOT/benches/band_set.ngs
set vctrl_step = $ROOT/benches/vctrl_step.ngs
set run_to     = $ROOT/benches/run_to.ngs
save v(xdut.a1) v(vctrl_pin) v(vctrl_src)

* Kept in the constant plot, because reset drops the vectors of the search.
* vector(n) counts 0 to n-1, so the ramp vectors start from zeros.
let lock_code     = 0
let lock_setting  = 0
let ramp_first    = vector(6) * 0
let ramp_second   = vector(8) * 0

* lock point, separate run
let lock_time = 150e-9
stop when time = 150n
tran 20p 900n 0 30p
source $ROOT/benches/band_code.ngs
source $ROOT/benches/lock_point.ngs
echo "lock_code = $&band_code"
echo "lock_vctrl_v = $&lock_vctrl"
let lock_code    = band_code
let lock_setting = lock_vctrl

* ---------------------------------------------------------------- enable
* from cold at lock
reset
let band_code = lock_code
let band_next = lock_code
let lock_time = 1e-12
source $band_set
alter vctrl dc = $&lock_setting
save v(lo_p) v(lo_n) v(w0) v(xdut.a1) v(xdut.b1) v(en_pin) v(xdut.run)
+ v(xdut.vcore) v(xdut.ibuf)
tran 20p 400n 0 30p

* wave for the post script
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

* ---------------------------------------------------------------- supply ramps
* cases VDD first, VDDD first
foreach ramp_case 1 2
  reset
  let band_code = lock_code
  let band_next = lock_code
  let lock_time = 1e-12
  source $band_set
  alter vctrl dc = $&lock_setting

  * ramps 50 ns apart
  let ramp_first[2]  = 200e-9
  let ramp_first[4]  = 1
  let ramp_second[2] = 50e-9
  let ramp_second[4] = 250e-9
  let ramp_second[6] = 1

  * EN tied to VDD
  if $ramp_case = 1
    let ramp_first[3]  = vddv
    let ramp_first[5]  = vddv
    let ramp_second[5] = vdddv
    let ramp_second[7] = vdddv
    alter @vvdd[pwl]  = ramp_first
    alter @ven[pwl]   = ramp_first
    alter @vvddd[pwl] = ramp_second
  else
    let ramp_first[3]  = vdddv
    let ramp_first[5]  = vdddv
    let ramp_second[5] = vddv
    let ramp_second[7] = vddv
    alter @vvddd[pwl] = ramp_first
    alter @vvdd[pwl]  = ramp_second
    alter @ven[pwl]   = ramp_second
  end

  * With VDD at 0 V the operating point has no unique solution and ngspice
  * stalls in its stepping, so these runs start from every node at 0 V.
  save v(lo_p) v(lo_n) v(xdut.a1) v(xdut.b1) v(vdd_pin) v(vddd_pin) v(xdut.run) v(xdut.vcore)
  tran 20p 600n 0 30p uic

  * wave for the post script
  linearize v(lo_p) v(lo_n) v(xdut.a1) v(xdut.b1) v(vdd_pin) v(vddd_pin) v(xdut.run) v(xdut.vcore)
  let lo    = v(lo_p) - v(lo_n)
  let a1b1  = v(xdut.a1) - v(xdut.b1)
  let vdd   = v(vdd_pin)
  let vddd  = v(vddd_pin)
  let en    = v(vdd_pin)
  let run   = v(xdut.run)
  let vcore = v(xdut.vcore)
  wrdata ramp_$ramp_case lo a1b1 vdd vddd en run vcore
end
.endc
.end
