* ----------------------------------------------------------------------------
* liatrio.spice  915 MHz x3 LO macro
* ----------------------------------------------------------------------------

.include liatrio_core.spice
.include liatrio_routes.spice

.subckt liatrio VDD VDDD VSS VREF IREF VCTRL EN BAND2 BAND1 BAND0 LO_P LO_N W0

* bias and core supply
xbias  VDD VCORE VSS IREF VREF VCTRL EN IOTA IBUF VTUNE RUN RUNB  bias
xldo   VDD VCORE VSS VREF EN IOTA                                 ldo

* oscillator
xcore  A1 A2 A3 B1 B2 B3 SA SB VTUNE RUN RUNB BAND0 BAND1 BAND2 W0 VCORE VDDD VSS
+      liatrio_core

* tank, outside the drawn core
xtank  SA SB VSS  lc_tank

* x3 buffer from the tank
xbuf   VDD VSS SA SB LO_P LO_N IBUF  x3_buffer

* route estimates
xroute LO_P LO_N VCORE VTUNE RUN RUNB IOTA IBUF VSS  liatrio_routes
.ends liatrio
