# ----------------------------------------------------------------------------
# fit.test  known-answer tests of the model fit and its error figure
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl model.tcl]

proc within {expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}
customMatch within within

# typical parameters, close to a fit at typ
set typical [dict create \
    converter_gain 58.4e-6 converter_threshold 0.312 converter_knee 0.0589 \
    limit_current 22.1e-6 limit_order 4.16 offset_current 18.5e-6 \
    current_line 0.02 supply_reference 1.2 core_reference_voltage 0.898 \
    core_line 0.0064 band_weight1 2.05 band_weight2 4.09 band_unit 0.182 \
    ring_frequency0 839e6 ring_slope 17.8e12 ring_curvature -0.033e18 \
    core_gain 1.65 core_fit_voltage 0.8976 pull 119e6 pull_slope -0.012e6 \
    tank_frequency 916e6 tank_q 2.85 amplitude_peak 0.293 amplitude_slope 0 \
    amplitude_current 30e-6 amplitude_q 2.0 amplitude_frequency 954e6]

# exp(rate x) sampled at 0..2 with amplitude and rate
proc exponential {amplitude rate parameters} {
    lassign $parameters a b
    set residuals {}
    for {set i 0} {$i <= 20} {incr i} {
        set x [expr {$i / 10.0}]
        lappend residuals [expr {$a * exp($b * $x) - $amplitude * exp($rate * $x)}]
    }
    return $residuals
}

# ring points from the equations at the fit's codes and four currents
proc ring_points {parameters codes} {
    set points {}
    foreach code $codes {
        foreach current {19e-6 24e-6 31e-6 37e-6} {
            lappend points [list $current $code \
                [model::x3_frequency $parameters $current $code 0.8976]]
        }
    }
    return $points
}

# ---------------------------------------------------------------- linear algebra
test solve-1 {a 3 by 3 system with a known solution} -body {
    set x [fit::solve {{2 1 -1} {-3 -1 2} {-2 1 2}} {8 -11 -3}]
    expr {abs([lindex $x 0] - 2) + abs([lindex $x 1] - 3) + abs([lindex $x 2] + 1)}
} -match within -result {0 1e-12}

