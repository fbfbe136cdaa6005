noise_tuning: VCORE and VTUNE noise as x3 frequency noise
* ----------------------------------------------------------------------------
* noise_tuning.sp  bias and LDO noise through the x3 sensitivities
* ----------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@

* ---------------------------------------------------------------- pins
* Source impedances as in fixture.inc. VREF carries the AC value that the
* noise analysis needs of its input source.
vvdd    vdd_src    0          {vdd}
rvdd    vdd_src    vdd_mid    1
lvdd    vdd_mid    vdd        1n
vvref   vref_src   0          dc 0.6 ac 1
rvref   vref_src   vref       10k
iiref   0          iref       10u
riref   iref       0          1meg
ciref   iref       0          1p
vctrl   vctrl_src  0          0.5
rvctrl  vctrl_src  vctrl      500
cvctrl  vctrl      0          20p
ven     en_src     0          {vdd}
ren     en_src     en         500

xbias  vdd vcore 0 iref vref vctrl en iota ibuf vtune run runb  bias
xldo   vdd vcore 0 vref en iota                                 ldo
xbuf   vdd 0 0 0 lo_p lo_n ibuf                                 x3_buffer

* ---------------------------------------------------------------- core load
* Average current and incremental resistance from the core transient. The
* resistor is noiseless because the ring's own noise is counted elsewhere.
rcore   vcore  0  @CORE_RESISTANCE@  noisy=0
icore   vcore  0  @CORE_OFFSET@

* ---------------------------------------------------------------- rppd check
* A lone rppd between held nodes shows whether the kit's resistor makes
* thermal noise in .noise, since the LDO divider is a main source here.
vrppd    rppd_top  0       0.1
vrppdp   rppd_top  rppd_a  0
xrppd    rppd_a    0       0  rppd w=0.5u l=10u b=0 m=1
hrppd    frppd     0       vrppdp  1

* ---------------------------------------------------------------- x3 deviation
* Volts at these nodes read as hertz of x3.
ecore   fcore  0      vcore  0      @CORE_SENSITIVITY@
etune   ftune  0      vcore  vtune  @TUNE_SENSITIVITY@
esum    fsum   ftune  fcore  0      1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* VCTRL for the tuning voltage of the core transient
dc vctrl 0 @VDD@ 0.01
let tune = v(vcore) - v(vtune)
meas dc vctrl_lock when tune = @TUNE_VOLTAGE@
alter vctrl dc = $&vctrl_lock

op
let tune = v(vcore) - v(vtune)
let control = v(vctrl)
let rppd_current = i(vrppdp)
wrdata @POINT@ v(vcore) tune control rppd_current

* deviation of the sum and of each path alone
destroy all
noise v(fsum) vvref lin 1 @OFFSET@ @OFFSET@
setplot noise1
wrdata @SUM@ onoise_spectrum
destroy all
noise v(fcore) vvref lin 1 @OFFSET@ @OFFSET@
setplot noise1
wrdata @CORE_PATH@ onoise_spectrum
destroy all
noise v(ftune) vvref lin 1 @OFFSET@ @OFFSET@
setplot noise1
wrdata @TUNE_PATH@ onoise_spectrum

* rppd with no current, so that only its thermal noise is left
destroy all
alter vrppd dc = 0
noise v(frppd) vvref lin 1 @OFFSET@ @OFFSET@
setplot noise1
wrdata @RPPD@ onoise_spectrum
.endc
.end
