# ----------------------------------------------------------------------------
# startup_post.tcl  start-up figures from the startup bench
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] .. tcl window.tcl]
cd $env(SIGNOFF_DIR)

# Envelope of per-cycle amplitudes and its final value, the mean over the
# last 50 ns, which must itself be a valid window.
proc envelope_t90 {wave signal t_start min_pp} {
    set t [measure::column $wave time]
    set late [expr {[lindex $t end] - 50e-9}]
    set cycles [measure::cycle_pp $t [measure::column $wave $signal] \
        -from $t_start -min_pp $min_pp]
    set final [measure::amplitude_pp $t [measure::column $wave $signal] \
        -from $late -min_pp $min_pp -mean]
    measure::t90 [dict get $cycles times] [dict get $cycles amplitudes] \
        $t_start $final
}

# enable from cold
set wave [measure::read_table startup_wave.txt]
set t    [measure::column $wave time]
window::valid $wave [expr {[lindex $t end] - 50e-9}] [lindex $t end]
set vdd     [measure::worst [measure::column $wave en] -max]
set enable  [lindex [measure::crossings $t [measure::column $wave en] \
    [expr {$vdd / 2}] rise] 0]
set release [lindex [measure::crossings $t [measure::column $wave run] \
    [expr {$vdd / 2}] fall] 0]
set vcore90 [lindex [measure::crossings $t [measure::column $wave vcore] \
    0.81 rise] 0]

# VCORE and the ring difference just before release
set index [lsearch -bisect -real $t $release]
set a1b1_release  [lindex [measure::column $wave a1b1] $index]
set vcore_release [lindex [measure::column $wave vcore] $index]

# bias settled: the buffer's mirror node within 2% of its final value
set ibuf  [measure::column $wave ibuf]
set final [lindex $ibuf end]
set settle $enable
foreach time $t value $ibuf {
    if {abs($value - $final) > 0.02 * abs($final)} {
        set settle $time
    }
}

puts [format "lo_t90_ns = %.2f"      [expr {[envelope_t90 $wave lo $enable 0.01] * 1e9}]]
puts [format "w0_t90_ns = %.2f"      [expr {[envelope_t90 $wave w0 $enable 0.05] * 1e9}]]
puts [format "vcore90_ns = %.2f"     [expr {($vcore90 - $enable) * 1e9}]]
puts [format "release_ns = %.2f"     [expr {($release - $enable) * 1e9}]]
puts [format "a1b1_release_v = %.3f" $a1b1_release]
puts [format "vcore_release_v = %.3f" $vcore_release]
puts [format "bias_settle_ns = %.2f" [expr {($settle - $enable) * 1e9}]]

# VDD ramp with EN high, timed from VDD at 90%
set wave [measure::read_table ramp_wave.txt]
set t    [measure::column $wave time]
window::valid $wave [expr {[lindex $t end] - 50e-9}] [lindex $t end]
set supply [measure::column $wave vdd]
set up [lindex [measure::crossings $t $supply \
    [expr {0.9 * [lindex $supply end]}] rise] 0]
puts [format "ramp_t90_ns = %.2f" [expr {[envelope_t90 $wave lo $up 0.01] * 1e9}]]