test solve-2 {a singular matrix fails} -body {
    fit::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -match glob -result {*singular*}

# ---------------------------------------------------------------- fit
test levenberg-1 {exponential amplitude comes back, not twice it} -body {
    set result [fit::levenberg {exponential 2.0 0.5} {1.0 0.1}]
    lindex [dict get $result parameters] 0
} -match within -result {2.0 1e-6}

test levenberg-2 {a falling exponential keeps its sign} -body {
    set result [fit::levenberg {exponential 2.0 -0.5} {1.0 0.1}]
    lindex [dict get $result parameters] 1
} -match within -result {-0.5 1e-6}

test levenberg-3 {fewer residuals than unknowns fail} -body {
    fit::levenberg {apply {{p} {list [lindex $p 0]}}} {1 2}
} -returnCodes error -match glob -result {*1 residuals for 2 unknowns*}

test levenberg-4 {a residual that is not a number fails} -body {
    fit::levenberg {apply {{p} {list nan 1 2}}} {1 2}
} -returnCodes error -match glob -result {*non-number*}

# ---------------------------------------------------------------- tables
test interpolate-1 {between two points} -body {
    fit::interpolate {0 1 2} {0 10 40} 1.5
} -match within -result {25 1e-12}

test interpolate-2 {a point past the table fails} -body {
    fit::interpolate {0 1 2} {0 10 40} 2.5
} -returnCodes error -match glob -result {*above the table*}

test interpolate-3 {a table whose x falls fails} -body {
    fit::interpolate {0 2 1} {0 10 40} 0.5
} -returnCodes error -match glob -result {*does not rise*}

test interpolate-4 {a garbled entry fails} -body {
    fit::interpolate {0 1 2} {0 1O 40} 0.5
} -returnCodes error -match glob -result {*non-number*}

# ---------------------------------------------------------------- worst error
test worst-1 {the larger error wins when it comes first} -body {
    dict get [fit::worst_error {103 99} {100 100}] index
} -result 0

test worst-2 {the larger error wins when it comes last} -body {
    dict get [fit::worst_error {99 103} {100 100}] index
} -result 1

test worst-3 {a model half the reference reads 50 percent} -body {
    dict get [fit::worst_error {50} {100}] error_pct
} -match within -result {50 1e-9}

test worst-4 {unequal lists fail} -body {
    fit::worst_error {1 2} {1}
} -returnCodes error -match glob -result {*2 model values for 1*}

test worst-5 {an empty list fails} -body {
    fit::worst_error {} {}
} -returnCodes error -match glob -result {*empty*}

# ---------------------------------------------------------------- equations
# The pulled frequency solves f = free - p x / (1 + x^2); bisection here,
# Newton in the model.
test x3-1 {the tank's pull by bisection agrees with the Newton steps} -body {
    set current 29e-6
    set free [model::free_frequency $typical $current 2 0.8976]
    set strength [expr {119e6 * (1 - 0.012e6 * $current)}]
    set low [expr {$free - 200e6}]
    set high [expr {$free + 200e6}]
    for {set i 0} {$i < 80} {incr i} {
        set f [expr {0.5 * ($low + $high)}]
        set x [expr {2 * 2.85 * ($f - 916e6) / 916e6}]
        if {$f - $free + $strength * $x / (1 + $x * $x) > 0} {
            set high $f
        } else {
            set low $f
        }
    }
    expr {[model::x3_frequency $typical $current 2 0.8976] / $f}
} -match within -result {1 1e-9}

test x3-2 {a higher band code runs slower} -body {
    expr {[model::frequency $typical 0.5 4 1.2] < [model::frequency $typical 0.5 3 1.2]}
} -result 1

test x3-3 {x3 rises with VCTRL} -body {
    expr {[model::frequency $typical 0.6 3 1.2] > [model::frequency $typical 0.4 3 1.2]}
} -result 1

test band-1 {the typical band map falls at every step} -body {
    expr {[model::band_step_min $typical 0.5 1.2] > 5}
} -result 1

test band-2 {bits 0 and 1 swapped give a rising step} -body {
    set swapped $typical
    dict set swapped band_unit [expr {2 * 0.182}]
    dict set swapped band_weight1 0.5
    dict set swapped band_weight2 2.0
    expr {[model::band_step_min $swapped 0.5 1.2] < 0}
} -result 1

test band-3 {a band code out of range fails} -body {
    model::band $typical 8
} -returnCodes error -match glob -result {*not 0 to 7*}

# ---------------------------------------------------------------- fits
test converter-1 {the converter's parameters come back from its curve} -body {
    set vctrl {}
    set current {}
    for {set i 0} {$i <= 24} {incr i} {
        set v [expr {$i * 0.05}]
        lappend vctrl $v
        lappend current [model::tuning_current $typical $v 1.2]
    }
    set fitted [model::fit_converter $vctrl $current]
    list [expr {round([dict get $fitted limit_current] * 1e8)}] \
         [expr {round([dict get $fitted converter_threshold] * 1e3)}] \
         [expr {[dict get $fitted converter_worst_ua] < 0.01}]
} -result {2210 312 1}

test converter-2 {a flat curve fails} -body {
    model::fit_converter {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7} [lrepeat 8 20e-6]
} -returnCodes error -match glob -result {*moves only*}

test converter-3 {too few points fail} -body {
    model::fit_converter {0 0.5 1} {18e-6 29e-6 40e-6}
} -returnCodes error -match glob -result {*at least 8 points*}

test ring-1 {band weights come back from codes 0, 1, 3, 4 and 5} -body {
    set fitted [model::fit_ring [ring_points $typical {0 1 3 4 5}]]
    list [format %.3f [dict get $fitted band_weight1]] \
         [format %.3f [dict get $fitted band_weight2]]
} -result {2.050 4.090}

test ring-2 {the unseen code 2 is predicted from the others} -body {
    set fitted [model::fit_ring [ring_points $typical {0 1 3 4 5}]]
    dict set fitted core_gain 0
    dict set fitted core_fit_voltage 0
    set truth [model::x3_frequency $typical 27e-6 2 0.8976]
    expr {100 * abs([model::x3_frequency $fitted 27e-6 2 0] - $truth) / $truth}
} -match within -result {0 0.01}

test ring-4 {bits 0 and 1 swapped at a slow corner come back} -body {
    set swapped [dict create ring_frequency0 700e6 ring_slope 17e12 \
        ring_curvature -0.04e18 band_unit 0.44 band_weight1 0.5 band_weight2 2.0 \
        pull 125e6 pull_slope -0.012e6 tank_frequency 877e6 tank_q 2.5 \
        core_gain 0 core_fit_voltage 0]
    set points {}
    foreach code {0 1 3 4 5} {
        foreach current {15e-6 21e-6 35e-6} {
            lappend points [list $current $code \
                [model::x3_frequency $swapped $current $code 0]]
        }
    }
    set fitted [model::fit_ring $points]
    list [format %.3f [dict get $fitted band_weight1]] \
         [format %.3f [dict get $fitted band_weight2]]
} -result {0.500 2.000}

test ring-3 {a point with a missing field fails} -body {
    model::fit_ring [linsert [ring_points $typical {0 1 3}] 0 {19e-6 0}]
} -returnCodes error -match glob -result {*is not {current code frequency}*}

test core-1 {core gain comes back from one point 10 mV up} -body {
    set frequency [model::x3_frequency $typical 29e-6 3 0.9076]
    set start $typical
    dict set start core_gain 0
    model::fit_core_gain $start 29e-6 3 0.9076 $frequency
} -match within -result {1.65 1e-6}

test amplitude-1 {the tank's amplitude centre comes back} -body {
    set points {}
    foreach f {700e6 800e6 900e6 950e6 1000e6 1100e6} {
        lappend points [list $f 30e-6 [model::amplitude $typical $f 30e-6]]
    }
    expr {[dict get [model::fit_amplitude $points] amplitude_frequency] / 1e6}
} -match within -result {954 1e-3}

test lock-1 {the lock point reads 915 MHz in the model} -body {
    lassign [model::lock_point $typical 915e6 1.2] code vctrl
    list $code [expr {abs([model::frequency $typical $vctrl $code 1.2] - 915e6) < 1e3}]
} -match glob -result {[0-7] 1}

test lock-2 {a target out of reach fails} -body {
    model::lock_point $typical 3e9 1.2
} -returnCodes error -match glob -result {*no band code reaches*}

test parameters-1 {a missing parameter fails} -body {
    model::tuning_current [dict remove $typical limit_order] 0.5 1.2
} -returnCodes error -match glob -result {*no parameter limit_order*}

# ---------------------------------------------------------------- parameter files
test parameters-2 {a parameter file reads back what was written} -body {
    set path [makeFile {} parameters.txt]
    model::write_parameters $path [dict create band_unit 0.1835 pull 127.28e6]
    model::read_parameters $path
} -result {band_unit 0.1835 pull 127280000}

test parameters-3 {a garbled value fails} -body {
    set path [makeFile "band_unit 0.18\npull 1O7e6" garbled_parameters.txt]
    model::read_parameters $path
} -returnCodes error -match glob -result {*value of pull*non-number*}

test parameters-4 {a line with a third field fails} -body {
    set path [makeFile "band_unit 0.18 0.2" ragged_parameters.txt]
    model::read_parameters $path
} -returnCodes error -match glob -result {*is not NAME VALUE*}

test parameters-5 {a missing file fails} -body {
    model::read_parameters [file join [temporaryDirectory] no_parameters.txt]
} -returnCodes error -match glob -result {*no such file*}

test card-1 {the model card names the module and every parameter} -body {
    model::card fitted [dict create band_unit 0.1835 tank_q 2.9]
} -result ".model fitted liatrio\n+ band_unit=0.1835\n+ tank_q=2.9"

cleanupTests
