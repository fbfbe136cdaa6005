# ----------------------------------------------------------------------------
# window.tcl  bench windows checked before they are measured
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval window {
    # VCTRL pin against its source at a valid window
    variable pin_offset_max 1e-4
}

# Applies the validity rule of the benches to the window from..to of a wave
# table with columns lo and a1b1, and vpin and vsrc where VCTRL was stepped.
# Returns the worst per-cycle LO amplitude in Vpp, or raises an error.
proc window::valid {wave from to} {
    variable pin_offset_max
    set t [measure::column $wave time]
    set lo_pp [measure::amplitude_pp $t [measure::column $wave lo] \
        -from $from -to $to -min_pp 0.01]
    set ring_pp [measure::peak_to_peak $t [measure::column $wave a1b1] \
        -from $from -to $to]
    measure::window_valid $lo_pp $ring_pp

    if {"vpin" in [dict get $wave names]} {
        set offsets {}
        foreach time $t pin [measure::column $wave vpin] \
                source [measure::column $wave vsrc] {
            if {$time >= $from && $time <= $to} {
                lappend offsets [expr {abs($pin - $source)}]
            }
        }
        set offset [measure::worst $offsets -max]
        if {$offset > $pin_offset_max} {
            error [format "window::valid: VCTRL pin %.3f mV off its source\
                in %g..%g s" [expr {$offset * 1e3}] $from $to]
        }
    }
    return $lo_pp
}

# x3 frequency of a valid window, in Hz
proc window::x3_frequency {wave from to} {
    valid $wave $from $to
    measure::frequency [measure::column $wave time] \
        [measure::column $wave lo] -from $from -to $to -min_pp 0.05
}

# value of a dict keyed by voltages, found within 1 uV
proc window::at {table key} {
    dict for {name value} $table {
        if {abs($name - $key) < 1e-6} {
            return $value
        }
    }
    error "window::at: no point at $key"
}
