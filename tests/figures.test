# ----------------------------------------------------------------------------
# figures.test  known-answer tests of the bench figures
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl figures.tcl]

# ---------------------------------------------------------------- helpers

proc within {expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}
customMatch within within

proc table {columns} {
    set table [dict create names [dict keys $columns]]
    dict for {name values} $columns {
        dict set table $name $values
    }
    return $table
}

# 915 MHz LO, linear envelope
proc start_wave {start rise} {
    set pi [expr {acos(-1)}]
    set time {}
    set lo {}
    for {set index 0} {$index <= 15000} {incr index} {
        set t [expr {$index * 10e-12}]
        set envelope [expr {min(max(($t - $start) / $rise, 0.0), 1.0)}]
        lappend time $t
        lappend lo [expr {0.2 * $envelope * sin(2 * $pi * 915e6 * $t)}]
    }
    table [dict create time $time lo $lo]
}

# release wave
proc release_wave {fall_at {run_rises 0}} {
    set time {}
    foreach name {en run vcore a1b1} {
        set $name {}
    }
    for {set index 0} {$index <= 1000} {incr index} {
        set t [expr {$index * 0.1e-9}]
        lappend time $t
        lappend en [expr {$t < 5e-9 ? 0.0 : 1.2}]
        set high [expr {$t >= 10e-9 && $t < $fall_at}]
        if {$run_rises} {
            set high [expr {$t >= $fall_at}]
        }
        lappend run [expr {$high ? 1.2 : 0.0}]
        lappend vcore [expr {min(max(($t - 5e-9) / 40e-9, 0.0), 1.0) * 0.9}]
        lappend a1b1 [expr {$t < $fall_at ? 0.0 : 1.5}]
    }
    table [dict create time $time en $en run $run vcore $vcore a1b1 $a1b1]
}

# ---------------------------------------------------------------- start-up

test envelope-1.1 {linear envelope over 50 ns reaches 90% at 45 ns} -body {
    figures::envelope_t90 [start_wave 10e-9 50e-9] lo 10e-9 0.01
} -match within -result {45e-9 1.2e-9}

test envelope-1.2 {timed from a later start} -body {
    figures::envelope_t90 [start_wave 10e-9 50e-9] lo 30e-9 0.01
} -match within -result {25e-9 1.2e-9}

test envelope-2.1 {a dead wave fails} -body {
    figures::envelope_t90 [start_wave 10e-9 1] lo 10e-9 0.01
} -returnCodes error -match glob -result *

test envelope-2.2 {a start within 50 ns of the end fails} -body {
    figures::envelope_t90 [start_wave 10e-9 50e-9] lo 120e-9 0.01
} -returnCodes error -match glob -result {*within 50 ns*}

test envelope-2.3 {a missing column fails} -body {
    figures::envelope_t90 [start_wave 10e-9 50e-9] w0 10e-9 0.01
} -returnCodes error -match glob -result {*no column "w0"*}

test release-1.1 {release at 50 ns with VCORE up} -body {
    set release [figures::release [release_wave 50e-9]]
    list [format %.2f [expr {[dict get $release enable] * 1e9}]] \
        [format %.2f [expr {[dict get $release release] * 1e9}]] \
        [format %.3f [dict get $release vcore]] \
        [format %.1f [dict get $release a1b1]]
} -result {4.95 49.95 0.900 0.0}

test release-1.2 {early release reads VCORE at half} -body {
    dict get [figures::release [release_wave 25e-9]] vcore
} -match within -result {0.45 0.03}

test release-2.1 {RUN that only rises has no release} -body {
    figures::release [release_wave 50e-9 1]
} -returnCodes error -match glob -result {*no fall crossing*}

test release-2.2 {a wave without RUN fails} -body {
    figures::release [table [dict create time {0 1 2} en {0 1 1}]]
} -returnCodes error -match glob -result {*no column "run"*}

# ---------------------------------------------------------------- tuning curve

set rising {0.0 800e6 0.1 800.2e6 0.2 850e6 0.3 880e6 0.4 900e6
            0.5 915e6 0.6 930e6 0.7 945e6 0.8 960e6 1.2 1100e6}

