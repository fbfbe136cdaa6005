# ----------------------------------------------------------------------------
# rules.test  layout rule script on layouts drawn at test time
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout rules.tcl]

set scratch [makeDirectory rules_layouts]
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# boxes in um to GDS
proc draw {name boxes} {
    global scratch magicrc
    set script [file join $scratch $name.tcl]
    set out [open $script w]
    puts $out "load $name"
    foreach box $boxes {
        lassign $box layer llx lly urx ury
        puts $out "box values ${llx}um ${lly}um ${urx}um ${ury}um"
        puts $out "paint $layer"
    }
    puts $out "gds write [file join $scratch $name.gds]"
    puts $out "quit -noprompt"
    close $out
    exec magic -dnull -noconsole -rcfile $magicrc $script >/dev/null 2>@1
    return [file join $scratch $name.gds]
}

# one rule, others at zero
proc only {gds rule} {
    set counts [rules::count $gds]
    dict for {name number} $counts {
        if {$name ne $rule && $number != 0} {
            return "$name $number"
        }
    }
    dict get $counts $rule
}

# two parallel lines
proc pair {layer width narrow space run} {
    set top [expr {$width + $space}]
    list [list $layer 0 0 $run $width] \
         [list $layer 0 $top $run [expr {$top + $narrow}]]
}

# ---------------------------------------------------------------- Metal1
test m1-past {0.5 um line, 0.21 um space over 2 um} -body {
    only [draw m1_past [pair metal1 0.5 0.2 0.21 2]] M1.wide
} -result 1

test m1-inside {0.5 um line, 0.22 um space over 2 um} -body {
    only [draw m1_inside [pair metal1 0.5 0.2 0.22 2]] M1.wide
} -result 0

test m1-not-wide {0.3 um line is not wide} -body {
    only [draw m1_narrow [pair metal1 0.3 0.2 0.21 2]] M1.wide
} -result 0

test m1-short-run {run of 0.9 um is not judged} -body {
    set boxes [list {metal1 0 0 2 0.5} {metal1 0 0.71 0.9 0.91}]
    only [draw m1_short $boxes] M1.wide
} -result 0

# ---------------------------------------------------------------- Metal2 to 5
test m3-past {0.5 um Metal3 line, 0.235 um space} -body {
    only [draw m3_past [pair metal3 0.5 0.2 0.235 2]] M3.wide
} -result 1

test m3-inside {0.5 um Metal3 line, 0.24 um space} -body {
    only [draw m3_inside [pair metal3 0.5 0.2 0.24 2]] M3.wide
} -result 0

test m2-wide10-past {11 um Metal2 plate, 0.55 um space over 11 um} -body {
    only [draw m2_w10_past [pair metal2 11 0.5 0.55 11]] M2.wide10
} -result 1

test m2-wide10-inside {11 um Metal2 plate, 0.6 um space over 11 um} -body {
    only [draw m2_w10_inside [pair metal2 11 0.5 0.6 11]] M2.wide10
} -result 0

# ---------------------------------------------------------------- TopMetal2
test tm2-past {6 um TopMetal2, 4.95 um space over 51 um} -body {
    only [draw tm2_past [pair metal7 6 2 4.95 51]] TM2.wide
} -result 1

test tm2-inside {6 um TopMetal2, 5 um space over 51 um} -body {
    only [draw tm2_inside [pair metal7 6 2 5 51]] TM2.wide
} -result 0

# ---------------------------------------------------------------- LU.b
test lub-past {N+ reaching 20.5 um from the tie} -body {
    set boxes [list {ptap 0 0 1 1} {ndiff 10 0 21.5 1}]
    only [draw lub_past $boxes] LU.b
} -result 1

test lub-inside {N+ reaching 19.5 um from the tie} -body {
    set boxes [list {ptap 0 0 1 1} {ndiff 10 0 20.5 1}]
    only [draw lub_inside $boxes] LU.b
} -result 0

test lub-in-well {N+ inside NWell is not judged} -body {
    set boxes [list {ptap 0 0 1 1} {nwell 28 -1 33 2} {ndiff 29 0 32 1}]
    only [draw lub_well $boxes] LU.b
} -result 0

# ---------------------------------------------------------------- bad input
test missing-layout {a missing GDS fails} -body {
    rules::count [file join $scratch none.gds]
} -returnCodes error -match glob -result {rules: no layout*}

test garbled-layout {a file that is no GDS fails} -body {
    set path [makeFile "not a layout" garbled.gds $scratch]
    rules::count $path
} -returnCodes error -match glob -result {rules:*}

cleanupTests
