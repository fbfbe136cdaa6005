model_core: ring core alone at four tuning points of one band code
* ----------------------------------------------------------------------------
* model_core.sp  core alone at forced VTUNE and VCORE points
* ----------------------------------------------------------------------------
* run.inc holds the corner, the cells and the .param lines: the band bits,
* buffer_current, core_voltage and tune_voltage for the first point and
* tune_second to tune_fourth and core_fourth for the others.
.include run.inc
.include benches/core_fixture.inc
.csparam tune_second = {tune_second}
.csparam tune_third  = {tune_third}
.csparam tune_fourth = {tune_fourth}
.csparam core_fourth = {core_fourth}

.control
set wr_singlescale
set wr_vecnames
save v(a1) v(b1) v(lo_p) v(lo_n) v(vcore) v(vtune) i(vcore)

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
stop when time = 138n
tran 10p 170n 0 30p
alter vtune dc = $&tune_second
resume
alter vtune dc = $&tune_third
resume
alter vtune dc = $&tune_fourth
alter vcore dc = $&core_fourth
resume

let lo    = v(lo_p) - v(lo_n)
let a1b1  = v(a1) - v(b1)
let vsg   = v(vcore) - v(vtune)
let core  = v(vcore)
let icore = -i(vcore)
wrdata core_wave.txt lo a1b1 vsg core icore
.endc
.end
