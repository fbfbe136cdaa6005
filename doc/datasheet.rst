.. ---------------------------------------------------------------------------
.. datasheet.rst  liatrio 915 MHz x3 LO macro datasheet
.. ---------------------------------------------------------------------------

===========================================
liatrio 915 MHz multiply-by-3 LO hard macro
===========================================

1 Description
=============

liatrio is the local oscillator of the sub-GHz ISM-band radio of an SG13G2
transceiver. Two single-ended three-stage rings, A and B, are held 180
degrees apart by a cross-coupled pMOS pair in every stage. The three nMOS
drivers of ring A share the source node SA and those of ring B share SB.
Each ring draws three equally spaced current pulses per period, so its
source node carries the third harmonic of the ring frequency f0 while the
fundamental and second harmonic cancel (A Multiply-by-3 Coupled-Ring
Oscillator for Low-Power Frequency Synthesis, Section II). A centre-tapped
20 nH inductor with Q of 4 joins SA and SB and resonates near 915 MHz with
a fixed cap_cmim. The LO is taken differentially across the tank and
buffered into the mixer load. Stage 1 of ring A gives the f0 clock (W0)
that closes the PLL, so no divider or multiplier runs at the LO rate.

VCTRL sets the ring's tuning current through a degenerated converter in
the bias block, a capless LDO supplies the rings with 0.9 V (VCORE), and a
3-bit bank of cap_cmim units on every ring node sets the band. The macro
is built from sg13_lv devices and contains no synthesised logic.

2 Pins
======

The macro has the pins below. VDD and VDDD may differ by up to 0.18 V within
their common range, and either may come up first.

=========== ========= ========================== ==========================================
Pin         Direction Level                      Function
=========== ========= ========================== ==========================================
VDD         supply    1.14 to 1.32 V             bias, LDO input, x3 buffer
VDDD        supply    1.14 to 1.32 V             the six w0 squarers
VSS         ground    0 V                        common ground and substrate
VREF        input     0.600 V                    LDO and release reference, gate load only
IREF        input     10 uA into the pin         bias current
VCTRL       input     0 V to VDD                 tuning voltage, 0.2 to 0.8 V in lock
EN          input     VDD CMOS                   high is on
BAND[2:0]   input     VDD CMOS                   static band code, BAND[2] the MSB
LO_P, LO_N  output    differential               x3 LO into 150 fF per side
W0          output    VDDD CMOS                  f0 clock for the PLL divider
=========== ========= ========================== ==========================================

3 Operating conditions
======================

Every figure of this datasheet is judged at the three corners below, with
the sources and loads that follow. VREF comes through 10 kohm, IREF from a
source with 1 Mohm and 1 pF, VCTRL through 500 ohm into 20 pF, EN and BAND
from 200 ps CMOS edges through 500 ohm, and each supply through 1 ohm and
1 nH. LO_P and LO_N each drive 150 fF of mixer load and 50 fF of route, and
W0 drives a kit flip-flop wired as a divide-by-2.

========== ======= ============= ============ ==========================
Corner     MOS     VDD and VDDD  Temperature  rppd, cap_cmim, bipolars
========== ======= ============= ============ ==========================
typ        tt      1.20 V        27 C         typical
slow_cold  ss      1.14 V        -40 C        wcs
fast_hot   ff      1.32 V        85 C         bcs
========== ======= ============= ============ ==========================

VREF must have settled before EN rises. A VREF that is still rising holds
the release (RUN) through the bias block's settle detector until it has
settled, so the start-up counts from the later of EN and VREF's settling.
The start-up figures of section 4 were taken with VREF at 0.6 V before EN
rises, and for the VDD ramp before the supplies ramp.

4 Electrical characteristics
============================

The table below gives each figure at the three corners, from the CI run of
commit e2c6a2f (``.ci/run`` on a clean clone), which gave the same figures
as the CI runs of commits fff584b, cca7811 and 60d9ce7. The source column
says what was simulated: "extracted" is ngspice on the whole macro with
the ring core and band bank extracted from their layouts and the other cells as
schematics; "model" is the Verilog-A model of section 7; "estimate" is the
phase-noise estimate of section 8, which is not a transient result. Min and
max are over the corners; a figure that its row judges at typ alone has one
value. The spurs take the worst of 20 fixed-seed mismatch samples at typ.

