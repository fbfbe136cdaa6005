.. ---------------------------------------------------------------------------
.. design_review.rst  review findings of the plan and their runs
.. ---------------------------------------------------------------------------

==========================
liatrio design review log
==========================

1 Findings on the plan
======================

The plan was reviewed before design work by working concrete cases through
it. The table below keeps each finding with its failing case, its severity,
the fix and the run that covers it. Results are from ngspice on the
schematic of the first cut, in its CI run of commit 921567c, before the
ring core and band bank were drawn. Section 3 gives the drawn core's
figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - With EN low the LDO is off, so a hold of B1 to VCORE is at 0 V like
       A1, and the rings come up symmetric. A VDD ramp with EN high gets no
       start state.
     - serious
     - RUN releases the hold once VCORE is above 90%. RUN holds A1 and B3
       low and RUNB holds B1 at VCORE, so A1 minus B1 is -VCORE at release.
     - startup prints a1b1_release_v: -0.862 V (typ), -0.861 V
       (slow_cold), -0.862 V (fast_hot), with VCORE at 0.864 to 0.866 V
       at release. The VDD ramp with EN high reaches t90 in 149, 187 and
       94 ns (row startup_ramp). The planted fault that lets RUN follow EN
       fails the row startup_release (VCORE 0.00 V at release), and the
       faults check passed.
   * - R2
     - Tuning pMOS driven from VCTRL cut off above VCORE minus VT, so the
       benches ran where tuning is dead.
     - serious
     - VCTRL drives a degenerated long-channel converter whose current is
       mirrored into the tuning devices from VCORE.
     - tune prints the slope at 0.3, 0.5 and 0.7 V: 320, 409, 463 MHz/V
       (typ), 195, 495, 693 (slow_cold), 347, 363, 341 (fast_hot). push
       and ripple run at the lock point.
   * - R3
     - With typ at the floor of its fine range the fast corner rests on the
       bank alone and band_low fails.
     - serious
     - 17 fF units, a fine span of about 1.3 and typ centred near code 4 at
       VCTRL 0.5 V.
     - tune met band_low and band_high at typ (code 4, 820 to 1058 MHz),
       slow_cold (code 2, 813 to 1090 MHz) and fast_hot (code 7, 844 to
       1055 MHz). Outside CI (``make crossings``), ff at -40 C with bcs
       passives met every tune row at code 7 (848 to 1055 MHz), and ss at
       85 C with wcs passives met the band rows at code 2 (821 to
       1084 MHz) but missed tune_monotonic (listed in the pending list).
   * - R4
     - The ring's own dF3/dVCORE was set too low, so pushing and ripple
       would miss.
     - serious
     - Drivers at L of 0.2 um, the LDO sized for the measured figure.
     - push prints ring_df3_dvcore_mhz_per_v: 1303 MHz/V (typ), 1542
       (slow_cold), 1222 (fast_hot). pushing met at 8.93, 9.66 and
       16.02 MHz/V.
   * - R5
     - A dead LO or an in-phase mode would still give t90, band and ratio
       figures.
     - serious
     - A window is measured only with 100 mVpp at the mixer load, A1 minus
       B1 of 1.2 Vpp and a settled VCTRL pin.
     - measure.test and window.test: the dead and in-phase cases fail as
       they must (``make test``).
   * - R6
     - A capless LDO has two low poles, and a Miller capacitor would pass
       the supply ripple to VCORE.
     - serious
     - No capacitor from the pass gate to VCORE, a series zero in the
       decap.
     - ldo_loop: phase margin 63.8 deg and gain margin 19.1 dB at worst
       (slow_cold). The first LDO rejected -20.5 dB at 20 MHz and left the
       sideband at -28.3 dBc. With the OTA at 200 uA the rejection is
       -28.3 dB at worst and ripple met at -33.7, -31.2 and -34.8 dBc.
   * - R7
     - At slow_cold a 13.5 nH tank gave 160 to 180 mVpp at the mixer load.
     - serious
     - 20 nH differential inductor, buffer gain above 2.
     - lo amplitude at slow_cold: 454.9 mVpp.
   * - R8
     - The CPU time of the benches was underestimated.
     - moderate
     - Band search and VCTRL search of about 0.35 us, the planted fault
       on the startup bench.
     - About 4.5 CPU minutes per simulated microsecond of the whole
       macro. The CI run took 25 min 44 s on 8 cores and 152 CPU minutes
       (the CI run of commit 921567c).
   * - R9
     - VDD and VDDD can push with opposite signs and cancel.
     - moderate
     - push moves the rails together and apart, ripple drives them in
       phase and in antiphase.
     - push together and apart: 8.41 and 8.93 MHz/V (typ), 6.30 and
       9.66 (slow_cold), 12.88 and 16.02 (fast_hot). ripple in phase and
       in antiphase: -33.7 and -35.4 dBc (typ), -31.2 and -33.5
       (slow_cold), -34.8 and -35.4 (fast_hot).
   * - R10
     - A bench at the nearest code can sit half a step outside the band.
     - moderate
     - Benches run at the lock point, 915 MHz.
     - lo prints lock_mhz: 915.03 MHz (typ), 914.68 (slow_cold), 914.98
       (fast_hot). The model's amplitude against frequency is not built
       yet.
   * - R11
     - Recharging the IREF node after EN could delay start-up.
     - moderate
     - The IREF diode stays biased while EN is low, mirrors are switched in
       series.
     - startup prints bias_settle_ns: 14.8 ns (typ), 14.0 ns (slow_cold),
       15.7 ns (fast_hot).
   * - R12
     - A short OTA pair at slow_cold leaves the tail no headroom.
     - moderate
     - Pair and tail at L of 1 um, tail in weak inversion.
     - ldo_loop prints tail_vds_v: 0.119 V at slow_cold and heavy load,
       lower than the 0.24 V first aimed at because the OTA now runs at
       200 uA, and pass_gate_v: 0.51 V there.
   * - R13
     - A railed VCTRL could fold the curve back or stop the ring.
     - moderate
     - The converter bounds the tuning current at both ends.
     - tune rows tune_vctrl0 (814 MHz at worst), tune_vctrl_vdd
       (1152 MHz at worst) and tune_monotonic met at the three corners.

