# ----------------------------------------------------------------------------
# summary.tcl  labelled lo bench figures with the corner's conditions
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] measure.tcl]

lassign $argv run bench corner
if {$corner eq ""} {
    puts stderr "usage: summary.tcl RUN_FOLDER BENCH CORNER"
    exit 2
}

# ---------------------------------------------------------------- corner
proc corner_conditions {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach block [lrange [split [string map {{[[corner]]} \x01} $text] \x01] 1 end] {
        set fields {}
        foreach key {name process vdd temp} {
            if {[regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?" $block - value]} {
                dict set fields $key $value
            }
        }
        if {[dict exists $fields name] && [dict get $fields name] eq $name} {
            regexp {vddd\s*=\s*([0-9.]+)} $block - vddd
            dict set fields vddd $vddd
            return $fields
        }
    }
    error "summary: no corner \"$name\" in $path"
}

# ---------------------------------------------------------------- figures
# figures from run.log and post.log
proc run_figures {folder} {
    set figures {}
    foreach name {run.log post.log} {
        set path [file join $folder $name]
        if {![file isfile $path]} {
            error "summary: no $name in $folder"
        }
        set channel [open $path r]
        foreach line [split [read $channel] \n] {
            if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line - name value]
                    && [measure::IsNumber $value]} {
                dict set figures $name $value
            }
        }
        close $channel
    }
    return $figures
}

set folder     [file join $run spec $bench $corner]
set conditions [corner_conditions signoff/liatrio.limits.toml $corner]
set figures    [run_figures $folder]
foreach name {lock_code lock_vctrl_v lock_mhz ratio amplitude_mvpp
              spur610_dbc spur1220_dbc idd_ma duty_pct} {
    if {![dict exists $figures $name]} {
        puts stderr "summary: the run printed no $name, see $folder"
        exit 1
    }
}

# ---------------------------------------------------------------- table
set rows [list \
    "Corner"            [format "%s: %s, VDD %.2f V, VDDD %.2f V, %s C" $corner \
        [dict get $conditions process] [dict get $conditions vdd] \
        [dict get $conditions vddd] [dict get $conditions temp]] \
    "Netlist"           "ring and band bank extracted, other cells schematic, nominal devices" \
    "Lock point"        [format "band code %d, VCTRL %.3f V" \
        [expr {int([dict get $figures lock_code])}] [dict get $figures lock_vctrl_v]] \
    "x3 frequency"      [format "%.3f MHz" [dict get $figures lock_mhz]] \
    "x3 / w0 ratio"     [format "%.5f" [dict get $figures ratio]] \
    "x3 amplitude"      [format "%.1f mVpp differential, 150 fF load and 50 fF route per side" \
        [dict get $figures amplitude_mvpp]] \
    "Spur at 2 f0"      [format "%.1f dBc, nominal" [dict get $figures spur610_dbc]] \
    "Spur at 4 f0"      [format "%.1f dBc, nominal" [dict get $figures spur1220_dbc]] \
    "Supply current"    [format "%.3f mA, VDD and VDDD" [dict get $figures idd_ma]] \
    "w0 duty"           [format "%.1f %%" [dict get $figures duty_pct]]]

puts ""
foreach {label value} $rows {
    puts [format "  %-16s %s" $label $value]
}
puts ""
puts "  The spurs above come from nominal devices. The signed-off spur rows"
puts "  (spur_610, spur_1220) take the worst of 20 fixed-seed mismatch samples"
puts "  at typ in the full sign-off run."