======================================== ======== ======== ======== ========== ============ =========================
Parameter                                Min      Typ      Max      Unit       Source       Limit
======================================== ======== ======== ======== ========== ============ =========================
x3 lock frequency (lo)                   914.74   914.95   915.07   MHz        extracted    913 to 917
lock band code (lo)                      1        3        5                   extracted
lock VCTRL (lo)                          0.484    0.642    0.642    V          extracted    0.2 to 0.8
x3 at VCTRL 0.2 V, lock code             782.68   782.68   828.82   MHz        extracted    at most 902
x3 at VCTRL 0.8 V, lock code             937.79   937.79   982.16   MHz        extracted    at least 928
x3 at VCTRL 0 V                          780.11   780.11   816.01   MHz        extracted    at least 600
x3 at VCTRL = VDD                        948.15   948.15   998.63   MHz        extracted    at most 1800
tuning slope at VCTRL 0.5 V              330.6    370.4    423.9    MHz/V      extracted
x3 over w0                               3.000    3.000    3.000               extracted    2.99 to 3.01
x3 amplitude, differential               519.3    553.0    553.0    mVpp       extracted    at least 150
spur at 2 f0, nominal                    -56.33   -55.36   -53.51   dBc        extracted
spur at 2 f0, 20 samples                                   -46.2    dBc        extracted    at most -30
spur at 4 f0, nominal                    -59.54   -59.36   -58.08   dBc        extracted
spur at 4 f0, 20 samples                                   -41.6    dBc        extracted    at most -30
DC supply pushing                        10.39    11.95    11.95    MHz/V      extracted    at most 20
20 MHz ripple sidebands                  -35.83   -33.21   -33.21   dBc        extracted    at most -30
start-up after EN                        84.7     107.9    135.2    ns         extracted    at most 300
start-up after a VDD ramp, VREF present  1.08     38.21    78.07    ns         extracted    at most 300
W0 toggling after EN                     68.8     95.9     127.0    ns         extracted    at most 300
W0 duty                                  51.91    52.41    52.51    %          extracted    45 to 55 (stretch)
supply current, VDD and VDDD                      1.9948            mA         extracted    at most 2.2
standby current, EN low                  0.40     1.87     8.56     uA         extracted    at most 10
W0 while parked                                   0.0001   0.0047   mV         extracted    at most 100
LDO phase margin                         64.93    68.30    72.60    deg        extracted    at least 45
LDO gain margin                          19.39    20.99    24.90    dB         extracted    at least 10
VCORE at release, worst order            0.8635   0.8635   0.8694   V          extracted    at least 0.81
VCORE at release, late VREF              0.8844   0.8915   0.8972   V          extracted    at least 0.81
VCORE at release, 20 samples             0.8615                     V          extracted    at least 0.81
model x3 error, held out                 0.098    0.493    0.493    %          model        at most 1
band step, smallest                      6.83     8.05     8.45     %          model        at least 0
phase noise at 1 MHz, x3                 -84.90   -84.90   -83.09   dBc/Hz     estimate     at most -90 (stretch)
======================================== ======== ======== ======== ========== ============ =========================

The supply current row holds at typ alone; at fast_hot the lo bench reads
2.4992 mA, and ``make crossings`` on commit cfaa8b9 read up to 2.5124 mA at
ff, 85 C, 1.32 V. The lock VCTRL and band code are those of each corner's
own search. It starts at code 3, predicts the x3 of the other codes from
the last code read with a fixed step ratio, and keeps the code nearest
915 MHz at VCTRL 0.5 V among the codes that it reads. At typ it reads
code 3 alone (866.81 MHz at 0.5 V, lo bench, extracted), because its
fixed ratio, x3 as 1 / (1 + 0.18 code), puts code 2 13% higher, near
981 MHz (hand calculation). Code 2 runs at about 948.2 MHz there
(interpolated between the extracted held-out points of section 7.2 at
0.45 and 0.7 V), so it is the nearer code, and it covers 902 to 928 MHz
as well.

