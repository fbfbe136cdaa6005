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

It takes about 2 minutes on one core (lo at typ, section 6). The test command
builds every netlist and both layouts, checks the layout rules of the
project's own script and runs the known-answer tests of the measurement
helpers and bench scripts:

    make check

CI (`.ci/run`) runs `make check`, then `signoff run` on each configuration
in `signoff/`, then prints `signoff/pending`. `make sim BENCH=tune
CORNER=slow_cold` runs one bench at one corner.

## 4 Results

The table below comes from the CI run of commit 8d7c7c9 (`bash .ci/run` on a
clean clone with an empty HOME, 2026-12-25, 19 min 37 s wall on 8 cores,
124.0 CPU minutes, exit status 0); the CI run of commit cfaa8b9 gave the
same figure in every row. `signoff run signoff/liatrio.toml` ended
SIGNOFF OPEN: its spec check passed 25 of 26 items in 1091 s, the one open
item, model_agreement, stands in `signoff/pending`, and its faults check
passed (the planted fault is caught). Every figure is from ngspice on the
whole macro with the ring core and band bank extracted from their layouts
(Magic, capacitance only), the other cells from their schematics, and route
estimates between the cells, at the corners typ, slow_cold and fast_hot.
signoff's own table calls each row "met on the schematic", since bias, LDO,
tank, buffer and squarers are schematics; each bench's `cells.spice` holds
the ring and band bank as extracted by Magic. The spur rows and
startup_release_mismatch take the worst of 20 fixed-seed mismatch samples at
typ. The rows from lock_point on are the project's own. The duty and
phase_noise rows are stretch rows and gate nothing.

| Row | Limit | Worst (extracted) | Where | Status |
|---|---|---|---|---|
| function_typ | at least 2.99, at most 3.01 | 3 | typ | met |
| function | at least 2.99, at most 3.01 | 3 | typ | met |
| band_low | at most 902 MHz | 828.82 MHz | fast_hot | met |
| band_high | at least 928 MHz | 937.79 MHz | typ | met |
| amplitude | at least 150 mVpp | 519.3 mVpp | slow_cold | met |
| spur_610 | at most -30 dBc | -46.2 dBc | typ sample 7 | met |
| spur_1220 | at most -30 dBc | -41.6 dBc | typ sample 6 | met |
| pushing | at most 20 MHz/V | 11.95 MHz/V | typ | met |
| ripple | at most -30 dBc | -33.21 dBc | typ | met |
| startup | at most 300 ns | 135.23 ns | slow_cold | met |
| supply_current | at most 2.2 mA | 1.9948 mA | typ | met |
| ldo_phase_margin | at least 45 deg | 64.93 deg | slow_cold | met |
| ldo_gain_margin | at least 10 dB | 19.39 dB | slow_cold | met |
| w0_startup | at most 300 ns | 126.96 ns | slow_cold | met |
| model_agreement | at most 1 % | not measured |  | not measured, model not built (pending) |
| duty | at least 45, at most 55 % | 52.51 % | slow_cold | met (stretch) |
| phase_noise | at most -90 dBc/Hz | not measured |  | not measured (stretch) |
| lock_point | at least 913, at most 917 MHz | 914.74 MHz | slow_cold | met |
| tune_vctrl0 | at least 600 MHz | 780.11 MHz | typ | met |
| tune_vctrl_vdd | at most 1800 MHz | 998.63 MHz | slow_cold | met |
| tune_monotonic | at least -1 MHz | 0.011 MHz | slow_cold | met |
| startup_release | at least 0.81 V | 0.8635 V | typ | met |
| startup_release_vref_late | at least 0.81 V | 0.88441 V | fast_hot | met |
| startup_release_en | at least 0.81 V | 0.86385 V | fast_hot | met |
| startup_release_mismatch | at least 0.81 V | 0.86154 V | typ sample 9 | met |
| standby_current | at most 10 uA | 8.5566 uA | fast_hot | met |
| standby_w0 | at most 100 mV | 0.0046612 mV | fast_hot | met |
| startup_ramp | at most 300 ns | 78.07 ns | slow_cold | met |

startup_ramp is timed from the later supply's 90% point. At fast_hot x3
has followed the ramp up and is at 90% of its final amplitude 1.08 ns after
that point.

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
of the specification's ranges on commit cfaa8b9 (`make -j6 crossings`,
2026-12-25). Every row was met at every crossing except supply_current at
the three ff crossings below. The band search chose codes 1 to 5, so one
code is left at either end everywhere.

