.. ---------------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=======================
liatrio design failures
=======================

Each entry gives what failed, its cause and the fix. Figures come from
schematic simulations in ngspice with the kit's typical models unless a corner
is named.

1 Ring core
===========

1.1 Ring far below f0
---------------------

The first ring (nMOS drivers 2u/0.3u, cross pair 1u/0.3u, 60 fF per node) ran
at about 100 MHz instead of 305 MHz, and SA minus SB carried only 10 mVpp.
The pull-up current of the cross pair and tuning devices was far too small
for the node capacitance. The drivers and loads were widened and the node
load was split between devices, wiring and the band bank.

1.2 Ring current over budget
----------------------------

With 12u drivers and 25 fF bank units the ring reached 305 MHz at band code
3, but drew 0.49 to 0.72 mA against the 0.40 mA budget, and the band codes
spanned 186 to 651 MHz, far wider than the corners need. The bank unit was
cut to 17 fF (3.4u by 3.4u), the drivers to 7u/0.2u and the cross pair to
5u/0.2u, which gives 305 MHz near code 4 at VCTRL 0.5 V and 0.39 mA.

1.3 Tuning without effect
-------------------------

An early core bench showed the same frequency for 5, 15 and 30 uA of tuning
current. Its VTUNE diode was fed by two equal and opposite current sources,
so the diode carried nothing and the tuning devices were off. The bench now
sinks the tuning current from the diode alone.

1.4 Start state not held
------------------------

With 1u/0.13u hold devices, RUN holding A1 low and RUNB holding B1 at VCORE,
A1 minus B1 read +0.26 V at release instead of about -0.9 V (startup bench,
typ). B1's pMOS hold fought B1's own 7u driver, whose gate B3 sat high, and
the driver won. The rings still started, but from a state that was not the
one intended. RUN now also holds B3 low, which turns B1's driver off, and
the nMOS holds are 4u/0.13u on all six nodes. A1 minus B1 is -0.86 V at
release at the three corners.

2 Benches
=========

2.1 VCTRL pin not settled
-------------------------

The first tune bench waited a fixed 90 ns after each VCTRL step. After the
0.5 V step from the lock search to 0 V the pin was still 0.28 mV from its
source, and the window was rejected. Each step now waits ten nanoseconds
times the log of the step over 50 uV (the 500 ohm and 20 pF time constant),
plus the 15 ns window.

2.2 ngspice windows
-------------------

In ngspice 45 neither ``cutout`` nor the ``lin-tstart`` variable restricted
``linearize`` to a window while a circuit was loaded, so spectra covered the
whole run including start-up. The benches now slice the linearized vectors by
index into a plot of their own, with a power-of-two length so that ``fft``
pads nothing.

2.3 Scripts sourced from scripts
--------------------------------

``$ROOT`` is expanded in a deck's control section but not inside a script
that it sources, so the lock search could not source the band code search.
Each bench sources both scripts in turn.

2.4 Vectors lost after linearize
--------------------------------

Vectors made with ``let`` after the first transient belong to that plot and
are not seen from the plot that ``linearize`` makes, so the ripple windows
had no start times. Such vectors are now made before the first transient, in
the constant plot.

3 Supply paths
==============

3.1 Ripple sideband over the limit
----------------------------------

The first LDO (25 uA OTA tail) rejected only -20.5 dB at 20 MHz, and the
20 mVpp ripple left x3 sidebands of -28.3 dBc at typ against -30 dBc. The
pass device couples its gate to VCORE, so the gate follows VDD to within
about 11% only, and the loop had less than 4 dB of gain left at 20 MHz. A
capacitor from the pass gate to VDD (0.9 to 7 pF) made the gate track VDD
but dropped the loop gain at 20 MHz below 0 dB and the phase margin to
57 deg. A wider pass device (400u at L of 0.5 or 1 um) coupled more of the
ripple into VCORE or lost loop gain. A halved zero resistor dropped the phase
margin to 37 to 47 deg. The kept fix runs the OTA at 200 uA with a narrow
16u pair and a 115 ohm zero resistor, which leaves 10 to 15 dB of loop gain
at 20 MHz, -28.3 dB of rejection at worst and sidebands of -34.1 dBc (typ),
-31.4 dBc (slow_cold) and -34.1 dBc (fast_hot). The LDO now draws about
210 uA, against 30 uA in the first budget.

