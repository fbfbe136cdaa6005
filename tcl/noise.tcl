# ----------------------------------------------------------------------------
# noise.tcl  phase-noise estimate from .noise and the ISF
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval noise {
    variable pi [expr {acos(-1)}]
}

# ---------------------------------------------------------------- argument checks

proc noise::Fail {who message} {
    return -code error -errorcode [list NOISE $who] "noise::$who: $message"
}

proc noise::Scalar {who what value} {
    if {![measure::IsNumber $value]} {
        Fail $who "$what \"$value\" is not a number"
    }
}

proc noise::Positive {who what value} {
    Scalar $who $what $value
    if {$value <= 0} {
        Fail $who "$what must be positive, got $value"
    }
}

proc noise::Numbers {who what values} {
    if {![llength $values]} {
        Fail $who "$what is empty"
    }
    foreach value $values {
        if {![measure::IsNumber $value]} {
            Fail $who "$what holds the non-number \"$value\""
        }
    }
}

proc noise::Mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc noise::rms {values} {
    Numbers rms values $values
    expr {sqrt([Mean [lmap value $values {expr {$value * $value}}]])}
}

# ---------------------------------------------------------------- fourier series

# Trapezoidal Fourier coefficients of v(t) over periods whole periods from
# t_start, with x = 2 pi (t - t_start) / period. Returns
# {a0 a1 b1 a2 b2 ...} for v = a0 + sum(a_k cos kx + b_k sin kx).
proc noise::fourier {t v t_start period periods harmonics} {
    variable pi
    measure::Trace fourier $t $v
    Scalar fourier t_start $t_start
    Positive fourier period $period
    if {![string is integer -strict $periods] || $periods < 1} {
        Fail fourier "periods must be a whole number of at least 1, got\
            \"$periods\""
    }
    if {![string is integer -strict $harmonics] || $harmonics < 1} {
        Fail fourier "harmonics must be a whole number of at least 1, got\
            \"$harmonics\""
    }
    set t_end [expr {$t_start + $periods * $period}]
    if {$t_start < [lindex $t 0] || $t_end > [lindex $t end]} {
        Fail fourier [format "window %.4g..%.4g s lies outside the\
            waveform, %.4g..%.4g s" $t_start $t_end [lindex $t 0] \
            [lindex $t end]]
    }

    # samples of the window, ends interpolated
    set times {}
    set values {}
    set previous_time ""
    foreach time $t value $v {
        if {$previous_time ne "" && $previous_time < $t_start
                && $time > $t_start} {
            lappend times $t_start
            lappend values [expr {$previous_value + ($value - $previous_value)
                * ($t_start - $previous_time) / ($time - $previous_time)}]
        }
        if {$previous_time ne "" && $previous_time < $t_end
                && $time > $t_end} {
            lappend times $t_end
            lappend values [expr {$previous_value + ($value - $previous_value)
                * ($t_end - $previous_time) / ($time - $previous_time)}]
        }
        if {$time >= $t_start && $time <= $t_end} {
            lappend times $time
            lappend values $value
        }
        set previous_time $time
        set previous_value $value
    }

    # The highest harmonic needs more than two samples a cycle, in every
    # period of the window.
    set needed [expr {(2 * $harmonics + 1) * $periods}]
    if {[llength $times] < $needed} {
        Fail fourier "[llength $times] samples over $periods periods,\
            at least $needed are needed for $harmonics harmonics"
    }

    set omega [expr {2 * $pi / $period}]
    set span [expr {$t_end - $t_start}]
    set coefficients {}
    for {set k 0} {$k <= $harmonics} {incr k} {
        set cosine_sum 0.0
        set sine_sum 0.0
        set time0 [lindex $times 0]
        set x0 [expr {$k * $omega * ($time0 - $t_start)}]
        set c0 [expr {[lindex $values 0] * cos($x0)}]
        set s0 [expr {[lindex $values 0] * sin($x0)}]
        foreach time1 [lrange $times 1 end] value1 [lrange $values 1 end] {
            set x1 [expr {$k * $omega * ($time1 - $t_start)}]
            set c1 [expr {$value1 * cos($x1)}]
            set s1 [expr {$value1 * sin($x1)}]
            set step [expr {$time1 - $time0}]
            set cosine_sum [expr {$cosine_sum + 0.5 * $step * ($c0 + $c1)}]
            set sine_sum [expr {$sine_sum + 0.5 * $step * ($s0 + $s1)}]
            set time0 $time1
            set c0 $c1
            set s0 $s1
        }
        if {$k == 0} {
            lappend coefficients [expr {$cosine_sum / $span}]
        } else {
            lappend coefficients [expr {2 * $cosine_sum / $span}] \
                [expr {2 * $sine_sum / $span}]
        }
    }
    return $coefficients
}

