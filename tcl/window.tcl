# ----------------------------------------------------------------------------
# window.tcl  bench windows checked before they are measured
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval window {
    # VCTRL pin off its source
    variable pin_offset_max 1e-4

    # lock point
    variable lock_target     915e6
    variable lock_offset_max 2e6
}

# validity rule, worst LO Vpp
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

# x3 of a valid window
proc window::x3_frequency {wave from to} {
    valid $wave $from $to
    measure::frequency [measure::column $wave time] \
        [measure::column $wave lo] -from $from -to $to -min_pp 0.05
}

# second half, once both agree
proc window::settled {wave from middle to tolerance} {
    measure::Scalar settled tolerance $tolerance
    if {$tolerance <= 0} {
        error "window::settled: tolerance $tolerance is not positive"
    }
    set first [x3_frequency $wave $from $middle]
    set last  [x3_frequency $wave $middle $to]
    set drift [expr {$last - $first}]
    if {abs($drift) > $tolerance} {
        error [format "window::settled: x3 moves %.1f kHz between the windows\
            at %g and %g s, more than %.1f kHz" [expr {$drift / 1e3}] \
            $from $middle [expr {$tolerance / 1e3}]]
    }
    return $last
}

# A lock more than 2 MHz from 915 MHz fails, so no figure is judged away
# from the lock point.
proc window::lock {path} {
    variable lock_target
    variable lock_offset_max
    set table [measure::read_table $path 1]
    set frequency [lindex [measure::column $table frequency] end]
    measure::Scalar lock frequency $frequency
    if {abs($frequency - $lock_target) > $lock_offset_max} {
        error [format "window::lock: x3 locked at %.3f MHz, more than %.1f MHz\
            from %.1f MHz" [expr {$frequency / 1e6}] \
            [expr {$lock_offset_max / 1e6}] [expr {$lock_target / 1e6}]]
    }
    return $frequency
}

# dict value keyed by voltage
proc window::at {table key} {
    dict for {name value} $table {
        if {abs($name - $key) < 1e-6} {
            return $value
        }
    }
    error "window::at: no point at $key"
}
