# ----------------------------------------------------------------------------
# startup_post.tcl  start-up figures from the startup bench
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] .. tcl figures.tcl]
cd $env(SIGNOFF_DIR)

window::lock lock.txt

# ---------------------------------------------------------------- enable
set wave [measure::read_table startup_wave.txt]
set t    [measure::column $wave time]
window::valid $wave [expr {[lindex $t end] - 50e-9}] [lindex $t end]
set release [figures::release $wave]
set enable  [dict get $release enable]
set vcore90 [lindex [measure::crossings $t [measure::column $wave vcore] \
    0.81 rise] 0]

# bias settled within 2%
set ibuf  [measure::column $wave ibuf]
set final [lindex $ibuf end]
set settle $enable
foreach time $t value $ibuf {
    if {abs($value - $final) > 0.02 * abs($final)} {
        set settle $time
    }
}

# figures
puts [format "lo_t90_ns = %.2f" \
    [expr {[figures::envelope_t90 $wave lo $enable 0.01] * 1e9}]]
puts [format "w0_t90_ns = %.2f" \
    [expr {[figures::envelope_t90 $wave w0 $enable 0.05] * 1e9}]]
puts [format "vcore90_ns = %.2f" [expr {($vcore90 - $enable) * 1e9}]]
puts [format "release_ns = %.2f" \
    [expr {([dict get $release release] - $enable) * 1e9}]]
puts [format "a1b1_release_v = %.3f"  [dict get $release a1b1]]
puts [format "vcore_release_v = %.3f" [dict get $release vcore]]
puts [format "bias_settle_ns = %.2f"  [expr {($settle - $enable) * 1e9}]]

# ---------------------------------------------------------------- supply ramps
# t90 from the later supply
set ramp_t90 {}
foreach case {1 2} order {vdd_first vddd_first} {
    set wave [measure::read_table ramp_$case]
    set t    [measure::column $wave time]
    foreach supply {vdd vddd} {
        set start [lindex [measure::column $wave $supply] 0]
        if {$start > 0.1} {
            error [format "%s ramp starts at %.3f V, not from 0 V" \
                [string toupper $supply] $start]
        }
    }
    window::valid $wave [expr {[lindex $t end] - 50e-9}] [lindex $t end]
    set up {}
    foreach supply {vdd vddd} {
        set values [measure::column $wave $supply]
        lappend up [lindex [measure::crossings $t $values \
            [expr {0.9 * [lindex $values end]}] rise] 0]
    }
    set up [measure::worst $up -max]
    set t90 [expr {[figures::envelope_t90 $wave lo $up 0.01] * 1e9}]
    set release [figures::release $wave]
    puts [format "ramp_%s_t90_ns = %.2f" $order $t90]
    puts [format "ramp_%s_vcore_release_v = %.3f" $order \
        [dict get $release vcore]]
    lappend ramp_t90 $t90
}
puts [format "ramp_t90_ns = %.2f" [measure::worst $ramp_t90 -max]]
