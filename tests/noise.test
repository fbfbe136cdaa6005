# ----------------------------------------------------------------------------
# noise.test  known-answer tests of the phase-noise arithmetic
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. tcl noise.tcl]

# ---------------------------------------------------------------- helpers

# expected result is {value tolerance}
proc within {expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}
customMatch within within

# offset + amplitude cos(2 pi f t + phase) over cycles periods of 1/f, with
# steps varying by +-30 % so that samples fall unevenly
proc cosine {frequency amplitude {offset 0.0} {phase 0.0} {cycles 5}} {
    set pi [expr {acos(-1)}]
    set step [expr {1.0 / (97 * $frequency)}]
    set t {}
    set v {}
    set time 0.0
    while {$time <= $cycles / $frequency + $step} {
        lappend t $time
        lappend v [expr {$offset + $amplitude
                         * cos(2 * $pi * $frequency * $time + $phase)}]
        set time [expr {$time + $step * (1 + 0.3 * sin(17 * [llength $t]))}]
    }
    list $t $v
}

# derivative of a series at every phase
proc derivative {coefficients phases {order 1}} {
    lmap x $phases {noise::series $coefficients $x $order}
}

proc constant {count {value 1.0}} {
    lrepeat $count $value
}

set f0 300e6
set period [expr {1.0 / $f0}]
set phases [noise::phases 64]

# ---------------------------------------------------------------- fourier series

test noise-1.1 {offset, amplitude and phase are returned as a0, a1, b1} -body {
    lassign [cosine $f0 0.45 0.4 0.5] t v
    set c [noise::fourier $t $v 0.0 $period 4 5]
    expr {abs([lindex $c 0] - 0.4) < 1e-3
          && abs([lindex $c 1] - 0.45 * cos(0.5)) < 1e-3
          && abs([lindex $c 2] + 0.45 * sin(0.5)) < 1e-3
          && abs([lindex $c 3]) < 1e-3}
} -result 1

test noise-1.2 {half the peak-to-peak of the series} -body {
    lassign [cosine $f0 0.45 0.4] t v
    noise::amplitude [noise::fourier $t $v 0.0 $period 4 5] $phases
} -match within -result {0.45 0.002}

# ---------------------------------------------------------------- impulse sensitivity

# The state (f, f') of one cosine gives Gamma = f' / (f'^2 + f''^2) = -sin x.
test noise-2.1 {a sampled cosine has Gamma_rms 1/sqrt(2)} -body {
    lassign [cosine $f0 1.0] t v
    set c [noise::fourier $t $v 0.0 $period 4 9]
    set gamma [lindex [noise::projection \
        [list [derivative $c $phases] [derivative $c $phases 2]] \
        [list [constant 64] [constant 64]]] 0]
    noise::rms $gamma
} -match within -result {0.7071 0.003}

test noise-2.2 {Gamma of a cosine is -1 a quarter cycle on} -body {
    lassign [cosine $f0 1.0] t v
    set c [noise::fourier $t $v 0.0 $period 4 9]
    set gamma [lindex [noise::projection \
        [list [derivative $c $phases] [derivative $c $phases 2]] \
        [list [constant 64] [constant 64]]] 0]
    lindex $gamma 16
} -match within -result {-1.0 0.01}

# Three nodes 120 degrees apart: h = v' / (C 3 A^2 / 2), Gamma = h C A, so
# Gamma_rms = (1/sqrt(2)) (2/3).
test noise-2.3 {three sinusoidal ring nodes have Gamma_rms sqrt(2)/3} -body {
    set pi [expr {acos(-1)}]
    set velocities {}
    foreach shift {0 1 2} {
        lassign [cosine $f0 0.45 0.45 [expr {-2 * $pi * $shift / 3}]] t v
        lappend velocities [derivative \
            [noise::fourier $t $v 0.0 $period 4 5] $phases]
    }
    set h [lindex [noise::projection $velocities \
        [list [constant 64 200e-15] [constant 64 200e-15] [constant 64 200e-15]]] 0]
    noise::rms [lmap value $h {expr {$value * 200e-15 * 0.45}}]
} -match within -result {0.4714 0.003}

# ---------------------------------------------------------------- phase noise

# Gamma_rms^2 S / (2 q^2 (2 pi df)^2) with Gamma = sin x, q = 100 fC,
# S = 1e-22 A^2/Hz at 1 MHz: 0.5e-22 / (2e-26 * 3.9478e13) = 6.333e-11.
test noise-3.1 {white noise through the ISF, hand-computed} -body {
    set h [lmap x $phases {expr {sin($x) / 100e-15}}]
    noise::phase_noise_dbc [noise::white $h [constant 64 1e-22]] 1e6
} -match within -result {-101.98 0.01}

test noise-3.2 {flicker keeps only the cycle mean of the ISF} -body {
    set h [lmap x $phases {expr {0.2 + sin($x)}}]
    noise::flicker $h [constant 64 4e-22]
} -match within -result {1.6e-23 1e-26}

