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
20 nH inductor with Q of 4 joins SA and SB and resonates at 915 MHz with a
fixed cap_cmim. The LO is taken differentially across the tank and buffered
into the mixer load. Stage 1 of ring A gives the f0 clock (W0) that closes the
PLL, so no divider or multiplier runs at the LO rate.

The macro is built from sg13_lv devices on a 1.14 to 1.32 V supply and works
from -40 to 85 C. It contains no synthesised logic.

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
VREF        input     0.600 V                    LDO reference, gate load only
IREF        input     10 uA into the pin         bias current
VCTRL       input     0 V to VDD                 tuning voltage, 0.2 to 0.8 V in lock
EN          input     VDD CMOS                   high is on
BAND[2:0]   input     VDD CMOS                   static band code, BAND[2] the MSB
LO_P, LO_N  output    differential               x3 LO into 150 fF per side
W0          output    VDDD CMOS                  f0 clock for the PLL divider
=========== ========= ========================== ==========================================

3 Blocks
========

The blocks, their levels and their supplies are listed below.

============= ============= ======== ================================================
Cell          Level         Supply   Contents
============= ============= ======== ================================================
bias          xschem leaf   VDD      IREF mirrors with series enable switches, VCTRL
                                     converter (5 kohm, 36 uA limit) with a 10 uA
                                     offset, VTUNE sink, RUN release comparator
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

3.1 Why an LDO
--------------

The ring's frequency follows its own supply at about 1.3 GHz/V of x3 (first
cut, schematic, push bench of the CI run of commit 921567c). Run from VDD
directly, by hand calculation, the 0.18 V supply range would move the LO by
over 200 MHz and a 20 mVpp supply ripple at 20 MHz would leave sidebands above
-10 dBc. The capless LDO holds VCORE at 0.9 V from VREF and takes no
compensation capacitor from the pass gate to VCORE, so the pass gate follows
VDD at high frequency and the 20 MHz ripple is rejected by the gate as well as
by the loop.

3.2 Why a band bank
-------------------

At a fixed code and VCTRL the drawn core runs 1.59 times faster at fast_hot
than at slow_cold (code 1 at VCTRL 0.5 V, 869.6 and 1385.6 MHz, band_plan
bench, extracted, commit cdc7e64), while the fine tuning span over VCTRL 0.2
to 0.8 V is 1.19 to 1.22 (tune bench, extracted, CI run of section 4). A 3-bit binary bank of
cap_cmim units on every ring node moves f0 in steps smaller than the fine
span, so that one code covers 902 to 928 MHz at each corner. Codes 1 to 6
span 1.61 at fast_hot, so 915 MHz falls on code 1 at slow_cold and code 5
at fast_hot, one code from either end. The units hang on
all six nodes alike to keep the rings symmetric, and each open unit's bottom
plate is held at VCORE through a weak pMOS so that the ring swing cannot
forward-bias the switch drain.

3.3 Why an on-chip mixer load
-----------------------------

The x3 output drives the on-chip mixer's gates, 150 fF per side, rather than a
50 ohm port. A resistively loaded pair is then enough to give a gain of about
2.3 at 915 MHz (the buffer's schematic alone at typ, 456 mVpp out for 200 mVpp
in, 200 fF per side), and the tank sees only the buffer's AC-coupled gates.

4 Performance
=============

The figures of this section are from ngspice on the whole macro with the
ring core and band bank extracted from their layouts, in the CI run of
commit cfaa8b9; the README (section 4) lists every row of the
specification with its worst corner from the CI run of commit 8d7c7c9,
which gave the same figures. The plots were made from the cfaa8b9
run's bench folders by ``make plots``.

The x3 frequency against VCTRL at the band code that each corner's search
chose (typ code 3, slow_cold code 1, fast_hot code 5) is shown below. The
grey box is the 902 to 928 MHz band over the 0.2 to 0.8 V lock range. The
lock points sit at VCTRL 0.642 V (typ), 0.599 V (slow_cold) and 0.484 V
(fast_hot). The slope at VCTRL 0.3, 0.5 and 0.7 V is 235, 370 and
170 MHz/V at typ, 118, 424 and 329 MHz/V at slow_cold and 281, 331 and
155 MHz/V at fast_hot. Below about 0.3 V the converter nears its cut-in,
and above about 0.8 V it reaches its 36 uA limit, so the curve flattens at
both ends and never falls.

.. image:: img/tune.png

The start-up from EN at 5 ns at typ, band code 3 and the lock point's VCTRL,
is shown below. VCORE reaches 90% 56.9 ns after EN, the start state is
released at 87.8 ns with VCORE at 0.867 V, and x3 reaches 90% of its final
amplitude at 107.9 ns (84.7 ns at fast_hot, 135.2 ns at slow_cold).

.. image:: img/startup.png

The LO spectrum at the mixer load at the lock point (typ, nominal devices,
98.3 ns window with a Hanning window) is shown below. The spurs at 2 f0 and
4 f0 read -55.4 and -59.4 dBc with nominal devices. Section 4.3 gives their
spread with the kit's mismatch models.

.. image:: img/spectrum.png

4.1 Drawn cells
---------------

The ring core and the band bank are drawn in Magic with the kit's device
generators (``make layout``). Both pass DRC, LVS and extraction in their own
configurations, and the project's layout rule script (``make rules``) finds
no violation. The figures below are from the same CI run.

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

4.2 Tank inductor
-----------------

The kit has no inductor model, so the tank inductor is a subcircuit of two
coupled halves with series loss. Its Q is 2.64 at 610 MHz, 3.93 at 915 MHz
and 5.17 at 1220 MHz (``make inductor``). A drawn spiral's loss grows with
frequency through the skin effect, so its Q at 1220 MHz would be lower than
this model's.

4.3 Mismatch
------------

The figures below come from fixed-seed mismatch samples of the kit's
mismatch models at typ, the ring core and band bank extracted, run by
``make mismatch`` on commit 52b063c (100 lo samples and 50 release samples;
the first 20 lo samples are the ones that CI runs). Each figure is the worst
sample, the mean and the sigma over the samples.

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
samples (48.49 to 57.77%); with nominal devices it reads 52.4%. The duty
row is a stretch row and gates nothing, and which devices set its spread
was not measured. Every other figure meets its limit in every sample.
