* ----------------------------------------------------------------------------
* tank_inductor.spice  centre-tapped 20 nH tank inductor model
* ----------------------------------------------------------------------------

.subckt tank_inductor SA SB CT
* The kit has no inductor model. Two coupled halves give 20 nH across SA and
* SB, 2 L (1 + k), and only L (1 - k) / 2 to the centre tap, so the in-phase
* mode sees almost a short.
.param lhalf = 6.667n
.param kpair = 0.5
.param rhalf = 14.37
.param cshunt = 50f

* Q 4 at 915 MHz
LA  SA  NA  {lhalf}
RA  NA  CT  {rhalf}
LB  CT  NB  {lhalf}
RB  NB  SB  {rhalf}
KAB LA  LB  {kpair}

* winding capacitance to substrate
CA  SA  CT  {cshunt}
CB  SB  CT  {cshunt}
.ends tank_inductor
