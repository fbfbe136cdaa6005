# liatrio

liatrio is a 915 MHz local-oscillator hard macro for the sub-GHz ISM-band
radio of an SG13G2 transceiver. It is a multiply-by-3 coupled-ring
oscillator: two three-stage rings, locked 180 degrees apart, draw their
current pulses through the source nodes SA and SB, where the third harmonic
of the ring frequency remains. A centre-tapped 20 nH inductor tuned to
915 MHz joins SA and SB, so the x3 LO (902 to 928 MHz) is taken
differentially from the tank and buffered into the mixer load. A ring stage
gives the 305 MHz w0 clock that closes the PLL, so no divider or multiplier
runs at the LO rate. The ring core and the band bank are drawn in Magic, and
every row is signed off with both extracted.

```
  IREF, VREF --> bias --+--> ldo --VCORE 0.9 V--> ring (3 stages, A and B) --A1..B3--> w0_squarer x6 --W0--> divider
  VCTRL -------> bias --|--> VTUNE (tuning pMOS)  ^    ^
  EN ----------> bias --+--> RUN, RUNB (start)    |    +-- band_bank <-- BAND[2:0]
                                                 SA   SB
                                                  |    |
                                             lc_tank (20 nH, centre tap to VSS, 1.18 pF)
                                                  |    |
                      bias --IBUF--> x3_buffer <--+----+      x3_buffer --LO_P, LO_N--> 150 fF per side
```

## 1 Pins

The macro has the pins below. VDD and VDDD may differ by up to 0.18 V
within their common range, and either may come up first.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.14 to 1.32 V | bias, LDO input, x3 buffer |
| VDDD | supply | 1.14 to 1.32 V | the six w0 squarers |
| VSS | ground | 0 V | common ground and substrate |
| VREF | input | 0.600 V | LDO and release reference, gate load only |
| IREF | input | 10 uA into the pin | bias current |
| VCTRL | input | 0 V to VDD | tuning voltage, 0.2 to 0.8 V in lock |
| EN | input | VDD CMOS | high is on |
| BAND2, BAND1, BAND0 | input | VDD CMOS | static band code, BAND2 the MSB |
| LO_P, LO_N | output | differential | x3 LO into 150 fF per side |
| W0 | output | VDDD CMOS | f0 clock (305 MHz) for the PLL divider |

## 2 Corners

Every row is judged at the three corners below. The passives (rppd,
cap_cmim) and bipolars follow the process corner as listed.

| Corner | MOS | VDD and VDDD | Temperature | Passives |
|---|---|---|---|---|
| typ | tt | 1.20 V | 27 C | typical |
| slow_cold | ss | 1.14 V | -40 C | wcs |
| fast_hot | ff | 1.32 V | 85 C | bcs |

## 3 Quick start

The main job runs the whole macro at typ (ring and band bank extracted,
nominal devices), finds the band code and VCTRL that put x3 at 915 MHz, and
prints a labelled summary with the corner's conditions:

    make lo

It takes about 90 s on one core (lo at typ, section 6). The test command
builds every netlist and both layouts, checks the layout rules of the
project's own script and runs the known-answer tests of the measurement
helpers and bench scripts:

    make check

CI (`.ci/run`) runs `make check`, then `signoff run` on each configuration
in `signoff/`, then prints `signoff/pending`. `make sim BENCH=tune
CORNER=slow_cold` runs one bench at one corner.

## 4 Results

The table below comes from the CI run of commit cdc7e64 (`bash .ci/run` on a
clean clone with an empty HOME, 2026-12-25, 1 h 19 min 30 s wall, 406 CPU
minutes, exit status 1). That run failed: the planted fault was aimed at
startup_release, whose release runs with RUN following EN ran into
signoff's 30-minute time-out, so the fault check could not show the slip
caught (section 6). The fault now aims at startup_release_en, the EN step
alone at every corner. `signoff run signoff/liatrio.toml --only faults`,
which first reruns every row unpatched, was started on that change but not
let finish. On a patched copy, `signoff sim` of the release bench's EN step
gave startup_release_en 0.0001 V (typ), 0.0054 V (fast_hot) and no value
(slow_cold), against 0.863 to 0.869 V unpatched in the CI run. The whole CI
was not run again.
Every figure is from ngspice on the whole macro with the ring
core and band bank extracted from their layouts (Magic, capacitance only),
the other cells from their schematics, and route estimates between the
cells, at the corners typ, slow_cold and fast_hot. The spur rows and
startup_release_mismatch take the worst of 20 fixed-seed mismatch samples
at typ. The rows from lock_point on are the project's own. The duty and
phase_noise rows are stretch rows and gate nothing. The spec check of `signoff/liatrio.toml`
ended OPEN after 48 minutes (23 of 25 items passed), and both failing items
are in `signoff/pending`. startup_release_en was added after this run.

