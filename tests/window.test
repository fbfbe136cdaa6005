# ----------------------------------------------------------------------------
# window.test  known-answer tests of the bench window checks
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. tcl window.tcl]

# ---------------------------------------------------------------- helpers

proc within {expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}
customMatch within within

# wave table at 10 ps
proc wave {lo_pp ring_pp {offset 0.0} {f3 915e6} {chirp 0.0}} {
    set pi [expr {acos(-1)}]
    set columns {time lo a1b1 vpin vsrc}
    foreach name $columns {
        set $name {}
    }
    for {set index 0} {$index <= 6000} {incr index} {
        set t [expr {$index * 10e-12}]
        lappend time $t
        lappend lo [expr {0.5 * $lo_pp
            * sin(2 * $pi * ($f3 * $t + 0.5 * $chirp * $t * $t) + 0.2)}]
        set phase [expr {fmod($t * $f3 / 3.0 + 0.1, 1.0)}]
        lappend a1b1 [expr {$phase < 0.5 ? 0.5 * $ring_pp : -0.5 * $ring_pp}]
        lappend vpin [expr {0.5 - $offset}]
        lappend vsrc 0.5
    }
    set table [dict create names $columns]
    foreach name $columns {
        dict set table $name [set $name]
    }
    return $table
}

# ---------------------------------------------------------------- known answers

test window-1.1 {x3 frequency of a valid window} -body {
    window::x3_frequency [wave 0.4 1.8] 5e-9 55e-9
} -match within -result {915e6 0.9e6}

test window-1.2 {the worst LO amplitude is returned in Vpp} -body {
    window::valid [wave 0.4 1.8] 5e-9 55e-9
} -match within -result {0.4 0.004}

test window-1.3 {a pin 50 uV off its source is settled} -body {
    window::x3_frequency [wave 0.4 1.8 50e-6] 5e-9 55e-9
} -match within -result {915e6 0.9e6}

test window-1.4 {a voltage key is found within 1 uV} -body {
    window::at [dict create 0.3 1.0 0.30000000000000004 2.0 0.5 3.0] 0.5
} -result 3.0

# ---------------------------------------------------------------- rejected windows

test window-2.1 {a dead LO residue fails} -body {
    window::x3_frequency [wave 1e-6 1.8] 5e-9 55e-9
} -returnCodes error -match glob -result *

test window-2.2 {an in-phase mode fails through A1 minus B1} -body {
    window::x3_frequency [wave 0.4 0.0] 5e-9 55e-9
} -returnCodes error -match glob -result {*A1*}

test window-2.3 {an LO under 100 mVpp fails} -body {
    window::valid [wave 0.08 1.8] 5e-9 55e-9
} -returnCodes error -match glob -result *

test window-2.4 {a VCTRL pin 0.2 mV off its source fails} -body {
    window::x3_frequency [wave 0.4 1.8 0.2e-3] 5e-9 55e-9
} -returnCodes error -match glob -result {*VCTRL pin*}

test window-2.5 {a missing point fails} -body {
    window::at [dict create 0.3 1.0] 0.4
} -returnCodes error -match glob -result {*no point*}

# ---------------------------------------------------------------- in-phase guard and LO floor

test window-3.1 {A1 minus B1 at 0.9 Vpp fails} -body {
    window::valid [wave 0.4 0.9] 5e-9 55e-9
} -returnCodes error -match glob -result {*A1-B1 swings 0.9 Vpp*}

test window-3.2 {A1 minus B1 at 1.3 Vpp passes} -body {
    window::valid [wave 0.4 1.3] 5e-9 55e-9
} -match within -result {0.4 0.004}

test window-3.3 {an LO of 60 mVpp fails} -body {
    window::valid [wave 0.06 1.8] 5e-9 55e-9
} -returnCodes error -match glob -result {*differential LO*}

test window-3.4 {an LO of 150 mVpp passes} -body {
    window::valid [wave 0.15 1.8] 5e-9 55e-9
} -match within -result {0.15 0.002}

# ---------------------------------------------------------------- settling rule

test window-4.1 {a steady window is settled} -body {
    window::settled [wave 0.4 1.8] 5e-9 30e-9 55e-9 0.1e6
} -match within -result {915e6 0.05e6}

test window-4.2 {x3 drifting 0.5 MHz per 25 ns fails} -body {
    window::settled [wave 0.4 1.8 0.0 915e6 2e13] 5e-9 30e-9 55e-9 0.1e6
} -returnCodes error -match glob -result {*moves 5??.? kHz*}

test window-4.3 {the same drift falling fails} -body {
    window::settled [wave 0.4 1.8 0.0 916e6 -2e13] 5e-9 30e-9 55e-9 0.1e6
} -returnCodes error -match glob -result {*moves -5??.? kHz*}

test window-4.4 {a drift of 25 kHz per 25 ns is settled} -body {
    window::settled [wave 0.4 1.8 0.0 915e6 1e12] 5e-9 30e-9 55e-9 0.1e6
} -match within -result {915.04e6 0.05e6}

test window-4.5 {a tolerance of zero fails} -body {
    window::settled [wave 0.4 1.8] 5e-9 30e-9 55e-9 0
} -returnCodes error -match glob -result {*not positive}

test window-4.6 {a garbled tolerance fails} -body {
    window::settled [wave 0.4 1.8] 5e-9 30e-9 55e-9 fast
} -returnCodes error -match glob -result {*not a number}

# ---------------------------------------------------------------- lock point

test window-5.1 {a lock 0.8 MHz low passes} -body {
    window::lock [file join $cases lock_914.txt]
} -result 914.2e6

test window-5.2 {a lock 2.5 MHz high fails} -body {
    window::lock [file join $cases lock_917.txt]
} -returnCodes error -match glob -result {*917.500 MHz*}

test window-5.3 {a lock 2.5 MHz low fails} -body {
    window::lock [file join $cases lock_912.txt]
} -returnCodes error -match glob -result {*912.500 MHz*}

test window-5.4 {a garbled lock file fails} -body {
    window::lock [file join $cases lock_garbled.txt]
} -returnCodes error -match glob -result {*non-number*}

test window-5.5 {a missing lock file fails} -body {
    window::lock [file join $cases absent.txt]
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
