ldo_line: VCORE and tuning current against VDD, bias and LDO together
* ----------------------------------------------------------------------------
* ldo_line.sp  DC line regulation of the LDO and bias
* ----------------------------------------------------------------------------

* corner.inc from make bias-supply
.include corner.inc
.include ../../netlist/bias.spice
.include ../../netlist/ldo.spice

* supplies, bias and LDO
vdd     vdd    0  1.2
vref    vref   0  0.6
iiref   0      iref  10u
vctrl   vctrl  0  0.64
xbias   vdd vcore 0 iref vref vctrl vdd iota ibuf vtune run runb  bias
xldo    vdd vcore 0 vref vdd iota                                 ldo

* core load, heavy case
rcore   vcore  0      1.3k
icore   vcore  0      {0.7m - 0.9/1.3k}

* loads of the next stages
xibuf   ibuf   ibuf   0     0     sg13_lv_nmos  w=3u  l=1u   ng=2
vnode   node   0      0.45
vring   ring   vcore  0
xtune   node   vtune  ring  ring  sg13_lv_pmos  w=4u  l=0.5u ng=4

.option method=gear reltol=1e-4
.control
set num_threads=1
dc vdd 1.14 1.32 0.18
let vcore_mv = 1e3 * v(vcore)
let itune    = -1e6 * i(vring)
let low      = vcore_mv[0]
let high     = vcore_mv[1]
let line     = (high - low) / 0.18
let change   = 100 * (itune[1] - itune[0]) / itune[0]
echo "line regulation: VCORE $&low mV at 1.14 V, $&high mV at 1.32 V, $&line mV/V; tuning current change $&change %"
.endc
.end
