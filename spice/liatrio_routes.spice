* ----------------------------------------------------------------------------
* liatrio_routes.spice  route estimates between the macro's blocks
* ----------------------------------------------------------------------------
* Estimates at about 0.2 fF/um of Metal2 to Metal4 over substrate, until the
* macro is placed and these routes are extracted.

.subckt liatrio_routes LO_P LO_N VCORE VTUNE RUN RUNB IOTA IBUF VSS

* x3 outputs, 250 um to the mixer
CLOP   LO_P   VSS  50f
CLON   LO_N   VSS  50f

* core supply strap from the LDO, wide, 300 um beside the decap
CVCORE VCORE  VSS  100f

* tuning bias from bias to the six ring stages, 100 um
CVTUNE VTUNE  VSS  20f

* start state release from bias into the core, 150 um each
CRUN   RUN    VSS  30f
CRUNB  RUNB   VSS  30f

* mirror gates to the LDO tail and the buffer tail, 100 and 150 um
CIOTA  IOTA   VSS  20f
CIBUF  IBUF   VSS  30f
.ends liatrio_routes
