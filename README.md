# liatrio

liatrio is a 915 MHz local-oscillator hard macro for the sub-GHz ISM-band
radio of an SG13G2 transceiver. It is a multiply-by-3 coupled-ring
oscillator: two three-stage rings, held 180 degrees apart, draw their
current pulses through the source nodes SA and SB, where the third harmonic
of the ring frequency remains. A centre-tapped inductor tuned near 915 MHz
joins SA and SB, so the x3 LO (902 to 928 MHz) is taken differentially from
the tank and buffered into the mixer load, while a ring stage gives the
305 MHz W0 clock that closes the PLL. The ring core and the band bank are
drawn in Magic and signed off extracted. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives the pins, the operating
conditions, the electrical characteristics over the corners, the curves, the
Verilog-A model and the reasons for the design.

## Commands

The main job runs the whole LO at typ (ring and band bank extracted,
nominal devices), finds the band code and VCTRL that put x3 at 915 MHz and
prints a labelled summary, in about 2 minutes on one core:

    make lo

The test command builds every netlist, both layouts and the model, checks
the layout rules and runs the known-answer tests:

    make check

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine,
with ngspice 45, OpenVAF, xschem, Magic, KLayout, tclsh 8.6 with tcllib and
the IHP SG13G2 kit under `PDK_ROOT`. CI (`.ci/run`) installs the
distribution packages, runs `make check`, then `signoff run` on each
configuration in `signoff/`, and prints `signoff/pending`. Only a run whose
last line is SIGNOFF PASS is signed off. `make plots` needs gnuplot.

## Results

The table below comes from the CI run of commit e2c6a2f (`bash .ci/run` on a
clean clone with an empty HOME, 2026-12-26, exit status 0, 352.7 CPU minutes
and 51 min 41 s on 8 cores). That is over the 175 CPU minutes and 30 minutes
on 8 cores that CI is allowed, and `signoff/pending` lists it. The CI run of
commit cca7811 did the same work in 162.4 CPU minutes and 24 min 36 s, and
each bench took about twice as long on this run's machine (datasheet,
section 11). These runs, and those of commits fff584b and 60d9ce7, gave the
same figure in every row. `signoff run` ended SIGNOFF PASS on liatrio, ring
and band_bank, and every planted fault was caught. Each figure is ngspice on
the whole macro with the ring and band bank extracted and the other cells as
schematics, except model_agreement (the Verilog-A model against that macro),
band_monotonic (the model fitted from block runs) and phase_noise (an
estimate from .noise). The worst is over the corners typ, slow_cold and
fast_hot; the spur rows and startup_release_mismatch take the worst of 20
fixed-seed mismatch samples at typ. The rows from lock_point on are the
project's own, and duty and phase_noise are stretch rows, which gate
nothing. The datasheet, section 4, gives each figure at every corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_typ | at least 2.99, at most 3.01 | 2.99999 | typ | met |
| function | at least 2.99, at most 3.01 | 2.99999 | typ | met |
| band_low | at most 902 MHz | 828.815 MHz | fast_hot | met |
| band_high | at least 928 MHz | 937.787 MHz | typ | met |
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
| model_agreement | at most 1 % | 0.493 % | typ | met |
| duty | at least 45, at most 55 % | 52.51 % | slow_cold | met (stretch) |
| phase_noise | at most -90 dBc/Hz | -83.09 dBc/Hz | slow_cold | missed (stretch, estimate from .noise) |
| lock_point | at least 913, at most 917 MHz | 914.74 MHz | slow_cold | met |
| tune_vctrl0 | at least 600 MHz | 780.105 MHz | typ | met |
| tune_vctrl_vdd | at most 1800 MHz | 998.633 MHz | slow_cold | met |
| tune_monotonic | at least -1 MHz | 0.011 MHz | slow_cold | met |
| startup_release | at least 0.81 V | 0.863503 V | typ | met |
| startup_release_vref_late | at least 0.81 V | 0.884409 V | fast_hot | met |
| startup_release_en | at least 0.81 V | 0.863851 V | fast_hot release_orders=1 | met |
| startup_release_mismatch | at least 0.81 V | 0.861535 V | typ release_orders=1 sample 9 | met |
| standby_current | at most 10 uA | 8.5566 uA | fast_hot | met |
| standby_w0 | at most 100 mV | 0.00466125 mV | fast_hot | met |
| startup_ramp | at most 300 ns | 78.07 ns | slow_cold | met |
| band_monotonic | at least 0 % | 6.831 % | fast_hot model_compare=0 | met |

`signoff/pending` holds two entries, which no CI check judges. `make
crossings` (outside CI) exits non-zero because the lo bench marks the
supply current missed at the three ff crossings, against a limit that the
specification states at typ alone (datasheet, section 10.2). The CI time
of the run above is over its budget.
