* ----------------------------------------------------------------------------
* core_fixture.inc  ring core alone on a forced VCORE and VTUNE
* ----------------------------------------------------------------------------
* The core, tank, x3 buffer and their loads as in the macro, without the
* bias and LDO. A deck sets core_voltage, tune_voltage (VCORE minus VTUNE),
* the band bits band0 to band2 (0 or 1) and buffer_current with .param, and
* includes this file after the corner's header and netlist.

.include spice/liatrio_core.spice
.include spice/liatrio_routes.spice

* forced supplies
vvdd    vdd        0          {vdd}
vvddd   vddd       0          {vddd}
vcore   vcore_src  0          {core_voltage}
rcore   vcore_src  vcore      1
vtune   vcore      vtune      {tune_voltage}

* start state, released at 10 ns with 200 ps edges through 500 ohm
vrun    run_src    0          pwl(0 {vdd} 10n {vdd} 10.2n 0)
vrunb   runb_src   0          pwl(0 0 10n 0 10.2n {vdd})
rrun    run_src    run        500
rrunb   runb_src   runb       500

* band code, static for the run
vband0  band0      0          {band0 * vdd}
vband1  band1      0          {band1 * vdd}
vband2  band2      0          {band2 * vdd}

* buffer tail reference, the bias block's IBUF mirror at typ
ibuf    vdd        ibuf       {buffer_current}
riota   iota       0          1meg

xcore   a1 a2 a3 b1 b2 b3 sa sb vtune run runb band0 band1 band2 w0 vcore vddd 0
+       liatrio_core
xtank   sa sb 0  lc_tank
xbuf    vdd 0 sa sb lo_p lo_n ibuf  x3_buffer
xroute  lo_p lo_n vcore vtune run runb iota ibuf 0  liatrio_routes

* mixer and divider loads
clop    lo_p  0  150f
clon    lo_n  0  150f
vff     vff   0  {vddd}
xff     ffq   w0  ffd  vff  vff  0  sg13g2_dfrbpq_1
xffinv  ffd   ffq vff  0    sg13g2_inv_1
