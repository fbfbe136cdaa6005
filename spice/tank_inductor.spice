* ----------------------------------------------------------------------------
* tank_inductor.spice  centre-tapped 20 nH tank inductor model
* ----------------------------------------------------------------------------
* The kit has no inductor model. Two coupled halves give 20 nH across SA and
* SB (2 L (1 + k)) and a small common-mode inductance to the centre tap
* (L (1 - k) / 2), so the in-phase mode sees almost a short.

.subckt tank_inductor SA SB CT
.param lhalf = 6.667n
.param kpair = 0.5
.param rhalf = 14.37
.param cshunt = 50f

* halves and series loss, Q of 4 at 915 MHz differential
LA  SA  NA  {lhalf}
RA  NA  CT  {rhalf}
LB  CT  NB  {lhalf}
RB  NB  SB  {rhalf}
KAB LA  LB  {kpair}

* winding capacitance to the substrate under the coil
CA  SA  CT  {cshunt}
CB  SB  CT  {cshunt}
.ends tank_inductor