# value or x-derivative of a series, order 0 to 2
proc noise::series {coefficients x {order 0}} {
    Numbers series coefficients $coefficients
    if {[llength $coefficients] % 2 != 1} {
        Fail series "a series holds a0 and pairs a_k b_k, got\
            [llength $coefficients] numbers"
    }
    Scalar series x $x
    if {$order ni {0 1 2}} {
        Fail series "order must be 0, 1 or 2, got \"$order\""
    }
    set sum [expr {$order == 0 ? [lindex $coefficients 0] : 0.0}]
    set k 0
    foreach {a b} [lrange $coefficients 1 end] {
        incr k
        switch $order {
            0 {set sum [expr {$sum + $a * cos($k * $x) + $b * sin($k * $x)}]}
            1 {set sum [expr {$sum + $k * (-$a * sin($k * $x)
                                           + $b * cos($k * $x))}]}
            2 {set sum [expr {$sum - $k * $k * ($a * cos($k * $x)
                                                + $b * sin($k * $x))}]}
        }
    }
    return $sum
}

# phases evenly over one cycle, from 0
proc noise::phases {count} {
    variable pi
    if {![string is integer -strict $count] || $count < 4} {
        Fail phases "count must be a whole number of at least 4, got\
            \"$count\""
    }
    set phases {}
    for {set k 0} {$k < $count} {incr k} {
        lappend phases [expr {2 * $pi * $k / $count}]
    }
    return $phases
}

# half the peak-to-peak at the given phases
proc noise::amplitude {coefficients phases} {
    set values [lmap x $phases {series $coefficients $x}]
    expr {([tcl::mathfunc::max {*}$values]
           - [tcl::mathfunc::min {*}$values]) / 2.0}
}

# ---------------------------------------------------------------- impulse sensitivity

# Tangent projection of a kick onto the trajectory of the state. Velocities
# holds, for each state coordinate, its derivative in x at every phase, and
# weights the charge per volt of that coordinate at every phase. Returns, for
# each coordinate, the phase shift per unit of charge,
#   h_n(x) = v'_n(x) / sum_m C_m(x) v'_m(x)^2.
# With the state (f, f') of one waveform and unit weights this is the
# waveform approximation Gamma = f' / (f'^2 + f''^2) of Hajimiri and Lee.
proc noise::projection {velocities weights} {
    if {[llength $velocities] < 1
            || [llength $velocities] != [llength $weights]} {
        Fail projection "[llength $velocities] coordinates of velocity and\
            [llength $weights] of weight"
    }
    set count [llength [lindex $velocities 0]]
    foreach velocity $velocities weight $weights {
        Numbers projection velocity $velocity
        Numbers projection weight $weight
        if {[llength $velocity] != $count || [llength $weight] != $count} {
            Fail projection "every coordinate needs $count phases"
        }
        foreach value $weight {
            if {$value <= 0} {
                Fail projection "weight $value is not positive"
            }
        }
    }

    set speeds {}
    for {set k 0} {$k < $count} {incr k} {
        set sum 0.0
        foreach velocity $velocities weight $weights {
            set sum [expr {$sum + [lindex $weight $k]
                           * [lindex $velocity $k] ** 2}]
        }
        if {$sum <= 0} {
            Fail projection "the state stands still at phase $k"
        }
        lappend speeds $sum
    }
    lmap velocity $velocities {
        lmap value $velocity speed $speeds {expr {$value / $speed}}
    }
}

# ---------------------------------------------------------------- phase noise

# cycle mean of h^2 S, white density S in A^2/Hz
proc noise::white {sensitivity density} {
    Pairs white $sensitivity $density
    Mean [lmap h $sensitivity s $density {expr {$h * $h * $s}}]
}

# (Cycle mean of h sqrt(S))^2 for the flicker noise of one device, whose
# slow noise is the same at every phase and only its size follows the bias.
proc noise::flicker {sensitivity density} {
    Pairs flicker $sensitivity $density
    expr {[Mean [lmap h $sensitivity s $density {expr {$h * sqrt($s)}}]] ** 2}
}

proc noise::Pairs {who sensitivity density} {
    Numbers $who sensitivity $sensitivity
    Numbers $who density $density
    if {[llength $sensitivity] != [llength $density]} {
        Fail $who "[llength $sensitivity] sensitivities and\
            [llength $density] densities"
    }
    foreach value $density {
        if {$value < 0} {
            Fail $who "density $value is negative"
        }
    }
}

