release: VCORE at the start-state release for each power-up order
* ----------------------------------------------------------------------------
* release.sp  VCORE at release, every supply and reference order
* ----------------------------------------------------------------------------
.include spice/liatrio.spice
.csparam vddv  = {vdd}
.csparam vdddv = {vddd}

* orders, 1 for EN only
.param release_orders = 5
.csparam rl_orders = {release_orders}

* PWL sources, reshaped per run
vvdd    vdd_src    0          pwl(0 {vdd} 1n {vdd} 2n {vdd} 3n {vdd} 4n {vdd} 5n {vdd})
vvddd   vddd_src   0          pwl(0 {vddd} 1n {vddd} 2n {vddd} 3n {vddd} 4n {vddd} 5n {vddd})
vvref   vref_src   0          pwl(0 0.6 1n 0.6 2n 0.6 3n 0.6 4n 0.6 5n 0.6)
ven     en_src     0          pwl(0 0 1n 0 2n 0 3n 0 4n 0 5n 0)
rvdd    vdd_src    vdd_mid    1
lvdd    vdd_mid    vdd_pin    1n
rvddd   vddd_src   vddd_mid   1
lvddd   vddd_mid   vddd_pin   1n
rvref   vref_src   vref_pin   10k
ren     en_src     en_pin     500
iiref   0          iref_pin   10u
riref   iref_pin   0          1meg
ciref   iref_pin   0          1p

* VCTRL mid-window, band code 3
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
let rl_worst = 1e3
let rl_order = 0
let rl_step  = 20e-9
let rl_limit = 1.2e-6
let rl_half  = 0.5 * vddv

