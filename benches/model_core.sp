model_core: ring core alone at three or four tuning points of one band code
* ----------------------------------------------------------------------------
* model_core.sp  core alone at forced VTUNE and VCORE points
* ----------------------------------------------------------------------------
* run.inc holds the corner, the cells and the .param lines: the band bits,
* buffer_current, core_voltage and tune_voltage for the first point,
* tune_second and tune_third for the others, and with fourth_point at 1 a
* fourth point at tune_fourth and core_fourth.
.include run.inc
.include benches/core_fixture.inc
.csparam tune_second = {tune_second}
.csparam tune_third  = {tune_third}
.csparam tune_fourth = {tune_fourth}
.csparam core_fourth = {core_fourth}
.csparam fourth_point = {fourth_point}
.csparam run_end     = {138e-9 + 32e-9 * fourth_point}

.control
set wr_singlescale
set wr_vecnames
save v(a1) v(b1) v(lo_p) v(lo_n) v(vcore) v(vtune) i(vcore) i(vvddd)

* Points are 32 ns apart, a 24 ns window after 8 ns of settling. Each half
* window holds four x3 periods down to 400 MHz (code 5 at slow_cold reads
* 479 MHz). The
* forced VTUNE has no capacitor to recharge, so x3 settles within a few
* ring periods of a step. The first window starts at 50 ns, because x3
* crept up by 0.8% from 20 to 55 ns while the swing built up (code 0, typ).
* The model bench checks the window halves and the forced voltages, so a
* missed stop shows as a wrong point, never as data.
stop when time = 74n
stop when time = 106n
if fourth_point > 0
  stop when time = 138n
end
tran 10p $&run_end 0 30p
alter vtune dc = $&tune_second
resume
alter vtune dc = $&tune_third
resume
if fourth_point > 0
  alter vtune dc = $&tune_fourth
  alter vcore dc = $&core_fourth
  resume
end

let lo    = v(lo_p) - v(lo_n)
let a1b1  = v(a1) - v(b1)
let vsg   = v(vcore) - v(vtune)
let core  = v(vcore)
let icore = -i(vcore)
let idigital = -i(vvddd)
wrdata core_wave.txt lo a1b1 vsg core icore idigital
.endc
.end