2 Later cases on the plan
=========================

Two more cases were found by reading the plan after the first review. Both
held for the plan and both are fixed in the benches.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Case
     - Fix
     - Run and result
   * - The band rows take only the lowest and highest frequency, and the
       check at VDD only compares with 0.8 V, so a curve that folds back at
       high VCTRL passes while a PLL would stick at the rail.
     - tune measures 12 points from 0 V to VDD. The row tune_monotonic
       takes the largest fall between points, and tune_vctrl_vdd puts a
       numeric limit of 1800 MHz on x3 at VDD, set from the kit
       divide-by-2 (``make divider``, 1.2 GHz clock divided at ss, -40 C,
       1.14 V).
     - tune_monotonic at -0.21 MHz (typ), -0.53 MHz (slow_cold), +3.33 MHz
       (fast_hot). x3 at VDD: 1107, 1152 and 1094 MHz.
   * - VCTRL through 10 kohm and 20 pF settles with 200 ns, so a search step
       drifts into the next window and hides real pushing.
     - VCTRL is driven through 500 ohm into 20 pF. Each step waits until
       the pin is within 50 uV of its source, and a window whose pin sits
       more than 0.1 mV off fails.
     - window.test covers the pin check. Every window of the CI run
       passed it.

3 Findings on the first cut
===========================

The first cut, the whole macro on its schematic, was reviewed by reading its
netlists, benches and documents and by running short decks of its own. The
revisions of the plan that followed were read again (G1 to G5). The table
below keeps each finding with its fix and the run or test that covers it.
Unless a row says otherwise, results are from the CI run of commit 8d7c7c9,
whose transistor figures the CI run of commit cca7811 gave again
(datasheet, section 4), with the ring core and band bank extracted from their
layouts; G1 and the model's figures are from the CI run of commit cca7811.

