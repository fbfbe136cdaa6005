#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# rules.tcl  runs rules.drc on drawn cells and judges them
# ----------------------------------------------------------------------------

namespace eval rules {
    variable deck  [file join [file dirname [file normalize [info script]]] rules.drc]
    variable names {LU.b M1.wide M2.wide M3.wide M4.wide M5.wide
                    M1.wide10 M2.wide10 M3.wide10 M4.wide10 M5.wide10 TM2.wide}
}

# Any output other than one count per rule and the closing line is an
# error, so a crashed deck cannot pass.
proc rules::count {gds {report ""}} {
    variable deck
    variable names
    if {![file readable $gds]} {
        error "rules: no layout $gds"
    }
    set command [list klayout -b -r $deck -rd input=[file normalize $gds]]
    if {$report ne ""} {
        lappend command -rd report=[file normalize $report]
    }
    if {[catch {exec {*}$command 2>@1} output]} {
        error "rules: klayout failed on $gds: $output"
    }

    set counts [dict create]
    set closed 0
    foreach line [split [string trim $output] \n] {
        if {$line eq "rules checked"} {
            set closed 1
        } elseif {[regexp {^(\S+) (\d+)$} $line -> name number]
                  && $name in $names && ![dict exists $counts $name]} {
            dict set counts $name $number
        } else {
            error "rules: unexpected line from the deck on $gds: $line"
        }
    }
    if {!$closed} {
        error "rules: the deck did not finish on $gds"
    }
    foreach name $names {
        if {![dict exists $counts $name]} {
            error "rules: no count for $name on $gds"
        }
    }
    return $counts
}

# ---------------------------------------------------------------- command
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc == 0} {
        puts stderr "usage: rules.tcl CELL.gds ..."
        exit 2
    }
    set failed 0
    foreach gds $argv {
        set report [file rootname $gds].rules.lyrdb
        if {[catch {rules::count $gds $report} counts]} {
            puts stderr $counts
            exit 1
        }
        dict for {name number} $counts {
            puts [format "%-24s %-10s %s" [file tail $gds] $name $number]
            if {$number > 0} {
                set failed 1
            }
        }
    }
    if {$failed} {
        puts "layout rules: violations found"
        exit 1
    }
    puts "layout rules: clean"
}
