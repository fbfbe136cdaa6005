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
