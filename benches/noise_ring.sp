noise_ring: ring node noise and capacitance over the cycle
* ----------------------------------------------------------------------------
* noise_ring.sp  node noise currents and capacitance at held phases
* ----------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include @CORE@

* ---------------------------------------------------------------- ring nodes
* Each node is held at its voltage of the phase through a probe, whose
* current, the noise current into the node, is sensed as a voltage. The
* current source at the node only serves as the input that .noise requires.
vha1    ha1     0       dc 0 ac 0
vpa1    ha1     a1      0
ina1    0       a1      dc 0 ac 0
houta1  out_a1  0       vpa1  1
vha2    ha2     0       dc 0 ac 0
vpa2    ha2     a2      0
ina2    0       a2      dc 0 ac 0
houta2  out_a2  0       vpa2  1
vha3    ha3     0       dc 0 ac 0
vpa3    ha3     a3      0
ina3    0       a3      dc 0 ac 0
houta3  out_a3  0       vpa3  1
vhb1    hb1     0       dc 0 ac 0
vpb1    hb1     b1      0
inb1    0       b1      dc 0 ac 0
houtb1  out_b1  0       vpb1  1
vhb2    hb2     0       dc 0 ac 0
vpb2    hb2     b2      0
inb2    0       b2      dc 0 ac 0
houtb2  out_b2  0       vpb2  1
vhb3    hb3     0       dc 0 ac 0
vpb3    hb3     b3      0
inb3    0       b3      dc 0 ac 0
houtb3  out_b3  0       vpb3  1

* ---------------------------------------------------------------- held pins
vsa     sa     0  0
vsb     sb     0  0
vcore   vcore  0  @VCORE@
vtune   vtune  0  @VTUNE@
vrun    run    0  0
vrunb   runb   0  {vdd}
vvddd   vddd   0  {vddd}
vband0  band0  0  {@BAND0@ * vdd}
vband1  band1  0  {@BAND1@ * vdd}
vband2  band2  0  {@BAND2@ * vdd}

xcore  a1 a2 a3 b1 b2 b3 sa sb vtune run runb band0 band1 band2 w0 vcore vddd 0
+      liatrio_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "phase node conductance susceptance" > @ADMITTANCE@

@PHASES@
.endc
.end
