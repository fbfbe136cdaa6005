# ----------------------------------------------------------------------------
# build.test  netlist build fails cleanly
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# scratch copy of the sources
proc scratch {} {
    global root
    set dir [makeDirectory build_scratch]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $root Makefile] [file join $root xschem] $dir
    return $dir
}

proc make_in {dir args} {
    set code [catch {exec make -s -C $dir {*}$args 2>@1} output]
    list $code $output
}

# ---------------------------------------------------------------- kit

test kit-1.1 {an empty PDK_ROOT stops the build and names it} -body {
    set dir [scratch]
    lassign [make_in $dir build PDK_ROOT=] code output
    list $code [string match "*PDK_ROOT is empty*" $output] \
        [llength [glob -nocomplain [file join $dir build netlist *.spice]]]
} -result {1 1 0}

test kit-1.2 {a wrong kit path is printed} -body {
    set dir [scratch]
    lassign [make_in $dir build PDK_ROOT=/nokit] code output
    list $code [string match "*PDK_ROOT=/nokit*" $output]
} -result {1 1}

# ---------------------------------------------------------------- netlist

test netlist-1.1 {a missing symbol leaves no netlist} -body {
    set dir [scratch]
    set sheet [file join $dir xschem bias.sch]
    set channel [open $sheet]
    set text [read $channel]
    close $channel
    set channel [open $sheet w]
    puts -nonewline $channel [regsub {sg13g2_pr/sg13_lv_pmos.sym} $text {sg13g2_pr/nosymbol.sym}]
    close $channel
    lassign [make_in $dir build/netlist/bias.spice] code output
    list $code [file exists [file join $dir build netlist bias.spice]]
} -result {1 0}

test netlist-1.2 {a clean sheet gives its netlist} -body {
    set dir [scratch]
    lassign [make_in $dir build/netlist/bias.spice] code output
    list $code [file exists [file join $dir build netlist bias.spice]]
} -result {0 1}

removeDirectory build_scratch
cleanupTests