test tune-1.1 {band ends, ends of the pin range, no fall} -body {
    set figures [figures::tune $rising]
    lmap name {fmin_mhz fmax_mhz min_step_mhz f_first_mhz f_last_mhz} {
        format %.1f [dict get $figures $name]
    }
} -result {850.0 960.0 0.2 800.0 1100.0}

test tune-1.2 {a dip near 0 V is the worst step} -body {
    dict get [figures::tune [lreplace $rising 3 3 799e6]] min_step_mhz
} -match within -result {-1.0 1e-9}

test tune-1.3 {a dip near VDD is the worst step} -body {
    dict get [figures::tune [lreplace $rising 19 19 958e6]] min_step_mhz
} -match within -result {-2.0 1e-9}

test tune-1.4 {slope at 0.5 V} -body {
    figures::tune_slope $rising 0.5
} -match within -result {150 1e-6}

test tune-2.1 {a garbled frequency fails} -body {
    figures::tune [lreplace $rising 5 5 NaN]
} -returnCodes error -match glob -result {*non-number "NaN"}

test tune-2.2 {points out of VCTRL order fail} -body {
    figures::tune {0.0 800e6 0.5 915e6 0.3 880e6 0.8 960e6}
} -returnCodes error -match glob -result {*decreases*}

test tune-2.3 {an odd list fails} -body {
    figures::tune {0.0 800e6 0.5 915e6 0.8}
} -returnCodes error -match glob -result {*pairs*}

# ---------------------------------------------------------------- pushing

set supply_vdd  {1.14 1.32 1.32 1.14}
set supply_vddd {1.14 1.32 1.14 1.32}

test pushing-1.1 {together worse} -body {
    set figures [figures::pushing $supply_vdd $supply_vddd \
        {915.0 917.7 915.9 914.1}]
    lmap name {together opposite pushing} {
        format %.2f [dict get $figures $name]
    }
} -result {15.00 10.00 15.00}

test pushing-1.2 {opposite worse} -body {
    set figures [figures::pushing $supply_vdd $supply_vddd \
        {915.0 916.8 918.6 914.1}]
    lmap name {together opposite pushing} {
        format %.2f [dict get $figures $name]
    }
} -result {10.00 25.00 25.00}

test pushing-1.3 {falling frequency gives a positive magnitude} -body {
    dict get [figures::pushing $supply_vdd $supply_vddd \
        {917.7 915.0 915.0 915.0}] pushing
} -match within -result {15 1e-9}

test pushing-2.1 {three points fail} -body {
    figures::pushing {1.14 1.32 1.32} {1.14 1.32 1.14} {915 916 917}
} -returnCodes error -match glob -result {*needs 4 points*}

test pushing-2.2 {a first pair that is not together fails} -body {
    figures::pushing {1.14 1.32 1.32 1.14} {1.32 1.14 1.14 1.32} \
        {915 916 917 918}
} -returnCodes error -match glob -result {*together*}

test pushing-2.3 {a garbled frequency fails} -body {
    figures::pushing $supply_vdd $supply_vddd {915 916 failed 918}
} -returnCodes error -match glob -result {*non-number "failed"*}

# ---------------------------------------------------------------- LDO loop gain

# In the known loop, gm from FB drives VCORE with G1 and C1 to ground, FB has
# G2 to ground and the top branch g joins them. Its loop gain is
# gm g / ((G1 + jwC1)(g + G2) + g G2).
proc known_loop {frequency gm} {
    set G1 1e-3
    set C1 1e-12
    set G2 1e-4
    set g  1e-4
    set w  [expr {2 * acos(-1) * $frequency}]
    set y11 [list [expr {$G1 + $g}] [expr {$w * $C1}]]
    set y12 [list [expr {$gm - $g}] 0]
    set y21 [list [expr {-$g}] 0]
    set y22 [list [expr {$G2 + $g}] 0]
    set det [figures::Sub [figures::Mul $y11 $y22] [figures::Mul $y12 $y21]]
    set z11 [figures::Div $y22 $det]
    set z12 [figures::Div [figures::Sub {0 0} $y12] $det]
    set z21 [figures::Div [figures::Sub {0 0} $y21] $det]
    set z22 [figures::Div $y11 $det]
    set expected [figures::Div [list [expr {$gm * $g}] 0] [figures::Add \
        [figures::Mul [list $G1 [expr {$w * $C1}]] [list [expr {$g + $G2}] 0]] \
        [list [expr {$g * $G2}] 0]]]
    list [figures::loop_gain $z11 $z12 $z21 $z22 [list $g 0] [list [expr {-$g}] 0]] \
        $expected
}