| Row | Limit | Worst (extracted) | Where | Status |
|---|---|---|---|---|
| function_typ | at least 2.99, at most 3.01 | 3 | typ | met |
| function | at least 2.99, at most 3.01 | 3 | typ | met |
| band_low | at most 902 MHz | 828.8 MHz | fast_hot | met |
| band_high | at least 928 MHz | 937.53 MHz | typ | met |
| amplitude | at least 150 mVpp | 519.6 mVpp | slow_cold | met |
| spur_610 | at most -30 dBc | -44.3 dBc | typ sample 8 | met |
| spur_1220 | at most -30 dBc | -42.42 dBc | typ sample 8 | met |
| pushing | at most 20 MHz/V | 11.22 MHz/V | slow_cold | met |
| ripple | at most -30 dBc | -33.75 dBc | typ | met |
| startup | at most 300 ns | 131.6 ns | slow_cold | met |
| supply_current | at most 2.2 mA | 1.9696 mA | typ | met |
| ldo_phase_margin | at least 45 deg | 63.83 deg | slow_cold | met |
| ldo_gain_margin | at least 10 dB | 19.19 dB | slow_cold | met |
| w0_startup | at most 300 ns | 126.63 ns | slow_cold | met |
| model_agreement | at most 1 % | not measured |  | not measured, model not built (pending) |
| duty | at least 45, at most 55 % | 52.49 % | slow_cold | met (stretch) |
| phase_noise | at most -90 dBc/Hz | not measured |  | not measured (stretch) |
| lock_point | at least 913, at most 917 MHz | 914.53 MHz | typ | met |
| tune_vctrl0 | at least 600 MHz | 779.83 MHz | typ | met |
| tune_vctrl_vdd | at most 1800 MHz | 998.95 MHz | slow_cold | met |
| tune_monotonic | at least -1 MHz | 0.036 MHz | slow_cold | met |
| startup_release | at least 0.81 V | 0.84828 V | fast_hot | met |
| startup_release_vref_late | at least 0.81 V | 0.39856 V | fast_hot | missed (pending) |
| startup_release_mismatch | at least 0.81 V | 0.86423 V | typ release_orders=1 sample 9 | met |
| standby_current | at most 10 uA | 8.5397 uA | fast_hot | met |
| standby_w0 | at most 100 mV | 0.0046612 mV | fast_hot | met |
| startup_ramp | at most 300 ns | 69.96 ns | slow_cold | met |

The drawn cells' own configurations gave the figures below in the same
run.

| Cell | Area | Row | Worst (extracted) | Verdict |
|---|---|---|---|---|
| ring | 980.2 um2 | ring_f0_leak (free-running drawn ring into the tank) | -57.2 dB at fast_hot (at most -50 dB) | SIGNOFF PASS |
| band_bank | 7180.1 um2 | bank_ab_match (A against B node capacitance, every code) | 0.544 % (at most 1 %) | SIGNOFF PASS |

The datasheet (`doc/datasheet.rst`) gives the curves, the band plan and the
drawn cells.

## 5 Crossings and mismatch

These runs are outside CI, with the ring and band bank extracted.

`make crossings` ran tune, lo, ldo_loop and release once at each crossing
of the specification's ranges on commit 8a9b4d3. The settle detector's
capacitor went from 1 to 0.5 pF during that run (commit 773b410), which
moves only the release timing, and the release bench then ran again at
every crossing on commit 773b410, with the command that `make crossings`
uses. Every row was met at every crossing except supply_current at the
three crossings below. At ss, 85 C with wcs passives, where the first
cut's tuning curve dipped by 1.04 MHz, tune_monotonic reads +2.371 MHz, and
at ss, 1.14 V, -40 C with bcs passives, which gave no value in the run of
commit cdc7e64, the tune bench reads 851.6 to 1040.2 MHz at its band code
with tune_monotonic +0.062 MHz.

| Crossing | Bench | Row | Result |
|---|---|---|---|
| ff, 1.14 V, 85 C, bcs passives | lo | supply_current | 2.268 mA |
| ff, 1.32 V, 85 C, wcs passives | lo | supply_current | 2.510 mA |
| ff, 1.32 V, -40 C, bcs passives | lo | supply_current | 2.298 mA |

