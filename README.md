# liatrio

liatrio is a 915 MHz local-oscillator hard macro for the sub-GHz ISM-band
radio of an SG13G2 transceiver. It is a multiply-by-3 coupled-ring
oscillator: two three-stage rings, locked 180 degrees apart, draw their
current pulses through the source nodes SA and SB, where the third harmonic
of the ring frequency remains. A centre-tapped 20 nH inductor tuned to
915 MHz joins SA and SB, so the x3 LO (902 to 928 MHz) is taken
differentially from the tank and buffered into the mixer load. A ring stage
gives the 305 MHz w0 clock that closes the PLL, so no divider or multiplier
runs at the LO rate. The macro runs from 1.14 to 1.32 V on the kit's sg13_lv
devices, from -40 to 85 C.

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

## 1 Results

The table below comes from the CI run of commit 921567c (`bash .ci/run` on a
clean clone with an empty HOME, 2026-12-25, 28 min 3 s wall, exit status 0).
The runs of commits 8e17ac4 and 702ff0e, before a refactor of the
measurement helpers and a comment change in a bench script, gave the same
table. Every figure
is from ngspice on the schematic of the whole macro, since no block is drawn
yet, at the corners typ, slow_cold and fast_hot. The spur rows take the worst
of 20 fixed-seed mismatch samples at typ. The rows from tune_vctrl0 on are the
project's own. The run ended SIGNOFF OPEN: model_agreement fails because the
model is not built yet, and it stands in `signoff/pending`. The duty row is a
stretch row and gates nothing.

| Row | Limit | Worst (schematic) | Where | Status |
|---|---|---|---|---|
| function_typ | at least 2.99, at most 3.01 | 3 | typ | met |
| function | at least 2.99, at most 3.01 | 3 | typ | met |
| band_low | at most 902 MHz | 844.48 MHz | fast_hot | met |
| band_high | at least 928 MHz | 1054.6 MHz | fast_hot | met |
| amplitude | at least 150 mVpp | 454.9 mVpp | slow_cold | met |
| spur_610 | at most -30 dBc | -43.78 dBc | typ sample 5 | met |
| spur_1220 | at most -30 dBc | -38.38 dBc | typ sample 5 | met |
| pushing | at most 20 MHz/V | 16.02 MHz/V | fast_hot | met |
| ripple | at most -30 dBc | -31.2 dBc | slow_cold | met |
| startup | at most 300 ns | 139.35 ns | slow_cold | met |
| supply_current | at most 2.2 mA | 1.6067 mA | typ | met |
| ldo_phase_margin | at least 45 deg | 63.788 deg | slow_cold | met |
| ldo_gain_margin | at least 10 dB | 19.148 dB | slow_cold | met |
| w0_startup | at most 300 ns | 119.44 ns | slow_cold | met |
| model_agreement | at most 1 % | not measured |  | not measured |
| duty | at least 45, at most 55 % | 42.98 % | typ | missed (stretch) |
| phase_noise | at most -90 dBc/Hz | not measured |  | not measured (stretch) |
| tune_vctrl0 | at least 600 MHz | 813.86 MHz | slow_cold | met |
| tune_vctrl_vdd | at most 1800 MHz | 1151.7 MHz | slow_cold | met |
| tune_monotonic | at least -1 MHz | -0.53 MHz | slow_cold | met |
| startup_release | at least 0.81 V | 0.864 V | fast_hot | met |
| startup_ramp | at most 300 ns | 186.78 ns | slow_cold | met |

Figures of the same run that no row judges are listed below (schematic).

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| lock frequency, lo bench | 915.03 MHz | 914.68 MHz | 914.98 MHz |
| band code at the lock point | 4 | 2 | 7 |
| tuning slope at VCTRL 0.3, 0.5, 0.7 V | 320, 409, 463 MHz/V | 195, 495, 693 MHz/V | 347, 363, 341 MHz/V |
| pushing, rails together and apart | 8.41, 8.93 MHz/V | 6.30, 9.66 MHz/V | 12.88, 16.02 MHz/V |
| ripple sideband, in phase and in antiphase | -33.7, -35.4 dBc | -31.2, -33.5 dBc | -34.8, -35.4 dBc |
| A1 minus B1 at release | -0.862 V | -0.861 V | -0.862 V |
| VCORE at 90% after EN | 56.7 ns | 78.3 ns | 33.1 ns |
| bias settled after EN | 14.8 ns | 14.0 ns | 15.7 ns |
| LDO 20 MHz rejection, light and heavy load | -29.5, -28.6 dB | -29.7, -28.3 dB | -29.7, -29.1 dB |
| LDO tail VDS, heavy load | 0.157 V | 0.119 V | 0.191 V |
| supply current, VDD and VDDD | 1.61 mA | 1.31 mA | 2.04 mA |

