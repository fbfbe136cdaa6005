ring_cell: free-running x3 of the ring core into the tank
* ----------------------------------------------------------------------------
* ring_cell.sp  free-running x3 of the ring core into the tank
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- sources
.param vcore_level = 0.9
.param tune_current = 15u

* VCORE as from the LDO
vvcore   vcore_src  0          {vcore_level}
rvcore   vcore_src  vcore      2
cvcore   vcore      0          20p

* copy of the VTUNE diode
xdiode   vtune vtune vcore vcore  sg13_lv_pmos w=2u l=0.5u ng=2
itune    vtune      0          {tune_current}
rtune    vtune      0          1meg

* RUN and RUNB release
vrun     run_src    0          pwl(0 {vcore_level} 5n {vcore_level} 5.2n 0)
rrun     run_src    run        1k
vrunb    runb_src   0          pwl(0 0 5n 0 5.2n {vcore_level})
rrunb    runb_src   runb       1k

* ---------------------------------------------------------------- core and tank
xdut     a1 a2 a3 b1 b2 b3 sa sb vtune run runb vcore 0  ring

* tank as in lc_tank
xinductor sa sb 0  tank_inductor
xfixed    sa sb    cap_cmim w=28u l=28u

* Fixed MIMs stand in for the band bank at code 4 and the w0 taps, so that
* x3 sits near the tank.
xla1     a1 0  cap_cmim w=7u l=7u
xla2     a2 0  cap_cmim w=7u l=7u
xla3     a3 0  cap_cmim w=7u l=7u
xlb1     b1 0  cap_cmim w=7u l=7u
xlb2     b2 0  cap_cmim w=7u l=7u
xlb3     b3 0  cap_cmim w=7u l=7u

* ---------------------------------------------------------------- run
* Figures print only once two windows of 40 x3 cycles agree within 0.5 MHz,
* so that a ring still settling prints none.
.control
save v(sa) v(sb)
tran 10p 200n 0 10p
let lo = v(sa) - v(sb)
meas tran first_start  when lo=0 rise=40
meas tran first_end    when lo=0 rise=80
meas tran second_end   when lo=0 rise=120
let first_mhz  = 40 / (first_end - first_start) / 1e6
let second_mhz = 40 / (second_end - first_end) / 1e6
echo "first_window_mhz = $&first_mhz"
echo "second_window_mhz = $&second_mhz"

* linearize opens a plot of its own, so the window travels as text
let x3_rate  = second_mhz * 1e6
set x3_text    = "$&x3_rate"
set start_text = "$&first_end"
set settled    = "$&first_mhz"
linearize lo
let x3_hz    = $x3_text
let f0_hz    = x3_hz / 3

* The f0 and x3 content of SA - SB is read over 13 f0 cycles after the first
* window, a whole number of both periods, so neither leaks into the other.
let inside   = (time ge $start_text) * (time lt $start_text + 39 / x3_hz)
let f0_cos   = mean(lo * inside * cos(2 * pi * f0_hz * time))
let f0_sin   = mean(lo * inside * sin(2 * pi * f0_hz * time))
let x3_cos   = mean(lo * inside * cos(2 * pi * x3_hz * time))
let x3_sin   = mean(lo * inside * sin(2 * pi * x3_hz * time))
let f0_db    = 10 * log10((f0_cos^2 + f0_sin^2) / (x3_cos^2 + x3_sin^2))
let x3_mhz   = x3_hz / 1e6

* settled windows only
if abs(x3_mhz - $settled) < 0.5
  echo "x3_free_mhz = $&x3_mhz"
  echo "f0_leak_db = $&f0_db"
else
  echo "x3 unsettled between the windows"
end
.endc

.end