supply_current's limit of 2.2 mA holds at typ alone in the specification,
so these are not misses of the specification, but `make crossings` marks
them missed and exits non-zero; they stand in `signoff/pending` under
crossings. At every crossing startup_release_vref_late reads 0.883 to
0.896 V, lock_point 913.69 to 915.34 MHz and the LDO's phase margin 61.95
deg at worst (ss, -40 C, 1.32 V).

The release bench's EN step ran with 50 fixed-seed samples at typ on commit
773b410 (the release half of `make mismatch`, with its command and two
threads): VCORE at release is 0.8615 V at worst (sample 9), with a mean of
0.8679 V and a sigma of 2.5 mV. The nominal run of that bench read
startup_release_vref_late 0.8915 V at typ.

The lo bench's 20 mismatch samples of the CI run above are the
record of the spurs and duty at typ: the 610 MHz spur reads -60.1 to
-44.3 dBc, the 1220 MHz spur -57.3 to -42.4 dBc and the w0 duty 48.5 to
56.2%, so one sample misses the duty stretch row's 55%. The 30 minutes on
8 cores that `make mismatch` would take for more lo samples were not
spent.

## 6 Simulation cost

The table gives each bench's run time in the CI run of section 4, read from
its run folder (deck written to last file written). The runs went eight at
a time on eight cores, so each time is close to the run's CPU time.

| Bench | typ | slow_cold | fast_hot | Samples at typ |
|---|---|---|---|---|
| lo | 345 s | 405 s | 294 s | 20, 326 s on average |
| tune | 763 s | 843 s | 666 s | |
| push | 739 s | 865 s | 600 s | |
| ripple | 924 s | 1031 s | 789 s | |
| startup (three runs) | 1373 s | 1427 s | 1180 s | |
| release | 63 s | 64 s | 75 s | 20, 8 s on average |
| standby | 29 s | 34 s | 24 s | |
| ldo_loop | 1 s | 2 s | 1 s | |
| release with the planted fault | 30 min, timed out | 30 min, timed out | 30 min, timed out | |

The spec runs above add up to 320 CPU minutes, and the spec check took
48 minutes of wall time. The whole run took 406 CPU minutes and 1 h 19 min
of wall time.

This misses the budget of 150 CPU minutes and 30 minutes on 8 cores by far,
and a 2-core machine would pass its 120-minute limit. The lo bench at typ
takes about 690 s per simulated microsecond against 282 s on the first
cut's schematic. The bank now has a switch and a keeper for each unit (84
devices in place of 36) and its extraction adds 487 capacitors; which of
these costs most was not measured. The levers left are the planted fault,
whose release runs never see RUN fall in the three supply-ramp orders and
so run to their 1.2 us limit (a fault aimed at an EN-step row would take
seconds), the startup bench's three runs, and the ripple and push
settling.

## 7 Tools

The project needs `signoff`, the sign-off command installed on the
machine, with ngspice 45, xschem, Magic, KLayout, tclsh 8.6 with tcllib and
the IHP SG13G2 kit under `PDK_ROOT`. `.ci/run` installs the distribution
packages (make, tcl, tcllib, patch) and checks that the others are on the
path. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item is listed in `signoff/pending`. `make plots`
needs gnuplot.

The macro holds no synthesised logic, so the logic checks of the
specification (self-checking bench, reset test in Icarus, OpenROAD flow and
slack) do not apply to it.

## 8 Repository

The sources are laid out as below.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells and symbols, and `band_bank.tcl`, which types out the band bank's regular array |
| `layout/` | Magic scripts of the ring core and band bank, the route estimates between them (`routes.tcl`) and the project's own layout rule script (`rules.tcl`) |
| `spice/` | the hand-written levels above (`liatrio_core.spice`, `liatrio.spice`), the route estimates and the tank inductor model |
| `benches/` | ngspice benches, the search scripts they source and their Tcl post scripts |
| `tcl/` | measurement helpers, window checks, bench figures, the mismatch spread and the `make lo` summary |
| `tests/` | tcltest known-answer tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and `pending` |
| `doc/` | datasheet, design review log, design failures and plots |
| `sweeps/` | checks run outside CI (`make divider`, `make inductor`, `make bias-supply`) |
| `scripts/` | the plot generator (`make plots` after a whole sign-off run) |

## 9 Open items

`signoff/pending` holds every row that is not met yet, with its figure, and
every part of the specification that is not built yet: the Verilog-A model
and its agreement row, the phase-noise estimate and the fault that moves a
model figure. It also holds startup_release_vref_late, missed with VREF
arriving after EN (section 4 and the design failures, 7.1), and the
crossing case of section 5 that gave no value. The CI budget of section 6
is not met, and the last whole CI run failed on the fault's time-out.