3.2 Pushing through VDDD
------------------------

With VDD and VDDD moved apart, x3 pushed 22.3 MHz/V at fast_hot against
20 MHz/V. About -8 MHz/V came through VDDD at every corner. The squarer's
feedback resistor carried 305 MHz current from the first inverter's output
back to its gate, and that current grows with VDDD, so the load on the ring
node followed VDDD. A smaller coupling cap, a capacitor at the gate, a
smaller or longer first inverter each left most of the term or broke the
duty or the swing. The resistor now returns to a replica inverter with its
input tied to its output, which sits at the same trip point and carries no
305 MHz current. The VDDD part fell to -1.6 MHz/V at fast_hot and the
opposite-rail pushing to 16.0 MHz/V.

3.3 Duty at slow_cold
---------------------

The replica bias of 3.2 no longer servoes the average of the first
inverter's output to its trip point, so the ring's unequal rise and fall
reach the duty, which reads 43.6% at slow_cold against the 45% stretch
limit. A low-pass from the first inverter's output into the feedback
resistor would keep the servo at DC and block the 305 MHz current. It has
not been tried.

3.4 Pushing and ripple short of their aims
------------------------------------------

With the tuning path's mirrors cascoded (design review, F3) pushing was
expected under 8 MHz/V, and with the VTUNE capacitor (F6) ripple at
-34 dBc or better. The CI run of commit cfaa8b9 read pushing 11.95 MHz/V
(typ) with the rails apart and 8.60 MHz/V with them together, and ripple
-33.21 dBc (typ) and -33.69 dBc (slow_cold); both rows are met. What is
left comes through VCORE. The LDO with the bias at the lock point's VCTRL
and the ldo_loop bench's heavy load moves VCORE by 6.4 mV per volt of VDD
at typ (5.9 and 6.7 mV/V at slow_cold and fast_hot, ``make bias-supply``,
schematic), while the tuning current moves by 0.56% over 1.14 to 1.32 V.
The drawn core on a forced VCORE moves x3 by 1387.6 MHz/V at typ (``make
ring_vcore``, extracted, the bench of 8.6), so the LDO alone gives
8.8 MHz/V, near the figure with the rails together; VDDD adds about
1.5 MHz/V of the opposite sign through the squarers. The five-transistor OTA, with its L of 0.5 um load
mirror, sets the loop's DC gain. Not fixed yet: a longer load mirror or a
cascoded OTA would double the DC gain, and the LDO's phase margin and its
20 MHz rejection (3.1) would have to be shown again with it.

4 Bench start-up
================

4.1 Lock search before the ring ran
-----------------------------------

At slow_cold the rings are released about 114 ns after EN, so the first
search window at 150 ns saw fewer than four edges and ngspice voided the
run. The search now waits in 25 ns steps until the ring runs, and one more
step for its frequency to settle.

4.2 Supply ramp from 0 V
------------------------

The VDD ramp run started from an operating point with VDD at 0 V. ngspice's
gmin and source stepping failed there and its transient operating point
had not finished after ten CPU minutes. The ramp run now starts from every
node at 0 V (uic), which is the state the ramp describes.

4.3 Planted slip that the start-up row missed
---------------------------------------------

With RUN made to follow EN (the planted fault), the rings were released with
VCORE at 0 V and A1 minus B1 at -0.01 V, yet x3 still reached 90% of its
amplitude 111 ns after EN at typ. The hold devices differ in their off gate
voltages, and that asymmetry is enough for ngspice to leave the symmetric
state, so the t90 row cannot tell a proper release from a slipped one. The
startup bench now prints VCORE at release, and the row startup_release
(at least 0.81 V) fails on the slip (0.00 V) and passes on the design
(0.865 V at typ).

5 Crossings
===========

5.1 Tuning curve falls below cut-in at ss, 85 C
-----------------------------------------------

