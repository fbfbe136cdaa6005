divider_toggle: kit divide-by-2 at the slow corner against clock rate
* ----------------------------------------------------------------------------
* divider_toggle.sp  kit divide-by-2 toggle rate at slow_cold
* ----------------------------------------------------------------------------

* slow_cold devices
.lib cornerMOSlv.lib mos_ss
.temp -40
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param fclk = 600e6

vdd   vdd  0  1.14
vclk  clk  0  pulse(0 1.14 0 150p 150p {0.5/fclk-150p} {1/fclk})
* divide-by-2 flip-flop
xff   q    clk  d  vdd  vdd  0  sg13g2_dfrbpq_1
xinv  d    q    vdd  0    sg13g2_inv_1

.option method=gear reltol=1e-4
.tran 5p 40n

* This sweep sets the upper limit of the tune_vctrl_vdd row.
.control
set num_threads=1
foreach f 400e6 600e6 800e6 1000e6 1200e6
  alterparam fclk = $f
  reset
  run
  meas tran t1 when v(q)=0.57 rise=3
  meas tran t2 when v(q)=0.57 rise=8
  let ratio = $f * (t2 - t1) / 5
  echo "clock $f Hz: divide ratio $&ratio"
end
.endc
.end
