noise_tran: ring core transient for the phase-noise estimate
* ----------------------------------------------------------------------------
* noise_tran.sp  core waveform and x3 sensitivities to VTUNE and VCORE
* ----------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include @STDCELL@
.param core_voltage=@CORE_VOLTAGE@ tune_voltage=@TUNE_VOLTAGE@
.param band0=@BAND0@ band1=@BAND1@ band2=@BAND2@ buffer_current=30u
.include @FIXTURE@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* VCORE minus VTUNE up 10 mV, then back with VCORE up 10 mV
alter @vtune[pwl] = [ @TUNE_STEPS@ ]
alter @vcore[pwl] = [ @CORE_STEPS@ ]

save v(a1) v(a2) v(a3) v(b1) v(b2) v(b3) v(sa) v(sb) v(vcore) v(vtune)
+    i(vcore)
tran 10p @STOP@ 0 30p

let core_current = -i(vcore)
wrdata @WAVE@ v(a1) v(a2) v(a3) v(b1) v(b2) v(b3) v(sa) v(sb) v(vcore)
+      v(vtune) core_current
.endc
.end