5 Curves
========

The plots below were made by ``make plots`` from the bench folders of the
CI run of commit cca7811, which gave the same figures as that of section 4,
and the model's records of that run.

The x3 frequency against VCTRL at each corner's lock code is shown below as
points from the tune bench (extracted), and the model's curves of all eight
band codes at typ as grey lines. The shaded box is 902 to 928 MHz over the
0.2 to 0.8 V lock range. Below about 0.3 V the converter nears its cut-in
and above about 0.8 V it reaches its current limit, so the curve flattens at
both ends and never falls.

.. image:: img/tune.png

The start-up from EN at 5 ns at typ, band code 3 and the lock point's VCTRL,
is shown below against the 300 ns limit. VCORE reaches 90% 56.9 ns after
EN, the start state is released with VCORE at 0.867 V, and x3 reaches 90%
of its final amplitude at 107.9 ns.

.. image:: img/startup.png

The LO spectrum at the mixer load at the lock point (typ, nominal devices,
98.3 ns window) is shown below with the -30 dBc spur limit.

.. image:: img/spectrum.png

The LO spectrum with 20 mVpp of 20 MHz square ripple on VDD and VDDD in
phase (typ) is shown below; the sidebands sit 20 MHz either side of the
carrier.

.. image:: img/ripple.png

The model against the transistors at the held-out points of section 7.2 is
shown below: lines are the model at the unseen band code 2, points the
whole macro (extracted).

.. image:: img/model.png

6 Design choices
================

6.1 Why an LDO
--------------

The ring's frequency follows its own supply: the drawn ring moves x3 by
1387.6 MHz/V of VCORE (``make ring_vcore`` at typ, extracted, commit
cfaa8b9), and the model fit of section 7 reads 1.02 to 2.30 per volt of
relative change (0.94 to 2.1 GHz/V of x3). Run from VDD directly, the
0.18 V supply range would move the LO by about 250 MHz, and 20 mVpp of
20 MHz ripple would leave sidebands near -6 dBc (hand calculation from the
1387.6 MHz/V). The capless LDO holds
VCORE at 0.9 V from VREF with a DC line regulation of 6.4 mV/V at typ
(``make bias-supply``), which brings pushing to 10.4 to 12.0 MHz/V and the
ripple sidebands to -33.2 dBc at worst over the three corners of
section 3. It takes no
compensation capacitor from the pass gate to VCORE, so the pass gate
follows VDD at high frequency and the 20 MHz ripple is rejected by the
gate as well as by the loop.

6.2 Why a band bank
-------------------