## 2 Commands

The main job runs the whole macro on transistors at the typical corner and
prints the LO figures (ratio, lock frequency, amplitude, spurs, supply
current, duty):

    make lo

The test command builds every netlist from the xschem sources and runs the
measurement helpers' known-answer tests. CI runs it, then `signoff run` on
each configuration in `signoff/`, then prints `signoff/pending`:

    make check

`make sim BENCH=tune CORNER=slow_cold` runs one bench at one corner, and
`make divider` runs the kit divide-by-2 toggle check outside CI.

## 3 Tools

The project needs `signoff`, the sign-off command installed on the machine,
with ngspice 45, xschem, tclsh 8.6 with tcllib, and the IHP SG13G2 kit under
`PDK_ROOT`. `.ci/run` installs the distribution packages (make, tcl, tcllib,
patch) and checks that the others are on the path. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
listed in `signoff/pending`.

The macro holds no synthesised logic, so the logic checks of the
specification (self-checking bench, reset test in Icarus, OpenROAD flow and
slack) do not apply to it.

## 4 Simulation cost

The whole macro runs at about 4.5 CPU minutes per simulated microsecond in
ngspice 45 on one thread (lo bench at typ: 186 s for 0.66 us). The table gives
each bench's simulated time and the time of each of its single-threaded runs
in the CI run of commit 702ff0e, which gave the same figures as the run
above. The runs went eight at a time on eight cores, so each
time is close to the run's CPU time.

| Bench | Simulated time at typ | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| lo | 0.66 us | 186 s | 185 s | 128 s |
| lo, 20 mismatch samples at typ | 0.66 us each | 175 s on average | | |
| tune | 1.37 us | 382 s | 376 s | 314 s |
| push (macro and forced-VCORE core) | 0.82 us | 457 s | 480 s | 337 s |
| ripple (20 ps step) | 1.21 us | 357 s | 337 s | 264 s |
| startup (three runs) | 1.30 us | 334 s | 314 s | 253 s |
| ldo_loop | .ac only | under 2 s | under 2 s | under 2 s |

That run took 25 min 44 s of wall time and 152 CPU minutes on 8 cores (the
run of commit 921567c took 28 min 3 s and 164 CPU minutes): 19 min for
the spec check and 6.5 min for the planted fault, which reruns startup at the
three corners. On a 2-core machine the same run would take about 80 minutes.

## 5 Ring spread and band plan

The free-running ring was read at band code 4 and VCTRL 0.5 V in the first
window of each bench's band search, in the CI run of section 1 (tune bench,
schematic). The band code that each corner's search chose, and the ring's own
supply sensitivity, read by the push bench on a copy of the core with VCORE
forced 10 mV either side of 0.9 V, are listed below.

| Corner | x3 at code 4, VCTRL 0.5 V | Against typ | Band code used | dF3/dVCORE |
|---|---|---|---|---|
| typ | 920.8 MHz | | 4 | 1303 MHz/V |
| slow_cold | 710.3 MHz | -22.9% | 2 | 1542 MHz/V |
| fast_hot | 1192.4 MHz | +29.5% | 7 | 1222 MHz/V |

The fast corner already needs the top code, so the band plan has no room
left on that side. The ff, -40 C crossing with bcs passives (`make
crossings`, schematic) still lands at code 7 with 848 to 1055 MHz, but any
more spread would need a larger bank unit or a smaller fixed node
capacitance. The decap
was not re-sized from dF3/dVCORE. The ring's 1.2 to 1.5 GHz/V is below the
3 GHz/V that the LDO was budgeted for, and the ripple sideband is set by the
LDO's rejection at 20 MHz, which a 200 uA OTA brought to -28.3 dB at worst.

## 6 Repository

The sources are laid out as below.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells and symbols, the band bank's generator `band_bank.tcl`, and `gen/`, which types out the ldo and bias schematics |
| `spice/` | the hand-written levels above (`liatrio_core.spice`, `liatrio.spice`), the core's wire-load estimates and the tank inductor model |
| `benches/` | ngspice benches, the lock-point scripts they source and their Tcl post scripts |
| `tcl/` | measurement helpers (`measure.tcl`) and the bench window checks (`window.tcl`) |
| `tests/` | tcltest known-answer tests, their inputs in `tests/cases/` and the planted fault in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `doc/` | datasheet, design review log, design failures and plots |
| `sweeps/` | checks run outside CI (`make divider`) |
| `scripts/` | the plot generator (`make plots` after a whole sign-off run) |

## 7 Open items

`signoff/pending` holds every row that is not met yet, with its figure, and
every part of the specification that is not built yet: the Verilog-A model
and the model agreement row, the phase noise estimate, the drawn and
extracted ring and band bank with their own rule script, the layout fault,
the fault that moves a model figure, and the crossing runs outside CI.
