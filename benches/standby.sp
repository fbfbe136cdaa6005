standby: supply current and W0 with EN low, either supply first
* ----------------------------------------------------------------------------
* standby.sp  supply current and W0 with EN low, either supply first
* ----------------------------------------------------------------------------
.include spice/liatrio.spice
.csparam vddv  = {vdd}
.csparam vdddv = {vddd}

* PWL supplies, EN held low
vvdd    vdd_src    0          pwl(0 {vdd} 1n {vdd} 2n {vdd} 3n {vdd})
vvddd   vddd_src   0          pwl(0 {vddd} 1n {vddd} 2n {vddd} 3n {vddd})
rvdd    vdd_src    vdd_mid    1
lvdd    vdd_mid    vdd_pin    1n
rvddd   vddd_src   vddd_mid   1
lvddd   vddd_mid   vddd_pin   1n
ven     en_src     0          0
ren     en_src     en_pin     500

* references, VCTRL, band code 3
vvref   vref_src   0          0.6
rvref   vref_src   vref_pin   10k
iiref   0          iref_pin   10u
riref   iref_pin   0          1meg
ciref   iref_pin   0          1p
vctrl   vctrl_src  0          0.5
rvctrl  vctrl_src  vctrl_pin  500
cvctrl  vctrl_pin  0          20p
vband0  band0_src  0          {vdd}
vband1  band1_src  0          {vdd}
vband2  band2_src  0          0
rband0  band0_src  band0_pin  500
rband1  band1_src  band1_pin  500
rband2  band2_src  band2_pin  500

xdut    vdd_pin vddd_pin 0 vref_pin iref_pin vctrl_pin en_pin
+       band2_pin band1_pin band0_pin lo_p lo_n w0  liatrio

* loads
clop    lo_p  0  150f
clon    lo_n  0  150f
vff     vff   0  {vddd}
xff     ffq   w0  ffd  vff  vff  0  sg13g2_dfrbpq_1
xffinv  ffd   ffq vff  0    sg13g2_inv_1

.control
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- orders
let sb_worst = -1
let sb_w0    = -1
let sb_order = 0

while sb_order < 2
  * vector(n) holds 0, 1, 2 and so on, so each shape is multiplied by 0
  * before it is filled.
  let sb_wave_vdd  = vector(8) * 0
  let sb_wave_vddd = vector(8) * 0

  * ramps 0-200 and 300-500 ns
  let sb_wave_vdd[2]  = 200e-9
  let sb_wave_vdd[4]  = 300e-9
  let sb_wave_vdd[6]  = 500e-9
  let sb_wave_vddd[2] = 200e-9
  let sb_wave_vddd[4] = 300e-9
  let sb_wave_vddd[6] = 500e-9

  * ramp levels
  let sb_wave_vdd[7]  = vddv
  let sb_wave_vddd[7] = vdddv
  if sb_order = 0
    let sb_wave_vdd[3] = vddv
    let sb_wave_vdd[5] = vddv
  end
  if sb_order = 1
    let sb_wave_vddd[3] = vdddv
    let sb_wave_vddd[5] = vdddv
  end

  reset
  * Gear at reltol 1e-4 as in the release bench, since the supply ramps run
  * with 2 ns steps.
  option method=gear reltol=1e-4 trtol=7
  alter @vvdd[pwl]  = sb_wave_vdd
  alter @vvddd[pwl] = sb_wave_vddd
  save i(vvdd) i(vvddd) v(w0) v(vdd_pin) v(vddd_pin)

  * With VDD at 0 V the operating point has no unique solution, so each run
  * starts from every node at 0 V.
  tran 100p 900n 0 2n uic

  * ramps from 0 V
  let sb_vdd0  = v(vdd_pin)[0]
  let sb_vddd0 = v(vddd_pin)[0]
  if sb_vdd0 > 0.1
    echo "standby order $&sb_order: VDD starts at $&sb_vdd0 V, not from 0 V"
    let sb_worst = -1e3
  end
  if sb_vddd0 > 0.1
    echo "standby order $&sb_order: VDDD starts at $&sb_vddd0 V, not from 0 V"
    let sb_worst = -1e3
  end

  * idle current 700-900 ns
  let sb_idd  = -1
  let sb_iddd = -1
  let sb_high = -1
  meas tran sb_idd avg i(vvdd) from=700n to=900n
  meas tran sb_iddd avg i(vvddd) from=700n to=900n
  meas tran sb_high max v(w0) from=700n to=900n
  let sb_total   = -1e6 * (sb_idd + sb_iddd)
  let sb_high_mv = 1e3 * sb_high
  if sb_order = 0
    echo "vdd_first_current_ua = $&sb_total"
    echo "vdd_first_w0_mv = $&sb_high_mv"
  end
  if sb_order = 1
    * VDDD alone, 250-300 ns
    let sb_alone = 1
    meas tran sb_alone avg i(vvddd) from=250n to=300n
    let sb_alone_ua = -1e6 * sb_alone
    echo "vddd_first_current_ua = $&sb_total"
    echo "vddd_first_w0_mv = $&sb_high_mv"
    echo "vddd_alone_current_ua = $&sb_alone_ua"
    if sb_alone_ua > sb_total
      let sb_total = sb_alone_ua
    end
  end
  if sb_worst > -1e3
    if sb_total > sb_worst
      let sb_worst = sb_total
    end
  end
  if sb_high > sb_w0
    let sb_w0 = sb_high
  end
  let sb_order = sb_order + 1
end

* worst case, valid ramps only
if sb_worst > -1e3
  echo "supply_current_ua = $&sb_worst"
  let sb_w0_mv = 1e3 * sb_w0
  echo "w0_rest_mv = $&sb_w0_mv"
end
.endc
.end