At a fixed code and VCTRL the drawn core runs 1.59 times faster at
fast_hot than at slow_cold (code 1 at VCTRL 0.5 V, 869.6 and 1385.6 MHz,
band_plan bench, extracted, commit cdc7e64), while the fine tuning span
over VCTRL 0.2 to 0.8 V is only 1.19 to 1.22 (tune bench, section 4). A
3-bit binary bank of cap_cmim units on every ring node moves x3 in steps of
6.8 to 8.4% (the model's smallest band step, section 4), smaller than the
fine span, so that one code covers 902 to 928 MHz at each corner. 915 MHz
falls on code 1 at slow_cold and code 5 at fast_hot, one code from either
end. The units hang on all six nodes alike to keep the rings symmetric, and
each open unit's bottom plate is held at VCORE through a weak pMOS, so that
the ring swing cannot forward-bias the switch drain.

6.3 Why an on-chip mixer load
-----------------------------

The x3 output drives the on-chip mixer's gates, 150 fF per side, rather
than a 50 ohm port. A resistively loaded pair is then enough to give a gain
of about 2.3 at 915 MHz (the buffer's schematic alone at typ, 456 mVpp out
for 200 mVpp in, 200 fF per side), the tank sees only the buffer's
AC-coupled gates, and the x3 amplitude is 519 to 553 mVpp against the
150 mVpp row. Driving 50 ohm at that swing would take a tail of some
10 mA (hand calculation), five times the macro's whole budget.

6.4 Blocks
----------

The blocks, their levels and their supplies are listed below.

============= ============= ======== ================================================
Cell          Level         Supply   Contents
============= ============= ======== ================================================
bias          xschem leaf   VDD      IREF mirrors with series enable switches, VCTRL
                                     converter (5 kohm, current limit) with an offset
                                     current, VTUNE sink, RUN release comparator
                                     and a VREF settle detector that holds RUN
                                     while VREF rises
ldo           xschem leaf   VDD      five-transistor OTA at 200 uA, 200u/0.5u pass
                                     device, rppd divider, 137 pF cap_cmim decap
ring          xschem leaf,  VCORE    three stages of A and B drivers (9.6u/0.2u),
              drawn                  cross pairs (6.8u/0.2u) and tuning devices
                                     (5.6u/0.5u), hold devices on six nodes
band_bank     xschem leaf,  VCORE    1, 2 and 4 units of 4.8 um cap_cmim per node,
              drawn                  each with its own switch and keeper
lc_tank       xschem leaf   none     20 nH centre-tapped inductor model, 1.18 pF
x3_buffer     xschem leaf   VDD      AC-coupled nMOS pair with 730 ohm rppd loads
w0_squarer    xschem leaf   VDDD     A and B paths, AC-coupled and biased from
                                     a replica, with a weak cross-coupled pair so
                                     W0 switches where A1 minus B1 crosses,
                                     parked on RUNB, six copies
liatrio_core  SPICE         VCORE    ring, band bank, squarer taps, route estimates
liatrio       SPICE                  the macro
============= ============= ======== ================================================

The kit has no inductor model, so the tank inductor is a subcircuit of two
coupled halves with series loss. Its Q is 2.64 at 610 MHz, 3.93 at 915 MHz
and 5.17 at 1220 MHz (``make inductor``). A drawn spiral's loss grows with
frequency through the skin effect, so its Q at 1220 MHz would be lower than
this model's.

7 Behavioural model
===================

``model/liatrio.va`` is a Verilog-A model of the macro with its pins,
compiled by OpenVAF (``make model``). A PLL simulation can put it in place
of the macro. It gives x3 and W0 from one phase, the x3 amplitude at the
mixer load, the mismatch spurs, the start-up envelope and the supply
currents. It holds no event function, because OpenVAF runs in continuous
time only.

7.1 Equations
-------------

The model's equations are below. The tuning current follows the bias
block's degenerated converter, with its offset and current limit, and
moves with VDD through the cascoded mirrors.

.. code-block:: text

   drive   = G s ln(1 + exp((VCTRL - VT) / s))
   I       = (I_off + drive / (1 + (drive / I_lim)^m)^(1/m)) (1 + k_I (VDD - VDD_ref))
   VCORE   = V_core + k_line (VDD - VDD_ref)
   band    = b0 + w1 b1 + w2 b2
   f_free  = (a0 + a1 I + a2 I^2) / (1 + c band) (1 + k_V (VCORE - V_fit))
   f3      = f_free - P (1 + k_P I) x / (1 + x^2),   x = 2 Q_t (f3 - f_t) / f_t
   dphi/dt = f3 / 3
   LO_P - LO_N = A (sin(6 pi phi) + s2 sin(4 pi phi) + s4 sin(8 pi phi))
   A       = A_pk (1 + k_A (I - I_A)) / sqrt(1 + (2 Q_A (f3 - f_A) / f_A)^2)
   W0      = VDDD / 2 (1 + tanh(10 sin(2 pi phi)))

The ring's own frequency goes as its tuning current over its node
capacitance. The band bits add capacitance in units of bit 0 with fitted
weights, so a slip that swaps or drops a bit shows in w1 and w2. The tank
pulls the ring towards its resonance, which the last term of f3 gives
through the tank's detuning x. Without it the same points were missed by
3.7% (design failures, 9.1). The model solves f3 by eight Newton steps.
LO and W0 come from the one phase, so x3 is exactly three times f0. The
spur terms scale with the instance parameter ``imbalance`` (a capacitance
on one ring node, in fF) against the fitted levels at
``imbalance_reference``. The outputs follow an envelope that rises with
``startup_time`` after EN, and the operating point holds the phase at 0.
tuning_current, core_voltage, lo_frequency, amplitude, spur2 and spur4 are
operating-point outputs, read in ngspice as ``@N1[lo_frequency]``.

7.2 Fit and comparison
----------------------

The model bench (``benches/model.tcl``) runs at every corner of the CI run
and fits the parameters from block runs of that corner:

* the bias block and LDO by .dc, with the core as its mean current: the
  tuning current and VCORE minus VTUNE against VCTRL at the corner's VDD
  and 60 mV either side, and VCORE against VDD and load;
* the core alone (ring and band bank extracted, tank, buffer, squarers) on
  a forced VCORE, with VCORE minus VTUNE forced to the bias block's values
  at VCTRL 0.2, 0.5 and 0.8 V, at band codes 0, 1, 3, 4 and 5, each point
  read once its window's halves agree within 0.2%, and one more point 10 mV
  up on VCORE for k_V;
* the core alone with 2 fF more on A2 at the model's own lock point, whose
  spectrum gives the spur levels.

It then compiles the model and compares it with the whole macro (extracted)
at band code 2, which the fit never saw, and at VCTRL 0.45, 0.3 and 0.7 V,
which it never used, within 1 us of the macro's simulated time. The worst
relative error of x3 over these points is model.f3_error_pct, held to 1%.
The held-out points of the CI run of section 4 are below.

========== ======= ============ ============ ========
Corner     VCTRL   Macro (MHz)  Model (MHz)  Error
========== ======= ============ ============ ========
typ        0.45    929.13       926.88       -0.24%
typ        0.30    882.07       877.72       -0.49%
typ        0.70    1024.50      1024.95      +0.04%
slow_cold  0.45    745.54       742.48       -0.41%
slow_cold  0.30    703.05       701.40       -0.23%
slow_cold  0.70    851.20       848.26       -0.35%
fast_hot   0.45    1171.82      1172.98      +0.10%
fast_hot   0.30    1079.08      1079.26      +0.02%
fast_hot   0.70    1303.12      1302.96      -0.01%
========== ======= ============ ============ ========

7.3 Parameters
--------------

The model bench fits and writes the 32 parameters below at every corner.
The values are those of the CI run of section 4, to five significant
digits, in the unit of each row. The model takes SI units (A, V and Hz),
so offset_current is 17.59e-6 at typ. The spur levels hold at
imbalance_reference, 2 fF more on A2. The nine parameters that the fit does
not set (logic_width, supply_minimum, startup_time, imbalance, lo_common,
output_resistance, w0_sharpness, iref_resistance and standby_current) keep
their defaults.

====================== ============ ============ ============ ========
Parameter              typ          slow_cold    fast_hot     Unit
====================== ============ ============ ============ ========
converter_gain         59.251       62.288       61.123       uA/V
converter_threshold    0.31437      0.39294      0.25041      V
converter_knee         60.728       51.234       77.933       mV
limit_current          22.347       20.929       26.321       uA
limit_order            4.2921       4.746        4.0573
offset_current         17.59        15.047       20.128       uA
current_line           0.015933     0.025291     0.0063803    1/V
supply_reference       1.2          1.14         1.32         V
core_reference_voltage 0.89761      0.89833      0.89634      V
core_line              5.1174       7.1933       2.4549       mV/V
band_weight1           2.0381       2.0588       2.0391
band_weight2           4.0433       4.0609       4.0242
band_unit              0.18345      0.23001      0.15729
ring_frequency0        827.21       650.07       1031.2       MHz
ring_slope             18.331       19.022       18.561       MHz/uA
ring_curvature         -0.042242    -0.047759    -0.04486     MHz/uA^2
core_gain              1.5466       2.3038       1.0221       1/V
core_fit_voltage       0.89746      0.89667      0.89851      V
pull                   127.28       157.51       112.5        MHz
pull_slope             -0.014429    -0.011036    -0.015888    1/uA
tank_frequency         924.65       892.39       972.46       MHz
tank_q                 2.9044       2.2205       3.0957
amplitude_peak         289.59       260.54       297.19       mV
amplitude_slope        0.00094096   0.0045321    -0.0029263   1/uA
amplitude_current      28.328       23.883       33.901       uA
amplitude_q            2.93         3.0743       2.592
amplitude_frequency    953.38       910.72       993.14       MHz
imbalance_reference    2            2            2            fF
spur2_dbc              -52.935      -51.921      -54.585      dBc
spur4_dbc              -54.056      -53.145      -54.171      dBc
supply_current         1.7882       1.5102       2.1281       mA
digital_current        0.15677      0.081307     0.42713      mA
====================== ============ ============ ============ ========

The worst point of the ring fit lies 0.312, 0.168 and 0.390% off (typ,
slow_cold and fast_hot), and that of the converter fit 0.103, 0.130 and
0.129 uA. A sign-off run writes each corner's parameters to
``build/signoff/liatrio/spec/model/CORNER/model_parameters.txt``, which
``make records`` reads. The build folder is not part of the release.

7.4 Records
-----------

``make records`` runs the compiled model on the parameters of every corner
of a sign-off run: x3 and the amplitude of all eight band codes against
VCTRL from 0 V to VDD, and the spurs at imbalances of 0.5 to 8 fF at the
model's lock point. It ran on the CI run of commit cca7811, whose fit gave
the same figures as that of section 4, and gave the figures below. The fit
saw VCTRL from 0.2 to 0.8 V and codes 0, 1, 3, 4 and 5, so the ends of the
VCTRL range and codes 6 and 7 are extrapolated.

=========== ================= ===================== ================== =====================
Corner      Lock (model)      x3, codes 0 to 7      Amplitude at       Spurs at 8 fF
                              over 0 V to VDD       902 to 928 MHz     (2 f0, 4 f0)
=========== ================= ===================== ================== =====================
typ         code 2, 0.420 V   527.4 to 1475.9 MHz   554.7 to 576.3     -40.89, -42.01 dBc
                                                    mVpp
slow_cold   code 1, 0.595 V   398.0 to 1234.4 MHz   500.0 to 529.6     -39.88, -41.10 dBc
                                                    mVpp
fast_hot    code 5, 0.479 V   689.2 to 1784.7 MHz   524.4 to 572.8     -42.54, -42.13 dBc
                                                    mVpp
=========== ================= ===================== ================== =====================

The model takes the code whose VCTRL lies nearest the middle of the lock
range, so at typ it locks on code 2, where the lo bench's search, which
starts at code 3 and reads code 3 alone at typ (section 4), locks on
code 3. The spurs grow as
20 log10 of the imbalance, so a 2 f0 spur of -30 dBc needs 24.9 to 33.9 fF
more on one ring node (28.0 fF at typ), over a tenth of the node's
capacitance.

8 Phase-noise estimate
======================

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the phase noise is an estimate from .noise, made by the noise
bench (``benches/noise.tcl``) at every corner. It first runs the core alone
near the lock point, found from the core's own x3 and slope (x3 914.0 to
917.1 MHz in the CI run). Two parts are then added.