.. list-table::
   :header-rows: 1
   :widths: 5 28 30 37

   * - Id
     - Finding
     - Fix
     - Run and result
   * - F1
     - The VDD ramp started at 1.0 V (``vector(4)`` holds 0 to 3), so
       power-up from 0 V was never simulated.
     - Every ramp shape is multiplied by 0 before it is filled. The ramp
       runs go VDD first and VDDD first with EN tied to VDD, and a run
       whose first VDD sample is above 0.1 V gives no figure.
     - startup_ramp: 78.07 ns at worst (slow_cold, VDDD first). release:
       VCORE at release 0.8635 V at worst with VDD first and 0.8679 V with
       VDDD first (both typ).
   * - F2
     - Windows closed while x3 still drifted, which hid pushing and made
       the ss, 85 C tune_monotonic dip.
     - A frequency counts only once two consecutive windows agree within a
       tolerance that each bench states (x3_settle.ngs), inside its post
       script's check over the same windows. Ripple drift is judged before
       the ripple starts. Waits follow the tuning path's slowest node, and
       each wait of a VCTRL step ends at a stop with a spare
       (``run_to.ngs``, design failures, 8.7).
     - window.test and search.test: drifting, stopping and still-starting
       rings fail or step on as they must, and a passed stop ends at its
       spare (``make test``, 145 tests).
       tune_monotonic: +0.011 MHz at worst (slow_cold). The ss, 85 C
       crossing with wcs passives (``make crossings`` on commit cfaa8b9):
       +2.379 MHz, and -0.009 MHz at worst over the six crossings.
   * - F3
     - The tuning current followed VDD through uncascoded mirrors.
     - MP_CMIR, MP_OFFSET and MN_CONV cascoded (MP_CMIRC, MP_OFFSETC,
       MN_CONVC).
     - pushing: 11.95 MHz/V (typ), 10.39 (slow_cold) and 11.17 (fast_hot),
       with the rails apart; 8.60, 5.30 and 9.69 MHz/V with them together.
       The expected effect, under 8 MHz/V, is not reached. What is left
       comes through VCORE: the LDO's line regulation is 6.4 mV/V at typ
       (5.9 to 6.7 mV/V at the three corners, ``make bias-supply``), and
       the ring moves x3 by about 1.3 GHz/V of VCORE (design failures,
       3.4).
   * - F4
     - RUN compared a VCORE divider with the VREF that sets VCORE, so a
       late VREF released the start state early.
     - The release bench runs EN with VREF present, VREF arriving after
       EN, VREF following VDD, VDD first and VDDD first. A settle detector
       in bias (VREF against a 45 ns RC copy of itself) holds RUNB while
       VREF rises (design failures, 7.1).
     - startup_release_vref_late: 0.8844 V (fast_hot) to 0.8972 V
       (slow_cold); VREF following VDD: 0.8855 V at worst (fast_hot).
       startup_release_mismatch, EN step, 20 samples at typ: 0.8615 V
       (sample 9); 50 samples (``make mismatch``, datasheet, section 10):
       0.8615 V at worst, sigma 2.5 mV. startup_ramp: 78.07 ns at
       slow_cold (design failures, 7.2).
   * - F5
     - The w0 squarers never powered down and W0 rested mid-rail.
     - Every stage and the replica of all six squarers park at a rail
       with EN low, while the rings are held and while VDD is absent.
     - standby_current: 8.56 uA at worst (fast_hot, VDDD first; 6.56 uA
       VDD first). standby_w0: 0.005 mV at worst (fast_hot).
   * - F6
     - The ripple row had 1.2 dB of margin, because VTUNE lagged VCORE.
     - A 1.9 pF cap_cmim from VTUNE to VCORE.
     - ripple: -33.21 dBc (typ), -33.69 (slow_cold) and -35.83 (fast_hot).
       The expected effect, -34 dBc or better, is missed by 0.79 dB at typ
       and 0.31 dB at slow_cold. The ripple reaches x3 through the same
       VCORE path as pushing (F3); in the CI run of commit cdc7e64, whose
       ripple windows were 2 x 49 ns, typ read -33.75 dBc.
   * - F7
     - A failed measure kept an earlier window's value, and the lock point
       was never judged.
     - Every measured time starts from a sentinel, and the row lock_point
       (913 to 917 MHz) holds the lock of the lo bench at every corner.
     - lock_point: 914.74 to 915.07 MHz. window.test holds a
       stale-measure case.
   * - F8
     - The helper tests missed a factor of 2 in the in-phase guard, and the
       post scripts' procedures had no tests.
     - In-phase cases at 0.9 Vpp (must fail) and 1.3 Vpp (must pass). The
       procedures moved into ``tcl/figures.tcl`` with known-answer tests.
     - ``make test``: 145 tests pass.
   * - F9
     - fast_hot already needed band code 7, with no margin for the drawn
       core's capacitance.
     - The drawn core (design failures, 6.4 to 6.6) needed a wider ring,
       a larger bank unit (4.8 um, 30.6 fF a step) and a wider tuning
       range.
     - Band codes chosen: code 1 (slow_cold), 3 (typ) and 5 (fast_hot),
       and codes 1 to 5 at the six crossings (``make crossings`` on commit
       cfaa8b9, datasheet, section 10), so one code is left at either end
       everywhere.
   * - F10
     - The duty came from the ring waveform, not from the squarer.
     - The squarer resolves A1 against B1, AC-coupled and self-biased.
     - duty (stretch): 51.91 to 52.51% at the three corners, nominal
       devices; 48.49 to 57.77% over 100 mismatch samples at typ, outside
       45 to 55% in 14 (``make mismatch``, datasheet, section 10).
   * - F11
     - LO_P and LO_N carried no route, the inductor's loss was a series
       resistance only, and BAND had ideal steps.
     - 50 fF LO route estimates and per-node route estimates between
       blocks (``spice/liatrio_routes.spice``); BAND changes through PWL
       sources with 200 ps edges; the inductor's Q stated in the
       datasheet.
     - Inductor model (``make inductor``): Q of 2.64 at 610 MHz, 3.93 at
       915 MHz and 5.17 at 1220 MHz. amplitude: 519.3 mVpp at worst
       (slow_cold).
   * - F12
     - A failed netlist survived, and an empty PDK_ROOT gave no path.
     - ``.DELETE_ON_ERROR`` and a kit check that prints the path it used.
     - build.test: an empty PDK_ROOT, a made-up kit and a missing symbol
       fail and leave no netlist.
   * - F13
     - CI was at its 30-minute aim with the schematic alone.
     - Shorter lock searches and windows, the forced-VCORE copy of the
       core out of push (``make ring_vcore``), the release threshold's
       mismatch on the EN step alone, and the fault on the release bench.
     - Met: 124.0 CPU minutes and 19 min 37 s of wall time on 8 cores,
       exit status 0, of which the spec runs took about 121 CPU minutes and
       the faults check 8 s. The CI run of commit cdc7e64 had taken 406
       CPU minutes, and its fault check timed out (design failures, 8.3
       and 8.4). With the model and noise benches and the model's fault,
       the CI run of commit cca7811 took 162.4 CPU minutes and 24 min
       36 s on 8 cores, within 175 but over the 150 CPU minutes of CI
       before the model (datasheet, section 11).
   * - F14
     - bias.sch and ldo.sch were typed out by a script and had no wires.
     - Both drawn as xschem schematics with wires, the script removed.
     - ``make build``.
   * - F15
     - The README started with internal nets, and ``make lo`` printed bare
       names.
     - README opens with the design and its two commands and points to
       the datasheet for pins, corners and results. ``make lo``
       prints a labelled summary with units and the corner's conditions,
       and says which figures are nominal.
     - ``make lo`` at typ.
   * - G1
     - Fitting the model from whole-macro transients would cost about 36
       CPU minutes over three corners with an extracted core, and its
       planted fault would rerun all of it, which takes CI past its budget.
     - The model is fitted from block runs: the bias block and LDO by .dc,
       the core alone on a forced VCORE and VTUNE at five band codes and
       three tuning points, and one run with a fixed imbalance. It is
       compared with the whole macro at an unseen code and three unused
       VCTRL values within 1 us per corner. The fault's row reads the fit
       alone (model_compare = 0).
     - model_agreement 0.098 to 0.493% (datasheet, section 7.2). The model bench took 346 to 351 s a corner and its fit alone 146 to
       169 s. The planted fault on band_monotonic read -12.55 to -14.48%.
       The whole CI took 162.4 CPU minutes, over the 150 before the model
       and within the 175 with it.
   * - G2
     - Routes between the drawn cells would have been in no netlist.
     - ``layout/routes.tcl`` computes per-node route estimates from the
       drawn placement (``spice/liatrio_core_routes.spice``), and draws
       each group's routes out to the longest, A and B alike.
     - 4.40 fF to the bank and 5.32 fF to the taps on every ring node.
   * - G3
     - Parking only the squarer's ends left the replica at its trip point,
       and RUN released the squarers when VDDD came first.
     - See F5. The squarers park on RUNB, made on VDD, so they stay parked
       with VDD absent.
     - standby_current with VDDD first: 8.56 uA at worst (fast_hot), and
       0.88 uA with VDDD up and VDD absent.
   * - G4
     - One fixed unit per node only shifts the band plan.
     - The unit grew from 4.0 to 4.8 um, and the crossings ran again on
       the extracted core.
     - See F9.
   * - G5
     - Two 50 kHz half-windows cannot be resolved in 15 ns, and waits from
       the VCTRL pin alone are too short.
     - The rule is stated per bench and tested, and each wait runs until
       the frequency itself has settled.
     - See F2.
   * - F16
     - Four datasheet statements did not hold as written: the parameter
       table, the band search, VREF's order and the crossings' scope.
     - Datasheet sections 3, 4, 6.1, 7.3, 7.4 and 10.2 restated.
     - 32 fitted parameters, CI run of commit e2c6a2f.