At ss, 85 C with wcs passives (``make crossings`` on the schematic), x3 read
815.41 MHz with VCTRL at 0 V and 814.37 MHz at 0.1 V, a fall of 1.04 MHz
against the 1 MHz allowed by tune_monotonic. The windows closed while x3
still drifted after each VCTRL step, because the tuning path's slowest node
(VTUNE) was still recharging. Every frequency now counts only once two
consecutive windows agree (x3_settle.ngs), the points below 0.5 V are read
going down, and the crossing was run again on the drawn core, where
tune_monotonic reads +2.385 MHz (commit cdc7e64).

6 Drawn core
============

6.1 Floating dummies in the band bank
-------------------------------------

The first drawn bank left its dummy units unconnected. Magic extracted each
dummy plate as a net of its own, and LVS listed 28 extra nets. The dummies
are now tied to VSS, the inner ones strapped to the frame.

6.2 Ring node tracks over the whole cell
----------------------------------------

The first drawn ring ran all six node tracks over the full cell width, so
that every node carried the same wire. Each node then carried 31.4 fF of
extracted wiring, against 20 fF that the schematic had allowed for the ring,
the bank and the routes together, and the free-running ring ran 14% slow
(ring_cell at typ, 1083.6 MHz on the schematic, 929.0 MHz extracted). The
ring was redrawn with one stage a row, the A half mirrored into the B half,
and one vertical trunk a node in a channel on the centre line. Each node now
carries 19.2 to 19.4 fF (within 1.1%) in 980 um2 instead of 3020 um2, and the
free-running ring runs 10.7% slow (967.7 MHz). Three slips on the way: a via
pad 0.205 um from a drain strip (M2.b), a spread of 4.8% because the outer
trunks sat closer to the source spines than the inner ones sat to anything,
and 0.3 fF more on the stage 1 nodes from the VTUNE bus, which now runs
along the bottom edge.

6.3 Band bank switches at the edge
----------------------------------

The first drawn bank had one switch a bit a node at the edge of the array,
so each plate net ran from up to four units spread over the common-centroid
array to its switch. That wire hung on the off units, and the extracted
node read 70.9 fF at code 0 and 205.2 fF at code 7 at typ (band_bank_cell),
against 12.7 and 172.2 fF on the schematic, with steps from 14 to 32 fF.
Every unit now has its own switch and keeper under its plate, and the
array is 80 by 75 um instead of 115 by 109 um. The extracted node reads 59.0
to 61.4 fF at code 0 and 201.4 to 203.7 fF at code 7, with every step
within 1.6% of its 20.4 fF mean. Of the code 0 figure, 23.1 fF is in the
schematic itself, where the 0.15u/4u keepers hold the open plates, and
about 30 fF is the node's own TopMetal1 and TopMetal2 wiring and its
coupling to the twin node.

6.4 Drawn core far below the band
---------------------------------

With the ring and bank drawn and their wiring no longer estimated, the
node capacitance at code 0 rose from about 90 fF to about 200 fF, and x3
at VCTRL 0.5 V fell to 822 MHz at code 0 at typ and to 751 MHz at slow_cold
(band_plan bench). No code reached 915 MHz at slow_cold. The ring's drivers,
cross pair and tuning devices were widened by 1.37, the bank unit grown from
4.0 to 4.8 um, and the tuning offset raised from 1.6 to 20 uA. At VCTRL
0.5 V the drawn core then landed 915 MHz at code 1 (slow_cold, 944 MHz),
code 3 (typ, 920 MHz) and code 6 (fast_hot, 903 MHz).

6.5 Tuning gain lost to the offset current
------------------------------------------

Raising the tuning offset alone (28 and 40 uA) moved every code up, but each
step gave less, and at 40 uA x3 at typ read 931 MHz at VCTRL 0.2 V and
936 MHz at 0.44 V. The offset swamped the converter's current, the curve
went flat below about 0.45 V and band_low could not be met. The offset was
brought back to 20 uA and the ring widened instead (6.4).

6.6 Tuning range narrower than a band step
------------------------------------------