* Ring devices, by the impulse sensitivity function (A General Theory of
  Phase Noise in Electrical Oscillators, Hajimiri and Lee). The core is
  held at 24 phases of its cycle, taken from a 15-harmonic fit of every
  node's waveform. At each phase .ac gives each node's capacitance and
  .noise each device's noise current into the node. The ISF of node n is
  the waveform's projection h_n = v'_n / sum(C_m v'_m^2), which gives
  Gamma_rms = 1/sqrt(2) for a sine. White noise is weighted by h_n^2 over
  the cycle and flicker noise per device, and L = S / (2 (2 pi df)^2) is
  carried to x3 by 20 log10(3).
* The tuning path, through the core's own sensitivities. .noise of the bias
  block and LDO, with the core as a noiseless load of its measured current
  and resistance, gives the noise of VCORE and of VCORE minus VTUNE; the
  core transient gives x3's slope against each (10 mV steps), and the
  frequency noise is carried to phase noise at 1 MHz.

The estimate of the CI run of section 4 is below. The figure of merit is
L - 20 log10(f3 / 1 MHz) + 10 log10(P / 1 mW), with P the core's own
power from VCORE.

=========== ======== =========== =========== =========== ========= =========
Corner      x3       Total       Ring        Tuning      Core      FOM
=========== ======== =========== =========== =========== ========= =========
typ         915.12   -84.90      -95.77      -85.27      608 uW    -146.29
slow_cold   914.04   -83.09      -95.42      -83.36      459 uW    -145.70
fast_hot    917.15   -84.66      -96.24      -84.97      733 uW    -145.26
=========== ======== =========== =========== =========== ========= =========

The x3 column is in MHz and the phase noise in dBc/Hz at 1 MHz. The estimate
misses the stretch row's -90 dBc/Hz by 5.1 to 6.9 dB, and the tuning path
sets it: at typ VCORE minus VTUNE alone gives -89.3 dBc/Hz and VCORE alone
-90.7 dBc/Hz, while the ring's own devices give -95.8 dBc/Hz. The VTUNE
noise comes from the bias mirror chain (the VTUNE diode, the PB and offset
mirrors, the sink diode), and the VCORE noise from the LDO's divider
resistors, the 10 kohm VREF source and the OTA mirror. A larger VTUNE
capacitor, a bypass across the divider's upper resistor or an RC filter on
VREF would lower it; none is built. The technique's paper reports about
-94 dBc/Hz at 1 MHz at 920 MHz from 210 uA at 1.3 V (Section V), a figure
of merit of -158.9 dB against -145.3 to -146.3 dB here. The ring alone,
at -95.8 dBc/Hz, is close to the paper's measurement.

9 Drawn cells
=============

The ring core and the band bank are drawn in Magic with the kit's device
generators (``make layout``). Both pass DRC, LVS and extraction in their own
configurations, and the project's layout rule script (``make rules``) finds
no violation. The figures below are from the CI run of section 4.

========== ========= =============================================================
Cell       Area      Drawn features
========== ========= =============================================================
ring       980 um2   one stage a row, B mirrored from A, one M4 trunk a node in a
                     centre channel, 20.8 to 21.1 fF of wiring a node (1.4% spread)
band_bank  7180 um2  42 units in a common-centroid 7 by 7 array inside a ring of
                     dummies tied to VSS, a switch and keeper under each plate,
                     A and B nodes matched within 0.54% at every code
========== ========= =============================================================

.. image:: img/ring_layout.png

.. image:: img/band_bank_layout.png

The routes between the drawn cells are estimated from their placement
(``make routes``). Every ring node carries 4.40 fF to the bank and 5.32 fF to
its two w0 taps, because each group's routes are drawn out to the longest.

10 Mismatch and crossings
=========================

10.1 Mismatch
-------------

The figures below come from fixed-seed samples of the kit's mismatch
models at typ, the ring core and band bank extracted, run by ``make
mismatch`` on commit 52b063c (100 lo samples, which took 13164 CPU s, and
50 release samples; the first 20 lo samples are the ones that CI runs).
Each figure is the worst sample, the mean and the sigma over the samples.

=========================== ======== ================= ========= ======== ===================
Figure                      Samples  Worst (sample)    Mean      Sigma    Limit
=========================== ======== ================= ========= ======== ===================
spur at 2 f0 (610 MHz)      100      -43.79 dBc (59)   -51.27    4.79     at most -30 dBc
spur at 4 f0 (1220 MHz)     100      -39.79 dBc (59)   -49.26    5.90     at most -30 dBc
w0 duty                     100      57.77 % (28)      52.86     1.93     45 to 55 % (stretch)
x3 amplitude                100      524 mVpp (70)     554.1     11.7     at least 150 mVpp
lock point                  100      916.38 MHz (100)  915.05    0.51     913 to 917 MHz
VCORE at release, EN step   50       0.8615 V (9)      0.8679    0.0025   at least 0.81 V
=========================== ======== ================= ========= ======== ===================

The w0 duty falls outside the stretch row's 45 to 55% in 14 of the 100
samples (48.49 to 57.77%). The duty row is a stretch row and gates nothing,
and which devices set its spread was not measured. Every other figure
meets its limit in every sample.

10.2 Crossings
--------------

``make crossings`` ran tune, lo, ldo_loop and release once at each crossing
of the specification's ranges on commit cfaa8b9, with the ring and band
bank extracted. Every row of those benches was met at every crossing
except supply_current at the three ff crossings, whose limit the
specification states at typ alone. The ripple and push benches were not
run at the crossings. The band search chose codes 1 to 5, so one code is
left at either end everywhere.

=============================== ====================== ==========================================================
Crossing                        Band code, lock VCTRL  Worst figures
=============================== ====================== ==========================================================
ss, 1.32 V, -40 C, wcs passives 1, 0.598 V             LDO phase margin 61.96 deg, gain margin 18.59 dB
ff, 1.14 V, 85 C, bcs passives  5, 0.486 V             supply current 2.2676 mA, VCORE at late-VREF release 0.8828 V
ss, 1.14 V, -40 C, bcs passives 1, 0.481 V             tune_monotonic -0.009 MHz, amplitude 442 mVpp
ff, 1.32 V, 85 C, wcs passives  4, 0.553 V             supply current 2.5124 mA, VCORE at release 0.8583 V
ss, 1.14 V, 85 C, wcs passives  1, 0.604 V             band_high 942.27 MHz, tune_monotonic +2.379 MHz
ff, 1.32 V, -40 C, bcs passives 5, 0.488 V             supply current 2.2982 mA, lock point 914.33 MHz
=============================== ====================== ==========================================================

11 Verification
===============

CI (``.ci/run``) builds every netlist, both layouts and the model, runs the
known-answer tests and then ``signoff run`` on each configuration in
``signoff/``. The figures of this section are from the CI run of section 4.

* liatrio: every row met at every corner, with the ring and band bank
  extracted. The two planted circuit faults are caught: RUN following EN
  (startup_release_en) and BAND0 and BAND1 swapped at the bank
  (band_monotonic, the model's smallest band step), which reads -12.60,
  -12.55 and -14.48% at typ, slow_cold and fast_hot against at least 0.
* ring and band_bank: DRC, LVS, extraction and each cell's own row
  (ring_f0_leak -57.2 dB, bank_ab_match 0.544%), and the planted layout
  fault (a bank unit on the wrong node) caught by LVS.
* Cost: 352.7 CPU minutes (21094.5 s user, 66.7 s system) and 51 min 41 s
  of wall time on 8 cores, exit status 0. This is over the 175 CPU minutes
  allowed with the model bench and its fault and over 30 minutes on
  8 cores. The model bench, the noise bench and the fault on
  band_monotonic took about 82 CPU minutes of it (below), and the rest
  about 271. The liatrio spec check took 2673 s of wall time and its
  faults check 312 s. Over 2 cores the CPU time is 176 minutes, past a
  2-core machine's 120-minute limit. No 2-core run was made.

The CI run of commit cca7811 did the same work in 162.4 CPU minutes and
24 min 36 s on 8 cores, so each run took about twice as long on the
machine of the run of section 4. The table below gives the times read from
each run folder's first and last file. The runs went eight at a time on
eight cores, one thread each. The lo bench alone at typ (``make lo``) took
203 s on the same machine with nothing else running.

================================== ================ ================
Run, a corner                      commit cca7811   commit e2c6a2f
================================== ================ ================
model bench                        346 to 351 s     797 to 826 s
model fit alone (band_monotonic)   146 to 169 s     270 to 307 s
model fit, planted fault           not recorded     289 to 308 s
noise bench                        86 to 128 s      173 to 307 s
================================== ================ ================