# L = S_phi / 2 with S_phi = sum / (2 pi offset)^2, in dBc/Hz. Sum is the
# ISF-weighted noise in (rad/s)^2/Hz from white and flicker.
proc noise::phase_noise_dbc {sum offset} {
    variable pi
    Scalar phase_noise_dbc sum $sum
    Positive phase_noise_dbc offset $offset
    if {$sum <= 0} {
        Fail phase_noise_dbc "the weighted noise must be positive, got $sum"
    }
    expr {10 * log10($sum / (2 * (2 * $pi * $offset) ** 2))}
}

# L = dev^2 / (2 offset^2) for frequency noise dev in Hz/sqrt(Hz)
proc noise::fm_dbc {deviation offset} {
    Scalar fm_dbc deviation $deviation
    Positive fm_dbc offset $offset
    if {$deviation == 0} {
        Fail fm_dbc "the frequency noise is zero"
    }
    expr {10 * log10($deviation ** 2 / (2.0 * $offset ** 2))}
}

# x3 carries three times the ring phase
proc noise::x3_dbc {dbc} {
    Scalar x3_dbc dbc $dbc
    expr {$dbc + 20 * log10(3)}
}

proc noise::sum_dbc {args} {
    Numbers sum_dbc terms $args
    expr {10 * log10([tcl::mathop::+ {*}[lmap term $args {
        expr {10 ** ($term / 10.0)}}]])}
}

# FOM = L - 20 log10(f / 1 MHz) + 10 log10(P / 1 mW)
proc noise::fom_db {dbc frequency power} {
    Scalar fom_db dbc $dbc
    Positive fom_db frequency $frequency
    Positive fom_db power $power
    expr {$dbc - 20 * log10($frequency / 1e6) + 10 * log10($power / 1e-3)}
}

proc noise::sensitivity {base stepped step} {
    Scalar sensitivity base $base
    Scalar sensitivity stepped $stepped
    Scalar sensitivity step $step
    if {$step == 0} {
        Fail sensitivity "the step is zero"
    }
    expr {($stepped - $base) / double($step)}
}

# ---------------------------------------------------------------- noise tables

# wrdata densities at the given frequencies, squared, by column
proc noise::read_densities {path frequencies} {
    set table [measure::read_table $path [llength $frequencies]]
    set read [measure::column $table frequency]
    if {[llength $read] != [llength $frequencies]} {
        Fail read_densities "\"$path\" has [llength $read] frequencies,\
            [llength $frequencies] were asked for"
    }
    foreach value $read expected $frequencies {
        if {abs($value - $expected) > 1e-6 * abs($expected)} {
            Fail read_densities "\"$path\" holds $value Hz where $expected Hz\
                was asked for"
        }
    }
    set densities {}
    foreach name [lrange [dict get $table names] 1 end] {
        dict set densities $name [lmap value [measure::column $table $name] {
            expr {$value * $value}}]
    }
    return $densities
}

# ----------------------------------------------------------------------------
# Lock point
# ----------------------------------------------------------------------------

# Band code and tuning voltage predicted to put x3 at target, from x3 and
# its slope at one point, with x3 going as 1 / (1 + ratio code) across the
# codes. The code whose voltage lies nearest the middle of range wins; with
# none inside, the nearest code and the voltage clamped to range.
proc noise::lock_guess {f3 slope code tune target ratio range} {
    foreach {what value} [list f3 $f3 slope $slope tune $tune target $target \
            ratio $ratio] {
        Scalar lock_guess $what $value
    }
    Positive lock_guess f3 $f3
    Positive lock_guess slope $slope
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        Fail lock_guess "band code \"$code\" is not 0 to 7"
    }
    lassign $range low high
    set middle [expr {($low + $high) / 2.0}]
    set best ""
    set nearest ""
    for {set candidate 0} {$candidate < 8} {incr candidate} {
        set predicted [expr {$f3 * (1 + $ratio * $code) / (1 + $ratio * $candidate)}]
        set voltage [expr {$tune + ($target - $predicted) / ($slope * $predicted / $f3)}]
        if {$voltage >= $low && $voltage <= $high} {
            if {$best eq "" || abs($voltage - $middle) < abs([lindex $best 1] - $middle)} {
                set best [list $candidate $voltage]
            }
        }
        set miss [expr {abs($predicted - $target)}]
        if {$nearest eq "" || $miss < [lindex $nearest 2]} {
            set nearest [list $candidate [expr {min(max($voltage, $low), $high)}] $miss]
        }
    }
    if {$best ne ""} {
        return $best
    }
    lrange $nearest 0 1
}