With the 20 uA offset and the converter's 18 uA limit, the tuning current
only doubled from VCTRL 0 V to VDD, and x3 spanned about 8% at a code
against a band step of about 9%. tune missed band_high at fast_hot
(924.7 MHz at VDD) and at ff, 1.14 V, 85 C (922.4 MHz), and band_low at ss,
1.32 V, -40 C (907.7 MHz at 0 V). The offset went down to 10 uA, the
converter's resistor from 10 to 5 kohm and its limit from 18 to 36 uA, so
the tuning current spans 10 to 46 uA and the slope at the lock point is
about 300 MHz/V at typ.

7 Start-up order
================

7.1 Release with VREF arriving after EN
---------------------------------------

With VREF ramping over 400 ns after EN, the start state was released at
VCORE 0.589 V (typ, release bench). The LDO holds VCORE at 1.5 VREF all
along the ramp, and the release comparator weighs a VCORE divider against
the same VREF, so it reports regulation, not a VCORE level. The first cut
released at 0.584 V in the same case, which its benches never ran. The
macro has no absolute reference besides VREF, and a threshold made from IREF
through an rppd resistor moves 10% over the resistor corners, against the 4%
between 0.81 and 0.9 V, so no such threshold was used. The CI run of commit
cdc7e64 gave 0.399 V (fast_hot), 0.588 V (typ) and 0.777 V (slow_cold).

Fix: bias holds RUNB while VREF is still rising. VREF drives an rhigh of
about 90 kohm and a 0.5 pF cap_cmim (VLAG, 45 ns behind it), and a diff
pair with a 2 uA tail, its VLAG side twice as wide, reports RISE while VREF
leads VLAG by more than the pair's built-in offset, about 25 mV (n UT ln 2
in weak inversion). A 400 ns ramp leads VLAG by about 70 mV. RISING enters
the RUNB gate as a third input, and the check latches once RUN falls. The
first version had a 100 ns lag (1 pF) and gave startup_release_vref_late
0.893 V (typ), 0.888 V (fast_hot) and 0.898 V (slow_cold), and
startup_release_mismatch 0.862 V at worst of 20 samples (``signoff sim`` of
the release bench on commit 78cb9f6 with the solver settings of commit
142e8dd), but see 7.2. With the 45 ns lag, ``signoff sim`` of the release
bench on commit 773b410 gave startup_release_vref_late 0.884 V (fast_hot)
and 0.897 V (slow_cold), and 0.883 to 0.896 V at the six crossings; the
datasheet, section 4, gives the CI run. A VREF that rises slower than about
0.5 V/us is not seen as rising, and the release then follows it as before;
the bench's ramp is 400 ns, long against the LDO's settling.

7.2 Settle detector that held the power-up
------------------------------------------

With the 100 ns lag, the supply-ramp runs of the startup bench, whose VREF
is present from 0 s while VLAG starts from 0 V, released RUN only once VLAG
had come within 25 mV of VREF, 3.2 time constants later: startup_ramp read
117 ns at typ and 315 ns at slow_cold against its 300 ns limit (``signoff
sim`` of the startup bench on commit 78cb9f6), where VCORE had passed 0.81 V
at 172 ns (typ). Halving the capacitor to 0.5 pF brought startup_ramp to
78.1 ns at slow_cold (commit 773b410) and still leaves a 400 ns ramp about
three times the offset ahead of VLAG.

8 Benches
=========

8.1 Lock search overshoot on the drawn core
-------------------------------------------

The lock search assumed 400 MHz/V for its first step, the schematic's slope,
where the drawn core gave about 125 MHz/V at typ with the 20 uA offset of
6.4. At slow_cold the curve
flattens towards the converter's cut-in, and a plain secant took four steps
and ended 1.65 MHz from 915 MHz, which left the lock row 0.3 MHz inside its
limit. The first step then assumed 300 MHz/V, the slope after 6.6 (350
MHz/V since 8.4), and once 915 MHz is bracketed each step interpolates between the bracket's
ends, halving the error of an end kept twice (search-6.1 locks within 1 MHz
in three steps on such a curve).

8.2 Mismatch sample that stalled
--------------------------------

