# ----------------------------------------------------------------------------
# window.test  known-answer tests of the bench window checks
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl window.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc within {expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}
customMatch within within

# Wave table of 60 ns at 10 ps: an x3 sine of lo_pp into lo, an f0 square
# of ring_pp into a1b1, and VCTRL pin and source apart by offset.
proc wave {lo_pp ring_pp {offset 0.0} {f3 915e6}} {
    set pi [expr {acos(-1)}]
    set columns {time lo a1b1 vpin vsrc}
    foreach name $columns {
        set $name {}
    }
    for {set index 0} {$index <= 6000} {incr index} {
        set t [expr {$index * 10e-12}]
        lappend time $t
        lappend lo [expr {0.5 * $lo_pp * sin(2 * $pi * $f3 * $t + 0.2)}]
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

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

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

# ----------------------------------------------------------------------------
# Windows that must be rejected
# ----------------------------------------------------------------------------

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

cleanupTests
