liatrio ldo_loop
* ----------------------------------------------------------------------------
* ldo_loop.sp  LDO loop gain, margins and supply rejection
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- core load
* core current, resistance, capacitance
.param i_light = 0.25m   r_light = 3.6k   c_light = 2p
.param i_heavy = 0.70m   r_heavy = 1.3k   c_heavy = 2p
.param vcore_nom = 0.9

* ---------------------------------------------------------------- one load case
.subckt loop_case sup refs ctrls ens iload=0.5m rload=2k cload=2p
Rsup     sup     sup_r   1
Lsup     sup_r   vdd     1n
Rref     refs    vref    10k
Iref     0       iref    10u
Riref    iref    0       1Meg
Ciref    iref    0       1p
Rctrl    ctrls   vctrl   10k
Cctrl    vctrl   0       20p
Ren      ens     en      500
Xbias    vdd vcore 0 iref vref vctrl en iota ibuf vtune run runb  bias
Xldo     vdd vcore 0 vref en iota                                 ldo
Xbuf     ibuf    ibuf    0 0     sg13_lv_nmos w=20u l=0.5u ng=4
Crun     run     0       10f
Crunb    runb    0       10f
Rcore    vcore   0       {rload}
Icore    vcore   0       {iload - vcore_nom/rload}
Ccore    vcore   0       {cload}
.ends

* ---------------------------------------------------------------- sources
Vsup     sup     0       dc {vdd} ac 0
Vrefs    refs    0       0.6
Vctrls   ctrls   0       0.5
Vens     ens     0       {vdd}
Xlight   sup refs ctrls ens  loop_case iload={i_light} rload={r_light} cload={c_light}
Xheavy   sup refs ctrls ens  loop_case iload={i_heavy} rload={r_heavy} cload={c_heavy}

* ---------------------------------------------------------------- loop break
* FB lies inside ldo, so the loop is broken by calculation on the two-port
* that AC currents into VCORE and FB give. DC and loading stay those of the
* real cell.
Ifb_l    0       xlight.xldo.fb  dc 0 ac 0
Ifb_h    0       xheavy.xldo.fb  dc 0 ac 0
Icore_l  0       xlight.vcore    dc 0 ac 0
Icore_h  0       xheavy.vcore    dc 0 ac 0

* Replica of R_TOP and C_FF in ldo, which must keep the cell's sizes.
Vtop_a   top_a   0       dc 0.9 ac 0
Xtop_r   top_a   top_b   0       rppd w=0.5u l=97u b=0 m=1
Xtop_c   top_a   top_b           cap_cmim w=20u l=20u m=1
Vtop_b   top_b   0       dc 0.6

.control
set num_threads=1

* ---------------------------------------------------------------- operating point
op
let tail_l = 1e9
let tail_h = 1e9
let gate_l = 1e9
let gate_h = 1e9
let tail_l = v(xlight.xldo.tail)
let tail_h = v(xheavy.xldo.tail)
let gate_l = v(xlight.xldo.pg)
let gate_h = v(xheavy.xldo.pg)
if tail_l > 1e8 | tail_h > 1e8 | gate_l > 1e8 | gate_h > 1e8
  echo "ldo_loop: no operating point"
  quit 1
end
set tail_l = "$&tail_l"
set tail_h = "$&tail_h"
set gate_l = "$&gate_l"
set gate_h = "$&gate_h"

* ---------------------------------------------------------------- line regulation
dc Vsup 1.14 1.32 0.01
let line_l = 1e9
let line_h = 1e9
let last = length(v(xlight.vcore)) - 1
let line_l = db(abs(v(xlight.vcore)[last] - v(xlight.vcore)[0]) / 0.18)
let line_h = db(abs(v(xheavy.vcore)[last] - v(xheavy.vcore)[0]) / 0.18)
if line_l > 1e8 | line_h > 1e8
  echo "ldo_loop: no line sweep"
  quit 1
end
set line_l = "$&line_l"
set line_h = "$&line_h"

* ---------------------------------------------------------------- rejection
alter @Vsup[acmag] = 1
ac lin 1 20meg 20meg
let rej_l = 1e9
let rej_h = 1e9
let rej_l = db(v(xlight.vcore) / v(xlight.vdd))
let rej_h = db(v(xheavy.vcore) / v(xheavy.vdd))
if rej_l > 1e8 | rej_h > 1e8
  echo "ldo_loop: no rejection figure"
  quit 1
end
set rej_l = "$&rej_l"
set rej_h = "$&rej_h"
alter @Vsup[acmag] = 0

* ---------------------------------------------------------------- loop gain
* current into FB and replica
alter @Ifb_l[acmag] = 1
alter @Ifb_h[acmag] = 1
alter @Vtop_a[acmag] = 1
ac dec 40 1k 20g
let z12_l = v(xlight.vcore)
let z22_l = v(xlight.xldo.fb)
let z12_h = v(xheavy.vcore)
let z22_h = v(xheavy.xldo.fb)
let g11 = -i(Vtop_a)
let g12 = -i(Vtop_b)
set fbplot = $curplot
alter @Ifb_l[acmag] = 0
alter @Ifb_h[acmag] = 0
alter @Vtop_a[acmag] = 0

* current into VCORE
alter @Icore_l[acmag] = 1
alter @Icore_h[acmag] = 1
ac dec 40 1k 20g
let z11_l = v(xlight.vcore)
let z21_l = v(xlight.xldo.fb)
let z11_h = v(xheavy.vcore)
let z21_h = v(xheavy.xldo.fb)
alter @Icore_l[acmag] = 0
alter @Icore_h[acmag] = 0

* ---------------------------------------------------------------- two-port
* real columns for ldo_loop_post.tcl
set core_plot = $curplot
setplot new
let frequency = real({$core_plot}.frequency)
settype frequency frequency
setscale frequency
foreach case l h
  foreach name z11 z21
    let {$name}_{$case}_re = real({$core_plot}.{$name}_{$case})
    let {$name}_{$case}_im = imag({$core_plot}.{$name}_{$case})
  end
  foreach name z12 z22
    let {$name}_{$case}_re = real({$fbplot}.{$name}_{$case})
    let {$name}_{$case}_im = imag({$fbplot}.{$name}_{$case})
  end
end
let g11_re = real({$fbplot}.g11)
let g11_im = imag({$fbplot}.g11)
let g12_re = real({$fbplot}.g12)
let g12_im = imag({$fbplot}.g12)
set wr_singlescale
set wr_vecnames
wrdata ldo_twoport.txt z11_l_re z11_l_im z12_l_re z12_l_im z21_l_re z21_l_im z22_l_re z22_l_im z11_h_re z11_h_im z12_h_re z12_h_im z21_h_re z21_h_im z22_h_re z22_h_im g11_re g11_im g12_re g12_im

* ---------------------------------------------------------------- figures
echo "load case light"
echo "rejection_20mhz_db = $rej_l"
echo "line_regulation_db = $line_l"
echo "tail_vds_v = $tail_l"
echo "pass_gate_v = $gate_l"
echo "load case heavy"
echo "rejection_20mhz_db = $rej_h"
echo "line_regulation_db = $line_h"
echo "tail_vds_v = $tail_h"
echo "pass_gate_v = $gate_h"
.endc
.end
