bias_supply: tuning current of the bias block alone against VDD
* ----------------------------------------------------------------------------
* bias_supply.sp  tuning current of the bias block against VDD
* ----------------------------------------------------------------------------

* corner.inc from make bias-supply
.include corner.inc
.include ../../netlist/bias.spice

* supplies, references and bias
vdd     vdd    0  1.2
vcore   vcore  0  0.9
vref    vref   0  0.6
iiref   0      iref  10u
vctrl   vctrl  0  0.5
xbias   vdd vcore 0 iref vref vctrl vdd iota ibuf vtune run runb  bias

* loads of the next stages
xiota   iota   iota   0     0     sg13_lv_nmos  w=20u l=1u   ng=4
xibuf   ibuf   ibuf   0     0     sg13_lv_nmos  w=3u  l=1u   ng=2
vring   ring   0      0.9
vnode   node   0      0.45
xtune   node   vtune  ring  ring  sg13_lv_pmos  w=4u  l=0.5u ng=4

.option method=gear reltol=1e-4
.control
set num_threads=1
* VCTRL points against VDD
foreach vctrl_v 0.3 0.5 0.7
  alter vctrl dc = $vctrl_v
  dc vdd 1.14 1.32 0.18
  let itune  = -1e6 * i(vring)
  let low    = itune[0]
  let high   = itune[1]
  let change = 100 * (high - low) / low
  echo "tuning current at VCTRL $vctrl_v V: $&low uA at 1.14 V, $&high uA at 1.32 V, change $&change %"
end
.endc
.end