proc decibel {value} {
    lassign $value re im
    expr {20 * log10(hypot($re, $im))}
}

test loop_gain-1.1 {known loop at DC, 33.56 dB} -body {
    decibel [lindex [known_loop 1.0 0.1] 0]
} -match within -result {33.556 0.01}

test loop_gain-1.2 {known loop past its pole, gain and phase} -body {
    lassign [known_loop 1e9 0.1] loop expected
    list [format %.3f [expr {abs([decibel $loop] - [decibel $expected])}]] \
        [format %.1f [expr {atan2([lindex $loop 1], [lindex $loop 0]) * 180 / acos(-1)}]]
} -result {0.000 -80.5}

test loop_gain-1.3 {twice the transconductance gives 6.02 dB more} -body {
    expr {[decibel [lindex [known_loop 1.0 0.2] 0]]
          - [decibel [lindex [known_loop 1.0 0.1] 0]]}
} -match within -result {6.0206 0.001}

test loop_gain-2.1 {a garbled value fails} -body {
    figures::loop_gain {1 0} {0 0} {0 0} {1 0} {NaN 0} {0 0}
} -returnCodes error -match glob -result {*non-number "NaN"}

test loop_gain-2.2 {a real number in place of a complex one fails} -body {
    figures::loop_gain 1 {0 0} {0 0} {1 0} {1 0} {0 0}
} -returnCodes error -match glob -result {*not a complex*}

# A gain of 1000 with a pole at 1 kHz crosses unity at 1 MHz, where the pole
# gives near -90 deg. A delay of tau = 100 ns leaves a phase margin of 54 deg
# and reaches -180 deg near 2.5 MHz at a gain of 0.4, so the gain margin is
# 7.96 dB.
proc delay_loop {tau {sign 1}} {
    set frequencies {}
    set loop {}
    for {set point 0} {$point <= 240} {incr point} {
        set f [expr {100 * 10 ** ($point / 40.0)}]
        set magnitude [expr {$sign * 1000 / hypot(1, $f / 1e3)}]
        set phase [expr {-atan($f / 1e3) - 2 * acos(-1) * $f * $tau}]
        lappend frequencies $f
        lappend loop [list [expr {$magnitude * cos($phase)}] \
            [expr {$magnitude * sin($phase)}]]
    }
    list $frequencies $loop
}

test margins-1.1 {integrator with 100 ns delay} -body {
    set margins [figures::margins {*}[delay_loop 100e-9]]
    list [format %.1f [dict get $margins phase_margin_deg]] \
        [format %.2f [dict get $margins gain_margin_db]]
} -match glob -result {5[34].? 7.9?}

test margins-1.2 {twice the delay, 18 deg and 1.94 dB} -body {
    set margins [figures::margins {*}[delay_loop 200e-9]]
    list [format %.0f [dict get $margins phase_margin_deg]] \
        [format %.1f [dict get $margins gain_margin_db]]
} -result {18 1.9}

test margins-2.1 {an inverted loop fails} -body {
    figures::margins {*}[delay_loop 100e-9 -1]
} -returnCodes error -match glob -result {*wrong sign*}

test margins-2.2 {unequal lists fail} -body {
    lassign [delay_loop 100e-9] frequencies loop
    figures::margins [lrange $frequencies 0 end-1] $loop
} -returnCodes error -match glob -result {*at least 3*}

cleanupTests