One mismatch sample of the release bench on the extracted core stopped
converging 20 ns into the run, and each resume restarted the transient, so
the run crawled for ten minutes without passing 20 ns. The schematic ran
the same sample. A 1 Tohm shunt on every node (rshunt) lets it finish, and
it moves VCORE at release of the nominal run by less than 0.1 mV.

8.3 Planted fault past the time-out
-----------------------------------

The planted fault lets RUN follow EN, and it was aimed at startup_release,
which the release bench judges over five power-up orders. With the slip in
place RUN never fell in the three supply-ramp orders, so each ran to its
1.2 us limit, and each corner's run passed signoff's 30-minute time-out in
the CI run of commit cdc7e64. The fault check then had no figure and
failed. The fault now aims at startup_release_en, the EN step alone at
every corner, whose patched runs ended within a minute a corner.

8.4 CI past its budget
----------------------

The CI run of commit cdc7e64 took 406 CPU minutes, 320 of them in the spec
runs. The decks held the step at 20 ps with gear at reltol 1e-4, and the
error estimate cut it to about 14 ps and rejected one step in five. The
trapezoidal rule with trtol 20 keeps each deck's limit, now 30 ps: over a
200 ns start of the lo deck at typ, x3 read 866.08 MHz against 866.44 MHz
with gear at 10 ps, in half the time of gear with its own steps. The lock
search now starts from 350 MHz/V and still stops within 1 MHz of 915 MHz
(stopping within 1.5 MHz left the lo bench 0.79 MHz inside the lock row at
typ), the ripple windows hold 8192 points over 250 ns (4 MHz bins), and
x3 is read over each whole window. At typ, one thread, the lo bench took
90 s, tune 176 s, push 178 s, ripple 197 s and startup 373 s, against 345,
763, 739, 924 and 1373 s in the cdc7e64 run.

The release and standby benches keep gear at reltol 1e-4 for their supply
ramps, which run with steps of up to 1 and 2 ns and read RUN and the supply
current, not a frequency. With the trapezoidal setting the release bench
stopped at 101 ns ("timestep too small" on the supply's 1 nH, ss, -40 C,
1.32 V, ``make crossings``), and with gear at trtol 20 at 254 ns (fast_hot).

8.5 Bench windows looser than the post script's
-----------------------------------------------

In the CI run of commit 8422b80 the lo post script at typ and in 6 of its
20 mismatch samples, and the ripple post script at typ, gave no value:
their halves read x3 260.7 kHz (lo, 0.25 MHz allowed) and 103.3 kHz
(ripple, 0.1 MHz allowed) apart. The lo bench opened its steady window on
the lock point's pair of 15 ns windows, which allows a drift three times
faster than the post script's pair of 49.2 ns halves, and the ripple bench
settled 15 ns windows within 75 kHz, in which four ring periods of A1 stand
against the post script's LO crossings. The lo bench now settles the two
halves themselves within 0.15 MHz, and the ripple bench two 30 ns windows
within 60 kHz, the same windows that the post scripts read. With both
(``make sim`` at typ, extracted core) the lo bench read lock_point 914.94
MHz in 121 s and the ripple bench -33.17 dBc in 298 s.

8.6 Forced-VCORE bench with fixed waits
---------------------------------------

