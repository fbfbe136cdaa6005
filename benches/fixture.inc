* ----------------------------------------------------------------------------
* fixture.inc  liatrio pins, source impedances and loads
* ----------------------------------------------------------------------------
* A bench sets vvdd, vvddd and ven. BAND changes only through band_set.ngs,
* because alter on a DC source steps it ideally.

.include spice/liatrio.spice

* references
vvref   vref_src   0          0.6
rvref   vref_src   vref_pin   10k
iiref   0          iref_pin   10u
riref   iref_pin   0          1meg
ciref   iref_pin   0          1p

* tuning voltage
vctrl   vctrl_src  0          0.5
rvctrl  vctrl_src  vctrl_pin  500
cvctrl  vctrl_pin  0          20p

* supplies
rvdd    vdd_src    vdd_mid    1
lvdd    vdd_mid    vdd_pin    1n
rvddd   vddd_src   vddd_mid   1
lvddd   vddd_mid   vddd_pin   1n

* enable and band code 3
ren     en_src     en_pin     500
vband0  band0_src  0          pwl(0 {vdd} 1 {vdd})
vband1  band1_src  0          pwl(0 {vdd} 1 {vdd})
vband2  band2_src  0          pwl(0 0 1 0)
rband0  band0_src  band0_pin  500
rband1  band1_src  band1_pin  500
rband2  band2_src  band2_pin  500

xdut    vdd_pin vddd_pin 0 vref_pin iref_pin vctrl_pin en_pin
+       band2_pin band1_pin band0_pin lo_p lo_n w0  liatrio

* mixer load
clop    lo_p  0  150f
clon    lo_n  0  150f

* divider load, kit divide-by-2
vff     vff   0  {vddd}
xff     ffq   w0  ffd  vff  vff  0  sg13g2_dfrbpq_1
xffinv  ffd   ffq vff  0    sg13g2_inv_1