test noise-3.3 {flicker of a device that conducts only while h is negative} -body {
    set h [lmap x $phases {expr {sin($x)}}]
    set density [lmap x $phases {expr {sin($x) < 0 ? 1e-22 : 0.0}}]
    noise::flicker $h $density
} -match within -result {1.013e-23 0.01e-23}

test noise-3.4 {FM of 10 Hz/sqrt(Hz) at 1 MHz} -body {
    noise::fm_dbc 10 1e6
} -match within -result {-103.01 0.01}

test noise-3.5 {x3 output is 20 log10(3) above the ring} -body {
    noise::x3_dbc -100
} -match within -result {-90.458 0.001}

test noise-3.6 {two equal terms add 3 dB} -body {
    noise::sum_dbc -100 -100
} -match within -result {-96.990 0.001}

# -100 - 20 log10(915) + 10 log10(0.5) = -100 - 59.229 - 3.010
test noise-3.7 {figure of merit, hand-computed} -body {
    noise::fom_db -100 915e6 0.5e-3
} -match within -result {-162.239 0.001}

test noise-3.8 {sensitivity keeps its sign} -body {
    list [noise::sensitivity 870e6 880e6 0.01] \
        [noise::sensitivity 880e6 870e6 0.01]
} -result {1000000000.0 -1000000000.0}

# ---------------------------------------------------------------- noise tables

test noise-4.1 {densities are returned squared at each frequency} -body {
    set densities [noise::read_densities \
        [file join $cases noise_densities.txt] {1.000000e+06 2.923341e+08}]
    lindex [dict get $densities onoise_n.xcore.xring.x7.nsg13_lv_pmos] 0
} -match within -result {9e-22 1e-27}

test noise-4.2 {a missing file fails} -body {
    noise::read_densities [file join $cases noise_absent.txt] {1e6 2.9e8}
} -returnCodes error -match glob -result {*no such file*}

test noise-4.3 {a nan entry fails} -body {
    noise::read_densities [file join $cases noise_garbled.txt] \
        {1.000000e+06 2.923341e+08}
} -returnCodes error -match glob -result {*non-number "nan"*}

test noise-4.4 {a table short of a frequency fails} -body {
    noise::read_densities [file join $cases noise_short.txt] \
        {1.000000e+06 2.923341e+08}
} -returnCodes error -match glob -result {*1 data rows*}

test noise-4.5 {a table at other frequencies fails} -body {
    noise::read_densities [file join $cases noise_densities.txt] \
        {1.000000e+06 3.05e+08}
} -returnCodes error -match glob -result {*was asked for*}

# ---------------------------------------------------------------- rejected inputs

test noise-5.1 {too few samples for the harmonics fail} -body {
    noise::fourier {0 1e-9 2e-9 3e-9 4e-9} {0 1 0 -1 0} 0 4e-9 1 5
} -returnCodes error -match glob -result {*samples over 1 periods*}

test noise-5.2 {a window beyond the waveform fails} -body {
    lassign [cosine $f0 1.0] t v
    noise::fourier $t $v 0.0 $period 9 5
} -returnCodes error -match glob -result {*outside the waveform*}

test noise-5.3 {a non-numeric velocity fails} -body {
    noise::projection {{1 2 x}} {{1 1 1}}
} -returnCodes error -match glob -result {*non-number "x"*}

test noise-5.4 {a state that stands still fails} -body {
    noise::projection {{0 0 0 0}} {{1 1 1 1}}
} -returnCodes error -match glob -result {*stands still*}

test noise-5.5 {a negative noise density fails} -body {
    noise::white {1 1} {1e-22 -1e-22}
} -returnCodes error -match glob -result {*negative*}

test noise-5.6 {zero weighted noise has no dBc} -body {
    noise::phase_noise_dbc 0 1e6
} -returnCodes error -match glob -result {*must be positive*}

# ---------------------------------------------------------------- lock point
test lock-1 {x3 at 877 MHz on code 3 stays on code 3, 36 mV up} -body {
    lassign [noise::lock_guess 877e6 1033e6 3 0.773 915e6 0.18 {0.70 0.83}] code tune
    list $code [format %.4f $tune]
} -result {3 0.8098}

test lock-2 {x3 far above 915 MHz moves up to the code nearest mid-range} -body {
    lassign [noise::lock_guess 1101e6 1604e6 3 0.773 915e6 0.18 {0.70 0.83}] code tune
    list $code [format %.4f $tune]
} -result {5 0.7904}

test lock-3 {x3 far below 915 MHz moves down the codes} -body {
    lindex [noise::lock_guess 696e6 1307e6 3 0.773 915e6 0.18 {0.70 0.83}] 0
} -result 1

test lock-4 {a falling slope fails} -body {
    noise::lock_guess 877e6 -1033e6 3 0.773 915e6 0.18 {0.70 0.83}
} -returnCodes error -match glob -result {*slope*}

cleanupTests