while rl_order < rl_orders
  * vector(n) holds 0, 1, 2 and so on, so each shape is multiplied by 0
  * before it is filled.
  let rl_time = vector(6) * 0
  let rl_vdd  = vector(6) * 0 + vddv
  let rl_vddd = vector(6) * 0 + vdddv
  let rl_vref = vector(6) * 0 + 0.6
  let rl_en   = vector(6) * 0 + vddv
  let rl_ramp = 0

  * EN step with VREF present
  if rl_order = 0
    let rl_time[1] = 5e-9
    let rl_time[2] = 5.2e-9
    let rl_time[3] = 100e-9
    let rl_time[4] = 200e-9
    let rl_en[0] = 0
    let rl_en[1] = 0
  end

  * VREF ramp over 400 ns
  if rl_order = 1
    let rl_time[1] = 5e-9
    let rl_time[2] = 5.2e-9
    let rl_time[3] = 20e-9
    let rl_time[4] = 420e-9
    let rl_en[0] = 0
    let rl_en[1] = 0
    let rl_vref[0] = 0
    let rl_vref[1] = 0
    let rl_vref[2] = 0
    let rl_vref[3] = 0
  end

  * ramps 0-200 and 300-500 ns
  if rl_order > 1
    let rl_time[1] = 200e-9
    let rl_time[2] = 300e-9
    let rl_time[3] = 500e-9
    let rl_time[4] = 600e-9
    let rl_ramp = 1
  end

  * VREF with VDD
  if rl_order = 2
    let rl_vdd[0]  = 0
    let rl_vref[0] = 0
  end

  * VDD first, then VDDD
  if rl_order = 3
    let rl_vdd[0]  = 0
    let rl_vddd[0] = 0
    let rl_vddd[1] = 0
    let rl_vddd[2] = 0
  end

  * VDDD first, then VDD
  if rl_order = 4
    let rl_vdd[0]  = 0
    let rl_vdd[1]  = 0
    let rl_vdd[2]  = 0
    let rl_vddd[0] = 0
  end

  * EN tied to VDD
  if rl_order > 1
    let rl_en = rl_vdd
  end
  let rl_time[5] = 1.2e-6

  * PWL vectors
  let rl_index = 0
  let rl_wave_vdd  = vector(12) * 0
  let rl_wave_vddd = vector(12) * 0
  let rl_wave_vref = vector(12) * 0
  let rl_wave_en   = vector(12) * 0
  while rl_index < 6
    let rl_wave_vdd[2 * rl_index]      = rl_time[rl_index]
    let rl_wave_vdd[2 * rl_index + 1]  = rl_vdd[rl_index]
    let rl_wave_vddd[2 * rl_index]     = rl_time[rl_index]
    let rl_wave_vddd[2 * rl_index + 1] = rl_vddd[rl_index]
    let rl_wave_vref[2 * rl_index]     = rl_time[rl_index]
    let rl_wave_vref[2 * rl_index + 1] = rl_vref[rl_index]
    let rl_wave_en[2 * rl_index]       = rl_time[rl_index]
    let rl_wave_en[2 * rl_index + 1]   = rl_en[rl_index]
    let rl_index = rl_index + 1
  end

  reset
  * Gear at reltol 1e-4 and the usual trtol, because with 1 ns steps the
  * sign-off's trapezoidal setting stopped at 101 ns ("timestep too small" on
  * the supply's 1 nH at ss, -40 C, 1.32 V, make crossings) and gear with
  * trtol 20 stopped the same way at 254 ns (fast_hot). Only RUN is read here.
  option method=gear reltol=1e-4 trtol=7
  alter @vvdd[pwl]  = rl_wave_vdd
  alter @vvddd[pwl] = rl_wave_vddd
  alter @vvref[pwl] = rl_wave_vref
  alter @ven[pwl]   = rl_wave_en
  save v(xdut.run) v(xdut.vcore) v(vdd_pin)

  * run until RUN falls
  let rl_t = rl_step
  stop when time = $&rl_t
  if rl_ramp > 0
    * With VDD at 0 V the operating point has no unique solution, so these
    * runs start from every node at 0 V.
    tran 20p 1.2u 0 1n uic
  else
    tran 20p 1.2u 0 1n
  end
  let rl_release = -1
  while rl_t < rl_limit
    let rl_fall = -1
    meas tran rl_fall when v(xdut.run)=$&rl_half fall=1
    if rl_fall > 0
      let rl_release = rl_fall
      break
    end
    let rl_t = rl_t + rl_step
    stop when time = $&rl_t
    resume
  end

  if rl_release < 0
    echo "release order $&rl_order: RUN never fell within 1.2 us"
    let rl_worst = -1e3
    let rl_order = rl_order + 1
    continue
  end

  * VCORE at release
  let rl_vcore = -1
  meas tran rl_vcore find v(xdut.vcore) at=$&rl_release
  let rl_vdd0 = v(vdd_pin)[0]
  if rl_ramp > 0
    if rl_vdd0 > 0.1
      echo "release order $&rl_order: VDD starts at $&rl_vdd0 V, not from 0 V"
      let rl_worst = -1e3
    end
  end

  * figures of this order
  let rl_time_ns = rl_release * 1e9
  if rl_order = 0
    echo "en_step_vcore_v = $&rl_vcore"
    echo "en_step_time_ns = $&rl_time_ns"
  end
  if rl_order = 1
    echo "vref_late_vcore_v = $&rl_vcore"
    echo "vref_late_time_ns = $&rl_time_ns"
  end
  if rl_order = 2
    echo "vref_with_vdd_vcore_v = $&rl_vcore"
    echo "vref_with_vdd_time_ns = $&rl_time_ns"
  end
  if rl_order = 3
    echo "vdd_first_vcore_v = $&rl_vcore"
    echo "vdd_first_time_ns = $&rl_time_ns"
  end
  if rl_order = 4
    echo "vddd_first_vcore_v = $&rl_vcore"
    echo "vddd_first_time_ns = $&rl_time_ns"
  end
  * late VREF reported apart
  if rl_vcore < rl_worst & rl_order <> 1
    let rl_worst = rl_vcore
  end
  let rl_order = rl_order + 1
end

* worst order unless one failed
if rl_worst > 0
  if rl_worst < 1e3
    echo "vcore_release_v = $&rl_worst"
  end
end
.endc
.end