| Crossing | Band code, lock VCTRL | Worst figures |
|---|---|---|
| ss, 1.32 V, -40 C, wcs passives | 1, 0.598 V | LDO phase margin 61.96 deg, gain margin 18.59 dB (lowest of all) |
| ff, 1.14 V, 85 C, bcs passives | 5, 0.486 V | supply_current 2.2676 mA (missed), startup_release_vref_late 0.8828 V |
| ss, 1.14 V, -40 C, bcs passives | 1, 0.481 V | tune_monotonic -0.009 MHz, amplitude 442 mVpp (lowest of all) |
| ff, 1.32 V, 85 C, wcs passives | 4, 0.553 V | supply_current 2.5124 mA (missed), startup_release 0.8583 V |
| ss, 1.14 V, 85 C, wcs passives | 1, 0.604 V | band_high 942.27 MHz, tune_monotonic +2.379 MHz |
| ff, 1.32 V, -40 C, bcs passives | 5, 0.488 V | supply_current 2.2982 mA (missed), lock_point 914.33 MHz |

supply_current's limit of 2.2 mA holds at typ alone in the specification,
so these are not misses of the specification, but `make crossings` marks
them missed and exits non-zero; they stand in `signoff/pending` under
crossings. Over the six crossings lock_point reads 914.33 to 915.12 MHz,
band_low 807.20 to 851.57 MHz, band_high 942.27 to 1026.96 MHz,
startup_release_vref_late 0.8828 to 0.8957 V and the x3 amplitude 442 to
683 mVpp. At ss, 85 C with wcs passives, where the first cut's tuning curve
dipped by 1.04 MHz, tune_monotonic reads +2.379 MHz. The run of commit
52b063c gave no tune figures at two crossings (design failures, 8.7).

`make mismatch` ran on commit 52b063c (release and lo at typ, fixed seeds,
6 threads, 2026-12-25): 50 release samples of the EN step and 100 lo
samples, which took 13164 CPU s, within what 30 minutes on 8 cores allow.
VCORE at release is 0.8615 V at worst (sample 9), mean 0.8679 V, sigma
2.5 mV. The 610 MHz spur reads -43.79 dBc at worst and the 1220 MHz spur
-39.79 dBc (both sample 59); the w0 duty spans 48.49 to 57.77%, outside
the duty stretch row's 45 to 55% in 14 of the 100 samples. The datasheet
(section 4.3) gives every spread.

## 6 Simulation cost

The table gives each bench's run time in the CI run of section 4, read from
its run folder (deck written to last file written). The runs went eight at
a time on eight cores, one thread each, so each time is close to the run's
CPU time.

| Bench | typ | slow_cold | fast_hot | Samples at typ |
|---|---|---|---|---|
| lo | 127 s | 133 s | 132 s | 20, 123 s on average |
| tune | 277 s | 256 s | 271 s | |
| push | 256 s | 287 s | 211 s | |
| ripple | 283 s | 301 s | 270 s | |
| startup (three runs) | 487 s | 476 s | 477 s | |
| release (five orders) | 81 s | 92 s | 84 s | |
| release, EN step alone | 11 s | 8 s | 16 s | 20, 10 s on average |
| standby | 32 s | 34 s | 31 s | |
| ldo_loop | 1 s | 2 s | 2 s | |

The spec runs add up to about 121 CPU minutes, and the spec check took 1091
s of wall time. The faults check took 8 s, since the patched copy reruns
only startup_release_en, the EN step alone, at the three corners: VCORE at
release read 0.005 V at fast_hot and gave no value at typ and slow_cold, so
the row failed and the slip was caught. The ring and band bank
configurations took about 45 s between them. The whole run took 124.0 CPU
minutes (7414 s user, 27 s system) and 19 min 37 s of wall time on 8 cores,
within the budget of 150 CPU minutes and 30 minutes on 8 cores. Its CPU time
over 2 cores is 62 minutes, within a 2-core machine's 120-minute limit; no
2-core run was made. The CI run of commit cdc7e64 had taken 406 CPU minutes;
the changes that brought it down are in the design failures, 8.3 and 8.4.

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

`signoff/pending` holds every part of the specification that is not built
yet: the Verilog-A model and its agreement row, the phase-noise estimate and
the fault that moves a model figure. It also holds the crossings entry of
section 5, whose lo bench marks supply_current missed at the ff crossings
against a limit that the specification states at typ alone. Two margins
stop short of the aims set for the extracted core at the worst corner:
pushing reads 10.39 to 11.95 MHz/V against an aim of under 8 MHz/V, and
ripple -33.21 dBc at typ against an aim of -34 dBc; both rows are met
(design failures, 3.4).
