model_bias: tuning current and core supply of the bias block and LDO
* ----------------------------------------------------------------------------
* model_bias.sp  tuning current and VCORE by .dc
* ----------------------------------------------------------------------------
* The bias block and LDO with the core replaced by its mean current
* (load_current), the tank and x3 buffer on IBUF. run.inc holds the corner,
* the cells and the .param lines.
.include run.inc
.csparam vddv = {vdd}

* supplies and references
vvdd    vdd        0          {vdd}
vvref   vref       0          0.6
iiref   0          iref       10u
riref   iref       0          1meg
ven     en         0          {vdd}
vctrl   vctrl      0          0.5

* blocks
xbias   vdd vcore 0 iref vref vctrl en iota ibuf_bias vtune run runb  bias
xldo    vdd vcore 0 vref en iota  ldo
vibuf   ibuf_bias  ibuf       0
xbuf    vdd 0 sa sb lo_p lo_n ibuf  x3_buffer
xtank   sa sb 0  lc_tank
iload   vcore      0          {load_current}

.control
set wr_singlescale
set wr_vecnames
save v(vcore) v(vtune) @n.xbias.xmp_tune.nsg13_lv_pmos[ids] i(vibuf) i(vvdd)

* tuning current against VCTRL at the corner's VDD and 60 mV either side
compose supply_offsets values 0 (-0.06) 0.06
foreach supply_index 0 1 2
  let supply_value = vddv + supply_offsets[$supply_index]
  alter vvdd dc = $&supply_value
  dc vctrl 0 1.32 0.01
  let vsg    = v(vcore) - v(vtune)
  let tuning = @n.xbias.xmp_tune.nsg13_lv_pmos[ids]
  let core   = v(vcore)
  let buffer = i(vibuf)
  let supply = -i(vvdd)
  wrdata bias_{$supply_index}.txt vsg tuning core buffer supply
end

* VCORE against VDD, 100 mV either side
alter vvdd dc = $&vddv
let line_low  = vddv - 0.1
let line_high = vddv + 0.1
dc vvdd $&line_low $&line_high 0.01
let core = v(vcore)
wrdata core_line.txt core

* VCORE against the core's load
dc iload 0.3m 0.9m 0.02m
let core = v(vcore)
wrdata core_load.txt core
.endc
.end