``make ring_vcore`` stopped on commit 52b063c: its post script read a
two-row table of points with the table reader's three-row default, and
after each 10 mV step of the copy's VCORE, 120 ns of fixed wait left x3
moving 68.6 kHz between its two 30 ns windows against the post script's
50 kHz. The points table is now read with a two-row minimum, and each step
runs on through x3_settle.ngs, which reads the ring node that x3_node
names (here the copy's A1), in 30 ns windows until two read x3 within
40 kHz. At typ (extracted core) it read 1387.6 MHz/V.

8.7 Crossings of the tune bench on commit 52b063c
-------------------------------------------------

``make crossings`` on commit 52b063c gave no tune figures at two crossings.
At ss, 85 C, 1.14 V with wcs passives the 0.6 V point, stepped up from 0 V,
passed the bench's 0.2 MHz rule on whole periods of A1 and read 280 kHz
between the same windows in the post script, against 0.25 MHz; the bench
now settles within 0.15 MHz. At ff, 85 C, 1.32 V with wcs passives ngspice
passed the 'stop when time' point 17.6 ns after the step to 1 V without
stopping, ran to its end and started again from 0 s (rerun alike, so not
a chance). The waits of a VCTRL step now go through ``run_to.ngs``, which
sets a spare stop 10 ps after each point and fails when the run is at
neither; search.test holds a stop that holds and one that is passed.
ngspice takes a stop time with six digits, 10 ps apart above 1 us, so the
first cut of that script found the run 5 ps from its spare and stopped the
same crossing; both times are now put on a 10 ps grid. A spare of 100 ps
kept the VCTRL source at its doubled step 100 ps too long, and the pin
then overshot by 3.9 mV (search.test).

9 Model
=======

9.1 Ring frequency with no term for the tank
--------------------------------------------

A one-off sweep ran the core alone on a forced VTUNE at every band code and
four tuning voltages (typ, extracted core, 32 points, fitted outside the
bench with the same equations). A ring whose frequency goes as
its tuning current over its node capacitance, (a0 + a1 I + a2 I^2) / (1 +
c band), missed those points by up to 3.7% when fitted to all of them, and
its curves were flatter than the transistors' near 915 MHz. The tank pulls
the ring: a code whose x3 sits near the tank's resonance tunes by 48 MHz for
a step that moves a code 350 MHz away by 104 MHz. The model now solves x3 =
free - P (1 + k I) x / (1 + x^2), with x the tank's detuning 2 Q (x3 - fr) /
fr, and the same points then fit within 0.29%.

9.2 Fitted band codes
---------------------

On the sweep of 9.1, a fit to codes 0, 1, 2, 4 and 7 missed the unseen
code 3 by 0.72%, because code 3 is not the sum of bits 0 and 1 to that
accuracy near the tank. A fit to codes 0, 1, 3, 4 and 7 kept every unseen
code within 0.37% (code 2, the one the comparison uses). At slow_cold
code 7 read below 400 MHz of x3 in the bench, where a 10 ns half window
holds three x3 periods and the frequency reader needs four. The bench now
fits codes 0, 1, 3, 4 and 5 (unseen codes within 0.37% on the sweep) and
reads 24 ns windows.

9.3 Core windows
----------------

The first core window at 35 ns read x3 at code 0 still rising by 1.5 MHz
between its halves, because the swing builds up for some 40 ns after the
release. The first window now starts at 50 ns. At fast_hot x3 still moved
by 0.07% within a window with every unit open, as the open units' plates
follow the swing through their weak keepers, so the halves must agree
within 0.2% of x3 rather than a fixed 1 MHz.

9.4 Supply sweeps at the corner's edge
--------------------------------------

The bias sweep of VCORE against VDD ran from 1.08 to 1.38 V, and the
derivative 60 mV either side of the corner's supply then read past the
table's end at slow_cold (1.14 V) and fast_hot (1.32 V). The sweep now
spans 100 mV either side of the corner's own supply.

9.5 Linear solver in integers
-----------------------------

fit::solve divided two integer matrix entries in Tcl's integer arithmetic,
so a system with integer coefficients came out wrong by 4 in the sum of its
errors. The ring fit had not shown it, since its matrices hold reals. The
known-answer test (fit.test, solve-1) found it, and every division is now in
floating point.

9.6 Band fit lost on the planted fault
--------------------------------------

In the CI run of commit b7b17c7 the planted fault (BAND0 and BAND1 swapped
at the bank) read -12.60 and -14.48% at typ and fast_hot, but at slow_cold
the ring fit ran out of its 400 iterations, so the row gave no value there
and the faults check failed. The fit started from binary band weights of 2
and 4, far from the swapped bank's 0.5 and 2, and on a swapped test case
it stopped in a wrong basin 6.5% off. The fit now also starts from weights
read off the points against code 0 at each current, keeps the start with
the lower cost and allows 1000 iterations. The swapped test case comes back
exactly (fit.test, ring-4), and the fault at slow_cold reads -12.53%
(signoff sim of the patched copy).
