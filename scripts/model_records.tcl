#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model_records.tcl  tuning, amplitude and spur records from the model
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/model_records.tcl MODEL_FOLDER OSDI OUT_FOLDER
# MODEL_FOLDER holds the model bench's CORNER folders of a sign-off run, each
# with its model_parameters.txt. The records are operating points of the
# compiled model, read through its operating-point outputs.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model.tcl]
lassign $argv folder osdi out
if {$out eq ""} {
    error "usage: model_records.tcl MODEL_FOLDER OSDI OUT_FOLDER"
}
set osdi [file normalize $osdi]
if {![file isfile $osdi]} {
    error "model_records: no compiled model $osdi"
}
file mkdir $out

set imbalances {0.5 1 2 4 8}

# the model's records need the fitted spurs, which the whole bench alone
# writes
proc read_parameters {path} {
    set parameters [model::read_parameters $path]
    foreach name {spur2_dbc supply_reference band_weight1} {
        if {![dict exists $parameters $name]} {
            error "model_records: $path has no $name"
        }
    }
    return $parameters
}

set corners {}
foreach path [lsort [glob -nocomplain -directory $folder */model_parameters.txt]] {
    set corner [file tail [file dirname $path]]
    if {[string match *model_compare* $corner] || [string match *sample* $corner]} {
        continue
    }
    lappend corners $corner
}
if {![llength $corners]} {
    error "model_records: no CORNER/model_parameters.txt under $folder"
}

foreach corner $corners {
    set parameters [read_parameters [file join $folder $corner model_parameters.txt]]
    set vdd [dict get $parameters supply_reference]
    lassign [model::lock_point $parameters 915e6 $vdd] lock_code lock_vctrl

    # ---------------------------------------------------------------- deck
    set run [file join $out $corner]
    file mkdir $run
    set deck [open [file join $run records.sp] w]
    puts $deck "records: model at every band code and imbalance, $corner"
    puts $deck "vvdd  vdd  0 $vdd"
    puts $deck "vvddd vddd 0 $vdd"
    puts $deck "vvref vref 0 0.6"
    puts $deck "iiref 0 iref 10u"
    puts $deck "ven   en   0 $vdd"
    puts $deck "vhigh high 0 $vdd"
    puts $deck "vctrl vctrl 0 0.5"
    puts $deck "vlock lock 0 $lock_vctrl"
    for {set code 0} {$code < 8} {incr code} {
        set bits [lmap bit {2 1 0} {expr {($code >> $bit) & 1 ? "high" : "0"}}]
        puts $deck "ncode$code vdd vddd 0 vref iref vctrl en $bits lop$code lon$code w0$code model"
    }
    set bits [lmap bit {2 1 0} {expr {($lock_code >> $bit) & 1 ? "high" : "0"}}]
    set index 0
    foreach imbalance $imbalances {
        puts $deck "nspur$index vdd vddd 0 vref iref lock en $bits lops$index lons$index w0s$index model imbalance=$imbalance"
        incr index
    }
    puts $deck [model::card model $parameters]
    puts $deck ".control"
    puts $deck "pre_osdi $osdi"
    puts $deck "set wr_singlescale"
    puts $deck "set wr_vecnames"
    set saves {}
    set columns {}
    for {set code 0} {$code < 8} {incr code} {
        lappend saves @ncode$code\[lo_frequency\] @ncode$code\[amplitude\]
        lappend columns "let f$code = @ncode$code\[lo_frequency\]" \
                        "let a$code = @ncode$code\[amplitude\]"
    }
    puts $deck "save [join $saves]"
    puts $deck "dc vctrl 0 $vdd 0.02"
    puts $deck [join $columns \n]
    puts $deck "wrdata tuning.txt [join [lmap code {0 1 2 3 4 5 6 7} {string cat f$code " " a$code}]]"
    set saves {}
    set index 0
    foreach imbalance $imbalances {
        lappend saves @nspur$index\[spur2\] @nspur$index\[spur4\]
        incr index
    }
    puts $deck "save [join $saves]"
    puts $deck "op"
    set index 0
    foreach imbalance $imbalances {
        puts $deck "let second = @nspur$index\[spur2\]"
        puts $deck "let fourth = @nspur$index\[spur4\]"
        puts $deck "echo $imbalance \$&second \$&fourth >> spurs.txt"
        incr index
    }
    puts $deck ".endc"
    puts $deck ".end"
    close $deck

    set channel [open [file join $run spurs.txt] w]
    puts $channel "imbalance_ff spur2 spur4"
    close $channel
    if {[catch {exec sh -c "cd $run && ngspice -b records.sp > records.log 2>&1"} message]} {
        error "model_records: ngspice failed at $corner: $message, see $run/records.log"
    }

    # ---------------------------------------------------------------- tables
    set table [measure::read_table [file join $run tuning.txt]]
    set vctrl [measure::column $table v-sweep]
    set channel [open [file join $out ${corner}_tuning.txt] w]
    puts $channel "vctrl [join [lmap code {0 1 2 3 4 5 6 7} {string cat f${code}_mhz " " a${code}_mvpp}]]"
    set index 0
    foreach v $vctrl {
        set row [format %.3f $v]
        for {set code 0} {$code < 8} {incr code} {
            append row [format " %.3f %.1f" \
                [expr {[lindex [measure::column $table f$code] $index] / 1e6}] \
                [expr {2e3 * [lindex [measure::column $table a$code] $index]}]]
        }
        puts $channel $row
        incr index
    }
    close $channel

    set spurs [measure::read_table [file join $run spurs.txt] [llength $imbalances]]
    set channel [open [file join $out ${corner}_spurs.txt] w]
    puts $channel "imbalance_ff spur610_dbc spur1220_dbc"
    foreach imbalance [measure::column $spurs imbalance_ff] \
            spur2 [measure::column $spurs spur2] spur4 [measure::column $spurs spur4] {
        puts $channel [format "%s %.2f %.2f" $imbalance \
            [expr {20 * log10($spur2)}] [expr {20 * log10($spur4)}]]
    }
    close $channel

    # summary
    puts [format "%s: lock code %d at VCTRL %.3f V, x3 from %.1f MHz (code 7, 0 V) to %.1f MHz (code 0, VDD)" \
        $corner $lock_code $lock_vctrl [expr {[lindex [measure::column $table f7] 0] / 1e6}] \
        [expr {[lindex [measure::column $table f0] end] / 1e6}]]
}
