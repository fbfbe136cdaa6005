# ----------------------------------------------------------------------------
# spread.test  known-answer tests of the mismatch spread
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl spread.tcl]

proc within {expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}
customMatch within within

# bench folder of sample logs
proc bench {name logs} {
    set bench [makeDirectory $name]
    set number 0
    foreach text $logs {
        incr number
        set folder [file join $bench typ_sample_$number]
        file mkdir $folder
        set channel [open [file join $folder run.log] w]
        puts $channel $text
        close $channel
    }
    return $bench
}

# ---------------------------------------------------------------- known answers

# 2, 4, 4, 4, 5, 5, 7, 9 has mean 5 and sample sigma sqrt(32 / 7)
set eight {{1 2} {2 4} {3 4} {4 4} {5 5} {6 5} {7 7} {8 9}}

test spread-1.1 {mean of a known set} -body {
    dict get [spread::summary $eight max] mean
} -result 5.0

test spread-1.2 {sample sigma, not population sigma} -body {
    dict get [spread::summary $eight max] sigma
} -match within -result [list [expr {sqrt(32.0 / 7)}] 1e-12]

test spread-1.3 {least and greatest} -body {
    set result [spread::summary $eight max]
    list [dict get $result least] [dict get $result greatest]
} -result {2 9}

# ---------------------------------------------------------------- worst sample

test spread-2.1 {max worst, rising order} -body {
    dict get [spread::summary {{1 -45} {2 -38} {3 -41}} max] sample
} -result 2

test spread-2.2 {max worst, falling order} -body {
    dict get [spread::summary {{1 -38} {2 -45} {3 -41}} max] sample
} -result 1

test spread-2.3 {min worst picks the lowest} -body {
    set result [spread::summary {{1 0.86} {2 0.84} {3 0.87}} min]
    list [dict get $result sample] [dict get $result worst]
} -result {2 0.84}

test spread-2.4 {centre worst, below the centre} -body {
    dict get [spread::summary {{1 51} {2 47} {3 49.5}} 50] sample
} -result 2

test spread-2.5 {centre worst, above the centre} -body {
    dict get [spread::summary {{1 47.5} {2 53} {3 49.5}} 50] sample
} -result 2

# ---------------------------------------------------------------- sample folders

test spread-3.1 {figures read from every sample, in sample order} -body {
    set samples [spread::samples [bench ordered \
        {"duty_pct = 49.0" "duty_pct = 51.5" "x = 1\nduty_pct = 50.2"}]]
    spread::collect $samples duty_pct
} -result {{1 49.0} {2 51.5} {3 50.2}}

test spread-3.2 {samples 2 and 10 sort as numbers} -body {
    set logs {}
    for {set number 1} {$number <= 10} {incr number} {
        lappend logs "f = $number"
    }
    lmap pair [spread::collect [spread::samples [bench ten $logs]] f] {
        lindex $pair 1
    }
} -result {1 2 3 4 5 6 7 8 9 10}

# ---------------------------------------------------------------- missing or garbled input

test spread-4.1 {a sample without the figure fails} -body {
    spread::collect [spread::samples [bench missing \
        {"duty_pct = 49.0" "duty_pct = failed"}]] duty_pct
} -returnCodes error -match glob -result {*sample 2 printed no duty_pct*}

test spread-4.2 {a folder without samples fails} -body {
    spread::samples [makeDirectory empty_bench]
} -returnCodes error -match glob -result {*no sample folders*}

test spread-4.3 {a garbled value fails} -body {
    spread::summary {{1 0.8} {2 nan}} min
} -returnCodes error -match glob -result {*not a sample and a number*}

test spread-4.4 {one sample gives no spread} -body {
    spread::summary {{1 0.8}} min
} -returnCodes error -match glob -result {*at least 2 samples*}

test spread-4.5 {an unknown worst fails} -body {
    spread::summary {{1 0.8} {2 0.9}} lowest
} -returnCodes error -match glob -result {*not min, max or a centre*}

test spread-4.6 {a sample folder with no log fails} -body {
    set bench [makeDirectory nolog]
    file mkdir [file join $bench typ_sample_1]
    spread::figures [file join $bench typ_sample_1]
} -returnCodes error -match glob -result {*no run.log or post.log*}

cleanupTests
