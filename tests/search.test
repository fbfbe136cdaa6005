# ----------------------------------------------------------------------------
# search.test  lock search scripts on stand-in ring nodes
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

proc within {expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}
customMatch within within

# missing ngspice is an error
proc search {name} {
    global root here
    set deck [file join $here cases search_$name.sp]
    set code [catch {
        exec -ignorestderr {*}[list sh -c "cd '$root' && ngspice -b '$deck' 2>&1"]
    } output options]
    if {$code && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "ngspice did not run: $output"
    }
    set status [expr {$code ? [lindex [dict get $options -errorcode] 2] : 0}]
    set figures [dict create status $status]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - name value]} {
            dict set figures $name $value
        } elseif {[regexp {^((?:x3|band)_\w+: .*)$} $line - message]} {
            dict set figures message $message
        }
    }
    return $figures
}

test search-1.1 {a steady ring settles in two windows at 915 MHz} -body {
    set figures [search steady]
    list [dict get $figures status] [dict get $figures windows] \
        [format %.3f [expr {[dict get $figures settled] / 1e6}]]
} -result {0 2 915.000}

test search-1.2 {an offset decaying over 20 ns settles within 0.25 MHz} -body {
    set figures [search settling]
    list [dict get $figures status] \
        [expr {[dict get $figures windows] > 2}] \
        [expr {abs([dict get $figures settled] - 915e6) < 0.25e6}]
} -result {0 1 1}

test search-2.1 {a ring drifting 0.9 MHz per window stops the run} -body {
    set figures [search drifting]
    list [dict get $figures status] [dict exists $figures settled] \
        [dict get $figures message]
} -match glob -result {1 0 {x3_settle: x3 still moves *}}

test search-2.2 {a ring that stops leaves no stale frequency} -body {
    set figures [search stopping]
    list [dict get $figures status] [dict exists $figures settled] \
        [dict get $figures message]
} -match glob -result {1 0 {x3_window: fewer than 3 ring periods*}}

test search-3.1 {a band change moves every bit with a 200 ps edge} -body {
    set figures [search band]
    list [dict get $figures code] \
        [format %.0f [expr {[dict get $figures band0_edge] * 1e12}]] \
        [format %.2f [expr {[dict get $figures band0_rise] * 1e9}]] \
        [format %.2f [expr {[dict get $figures band2_fall] * 1e9}]]
} -result {3 160 50.10 50.10}

test search-4.1 {915 MHz at code 6 is bracketed by codes 6 and 7} -body {
    set figures [search band_edge]
    list [dict get $figures status] [dict get $figures code] \
        [format %.1f [expr {[dict get $figures frequency] / 1e6}]]
} -result {0 6 925.0}

test search-4.2 {a slow ring at code 3 steps down to code 0} -body {
    set figures [search band_bottom]
    list [dict get $figures status] [dict get $figures code] \
        [format %.1f [expr {[dict get $figures frequency] / 1e6}]]
} -result {0 0 950.0}

test search-4.3 {a dead ring stops the search with no code} -body {
    set figures [search band_dead]
    list [dict get $figures status] [dict exists $figures code] \
        [dict get $figures message]
} -match glob -result {1 0 {band_code: the ring did not start by *}}

test search-4.4 {a ring still speeding up is not taken for a slow code} -body {
    set figures [search band_starting]
    list [dict get $figures status] [dict get $figures code] \
        [format %.1f [expr {[dict get $figures frequency] / 1e6}]]
} -result {0 3 955.0}

test search-5.1 {a VCTRL step of 0.5 V settles to 50 uV within 40 ns} -body {
    set figures [search vctrl]
    list [dict get $figures status] \
        [expr {[dict get $figures step_offset] <= 50e-6}] \
        [expr {[dict get $figures step_time] - 20e-9 < 40e-9}] \
        [expr {[dict get $figures step_low] > -1e-6}]
} -result {0 1 1 1}

test search-5.2 {run_to ends at its spare whether its stop holds or is passed} -body {
    set figures [search run_to]
    list [dict get $figures status] \
        [expr {abs([dict get $figures held_offset]) < 1e-13}] \
        [expr {abs([dict get $figures passed_offset]) < 1e-13}]
} -result {0 1 1}

test search-6.1 {a curve flattening towards cut-in locks within 1 MHz in three steps} -body {
    set figures [search lock]
    # lock.txt lands in the root
    file delete [file join $root lock.txt]
    list [dict get $figures status] \
        [expr {abs([dict get $figures frequency] - 915e6) < 1e6}] \
        [expr {[dict get $figures steps] <= 2}]
} -result {0 1 1}

cleanupTests
