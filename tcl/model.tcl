# ----------------------------------------------------------------------------
# model.tcl  model equations and their fits from block runs
# ----------------------------------------------------------------------------
# The equations are those of model/liatrio.va, in SI units, with the
# parameters in a dict under the Verilog-A names.

package require Tcl 8.6
package provide model 1.0
source [file join [file dirname [file normalize [info script]]] fit.tcl]

namespace eval model {}

proc model::Fail {who message} {
    return -code error -errorcode [list MODEL $who] "model::$who: $message"
}

proc model::Get {who parameters names} {
    set values {}
    foreach name $names {
        if {![dict exists $parameters $name]} {
            Fail $who "no parameter $name"
        }
        lappend values [dict get $parameters $name]
    }
    return $values
}

# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------

# tuning current of the bias block's converter, offset and limit
proc model::tuning_current {parameters vctrl vdd} {
    lassign [Get tuning_current $parameters {converter_gain converter_threshold \
        converter_knee limit_current limit_order offset_current current_line \
        supply_reference}] gain threshold knee limit order offset line reference
    set argument [expr {($vctrl - $threshold) / $knee}]
    if {$argument > 40} {
        set drive [expr {$gain * $knee * $argument}]
    } else {
        set drive [expr {$gain * $knee * log(1.0 + exp($argument))}]
    }
    set converter [expr {$drive / (1.0 + ($drive / $limit) ** $order) ** (1.0 / $order)}]
    expr {($offset + $converter) * (1.0 + $line * ($vdd - $reference))}
}

proc model::core_voltage {parameters vdd} {
    lassign [Get core_voltage $parameters {core_reference_voltage core_line \
        supply_reference}] core line reference
    expr {$core + $line * ($vdd - $reference)}
}

# band capacitance in units of bit 0
proc model::band {parameters code} {
    lassign [Get band $parameters {band_weight1 band_weight2}] weight1 weight2
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        Fail band "band code \"$code\" is not 0 to 7"
    }
    expr {($code & 1) + $weight1 * (($code >> 1) & 1) + $weight2 * (($code >> 2) & 1)}
}

proc model::free_frequency {parameters current code core} {
    lassign [Get free_frequency $parameters {ring_frequency0 ring_slope \
        ring_curvature band_unit core_gain core_fit_voltage}] \
        f0 slope curvature unit core_gain core_fit
    set band [band $parameters $code]
    expr {($f0 + $slope * $current + $curvature * $current * $current) \
        / (1.0 + $unit * $band) * (1.0 + $core_gain * ($core - $core_fit))}
}

# x3 frequency with the tank's pull, by the Newton steps of the model
proc model::x3_frequency {parameters current code core} {
    lassign [Get x3_frequency $parameters {pull pull_slope tank_frequency \
        tank_q}] pull pull_slope tank q
    set free [free_frequency $parameters $current $code $core]
    set strength [expr {$pull * (1.0 + $pull_slope * $current)}]
    set frequency $free
    for {set step 0} {$step < 8} {incr step} {
        set x [expr {2.0 * $q * ($frequency - $tank) / $tank}]
        set residual [expr {$frequency - $free + $strength * $x / (1.0 + $x * $x)}]
        set slope [expr {1.0 + $strength * 2.0 * $q / $tank \
            * (1.0 - $x * $x) / (1.0 + $x * $x) ** 2}]
        set frequency [expr {$frequency - $residual / max($slope, 0.2)}]
    }
    return $frequency
}

# whole chain from the pins
proc model::frequency {parameters vctrl code vdd} {
    set current [tuning_current $parameters $vctrl $vdd]
    x3_frequency $parameters $current $code [core_voltage $parameters $vdd]
}

# differential peak amplitude at the mixer load
proc model::amplitude {parameters frequency current} {
    lassign [Get amplitude $parameters {amplitude_peak amplitude_slope \
        amplitude_current amplitude_q amplitude_frequency}] \
        peak slope reference q centre
    set detune [expr {2.0 * $q * ($frequency - $centre) / $centre}]
    expr {$peak * (1.0 + $slope * ($current - $reference)) / sqrt(1.0 + $detune ** 2)}
}

# smallest fall of x3 from each code to the next, in percent
proc model::band_step_min {parameters vctrl vdd} {
    set steps {}
    set previous [frequency $parameters $vctrl 0 $vdd]
    for {set code 1} {$code < 8} {incr code} {
        set frequency [frequency $parameters $vctrl $code $vdd]
        lappend steps [expr {100.0 * ($previous - $frequency) / $previous}]
        set previous $frequency
    }
    tcl::mathfunc::min {*}$steps
}

# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

# Converter from a .dc sweep of VCTRL at the reference supply, fitted in uA
proc model::ConverterResiduals {vctrl current parameters} {
    lassign $parameters offset gain threshold knee limit order
    if {$knee <= 0 || $limit <= 0 || $order < 0.5 || $gain <= 0} {
        Fail fit_converter "parameters left their range: $parameters"
    }
    set trial [dict create converter_gain [expr {$gain * 1e-6}] \
        converter_threshold $threshold converter_knee $knee \
        limit_current [expr {$limit * 1e-6}] limit_order $order \
        offset_current [expr {$offset * 1e-6}] current_line 0 supply_reference 0]
    set residuals {}
    foreach v $vctrl i $current {
        lappend residuals [expr {1e6 * ([tuning_current $trial $v 0] - $i)}]
    }
    return $residuals
}

proc model::fit_converter {vctrl current} {
    fit::Numbers fit_converter vctrl $vctrl
    fit::Numbers fit_converter current $current
    if {[llength $vctrl] != [llength $current] || [llength $vctrl] < 8} {
        Fail fit_converter "needs at least 8 points in equal lists"
    }
    set low  [expr {1e6 * [tcl::mathfunc::min {*}$current]}]
    set high [expr {1e6 * [tcl::mathfunc::max {*}$current]}]
    if {$high - $low < 1.0} {
        Fail fit_converter "the current moves only [expr {$high - $low}] uA"
    }

    # start: threshold where a tenth of the span is reached, steepest slope
    set slope 0.0
    set threshold [lindex $vctrl 0]
    foreach v0 [lrange $vctrl 0 end-1] v1 [lrange $vctrl 1 end] \
            i0 [lrange $current 0 end-1] i1 [lrange $current 1 end] {
        set slope [expr {max($slope, 1e6 * ($i1 - $i0) / ($v1 - $v0))}]
        if {1e6 * $i0 < $low + 0.1 * ($high - $low)} {
            set threshold $v0
        }
    }
    set start [list $low $slope $threshold 0.05 [expr {$high - $low}] 4.0]
    set result [fit::levenberg [list model::ConverterResiduals $vctrl $current] $start]
    lassign [dict get $result parameters] offset gain threshold knee limit order
    set worst 0.0
    foreach r [ConverterResiduals $vctrl $current [dict get $result parameters]] {
        set worst [expr {max($worst, abs($r))}]
    }
    dict create offset_current [expr {$offset * 1e-6}] \
        converter_gain [expr {$gain * 1e-6}] converter_threshold $threshold \
        converter_knee $knee limit_current [expr {$limit * 1e-6}] \
        limit_order $order converter_worst_ua $worst
}

# Ring and tank from core runs, each point {current code frequency}, fitted
# in MHz and uA as relative errors
proc model::RingTrial {parameters} {
    lassign $parameters f0 slope curvature unit weight1 weight2 pull pull_slope tank q
    if {$tank <= 0 || $q <= 0.1 || $unit <= -0.5} {
        Fail fit_ring "parameters left their range: $parameters"
    }
    dict create ring_frequency0 [expr {$f0 * 1e6}] ring_slope [expr {$slope * 1e12}] \
        ring_curvature [expr {$curvature * 1e18}] band_unit $unit \
        band_weight1 $weight1 band_weight2 $weight2 pull [expr {$pull * 1e6}] \
        pull_slope [expr {$pull_slope * 1e6}] tank_frequency [expr {$tank * 1e6}] \
        tank_q $q core_gain 0 core_fit_voltage 0
}

proc model::RingResiduals {points parameters} {
    set trial [RingTrial $parameters]
    set residuals {}
    foreach point $points {
        lassign $point current code frequency
        lappend residuals [expr {([x3_frequency $trial $current $code 0] \
            - $frequency) / $frequency}]
    }
    return $residuals
}

proc model::fit_ring {points} {
    if {[llength $points] < 10} {
        Fail fit_ring "[llength $points] points for 10 unknowns"
    }
    foreach point $points {
        if {[llength $point] != 3} {
            Fail fit_ring "point \"$point\" is not {current code frequency}"
        }
        fit::Numbers fit_ring "point" $point
    }

    # Band start from the points of each current against code 0 there:
    # f(0) / f(code) - 1 = c band, with the tank's pull left out.
    set normal [lrepeat 3 [lrepeat 3 0.0]]
    set right  [lrepeat 3 0.0]
    set pairs 0
    foreach point $points {
        lassign $point current code frequency
        set base [lsearch -inline -index 1 [lsearch -all -inline -real -index 0 \
            $points $current] 0]
        if {$code == 0 || $base eq ""} {
            continue
        }
        set y [expr {[lindex $base 2] / $frequency - 1.0}]
        set basis [list [expr {$code & 1}] [expr {($code >> 1) & 1}] \
            [expr {($code >> 2) & 1}]]
        for {set row 0} {$row < 3} {incr row} {
            for {set column 0} {$column < 3} {incr column} {
                lset normal $row $column [expr {[lindex $normal $row $column] \
                    + [lindex $basis $row] * [lindex $basis $column]}]
            }
            lset right $row [expr {[lindex $right $row] + [lindex $basis $row] * $y}]
        }
        incr pairs
    }
    set starts {{0.18 2.0 4.0}}
    if {$pairs >= 3 && ![catch {fit::solve $normal $right} bits]} {
        lassign $bits unit weight1 weight2
        if {$unit > 0} {
            set starts [linsert $starts 0 [list $unit [expr {$weight1 / $unit}] \
                [expr {$weight2 / $unit}]]]
        }
    }

    # Each band start gets the free ring by linear least squares, and the
    # fit with the lower cost is kept, so a start in the wrong basin does not
    # decide the weights.
    set best ""
    set failures {}
    foreach band_start $starts {
        lassign $band_start unit weight1 weight2
        set normal [lrepeat 3 [lrepeat 3 0.0]]
        set right  [lrepeat 3 0.0]
        foreach point $points {
            lassign $point current code frequency
            set i [expr {$current * 1e6}]
            set band [expr {($code & 1) + $weight1 * (($code >> 1) & 1) \
                + $weight2 * (($code >> 2) & 1)}]
            set y [expr {$frequency * 1e-6 * (1.0 + $unit * $band)}]
            set basis [list 1.0 $i [expr {$i * $i}]]
            for {set row 0} {$row < 3} {incr row} {
                for {set column 0} {$column < 3} {incr column} {
                    lset normal $row $column [expr {[lindex $normal $row $column] \
                        + [lindex $basis $row] * [lindex $basis $column]}]
                }
                lset right $row [expr {[lindex $right $row] + [lindex $basis $row] * $y}]
            }
        }
        lassign [fit::solve $normal $right] f0 slope curvature
        set start [list $f0 $slope $curvature $unit $weight1 $weight2 100.0 -0.01 915.0 3.0]
        if {[catch {fit::levenberg [list model::RingResiduals $points] $start 1000} \
                result]} {
            lappend failures $result
            continue
        }
        if {$best eq "" || [dict get $result cost] < [dict get $best cost]} {
            set best $result
        }
    }
    if {$best eq ""} {
        Fail fit_ring "no start converged: [join $failures {; }]"
    }
    set result $best
    set ring [RingTrial [dict get $result parameters]]
    dict unset ring core_gain
    dict unset ring core_fit_voltage
    set worst 0.0
    foreach r [RingResiduals $points [dict get $result parameters]] {
        set worst [expr {max($worst, 100.0 * abs($r))}]
    }
    dict set ring ring_worst_pct $worst
    return $ring
}

# core_gain from one point at another VCORE, by bisection
proc model::fit_core_gain {parameters current code core frequency} {
    set low -20.0
    set high 20.0
    foreach bound {low high} {
        dict set parameters core_gain [set $bound]
        set error($bound) [expr {[x3_frequency $parameters $current $code $core] - $frequency}]
    }
    if {$error(low) * $error(high) > 0} {
        Fail fit_core_gain "no gain within +-20 per volt meets $frequency Hz"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        dict set parameters core_gain $middle
        set error_middle [expr {[x3_frequency $parameters $current $code $core] - $frequency}]
        if {$error_middle * $error(low) > 0} {
            set low $middle
            set error(low) $error_middle
        } else {
            set high $middle
        }
    }
    expr {0.5 * ($low + $high)}
}

# Amplitude from core runs, each point {frequency current amplitude}
proc model::AmplitudeResiduals {points reference parameters} {
    lassign $parameters peak centre q slope
    if {$peak <= 0 || $centre <= 0 || $q <= 0} {
        Fail fit_amplitude "parameters left their range: $parameters"
    }
    set trial [dict create amplitude_peak $peak amplitude_frequency [expr {$centre * 1e6}] \
        amplitude_q $q amplitude_slope [expr {$slope * 1e6}] amplitude_current $reference]
    set residuals {}
    foreach point $points {
        lassign $point frequency current amplitude
        lappend residuals [expr {([amplitude $trial $frequency $current] - $amplitude) \
            / $amplitude}]
    }
    return $residuals
}

proc model::fit_amplitude {points} {
    if {[llength $points] < 4} {
        Fail fit_amplitude "[llength $points] points for 4 unknowns"
    }
    set currents {}
    set best {0 0 0}
    foreach point $points {
        if {[llength $point] != 3} {
            Fail fit_amplitude "point \"$point\" is not {frequency current amplitude}"
        }
        fit::Numbers fit_amplitude "point" $point
        lappend currents [lindex $point 1]
        if {[lindex $point 2] > [lindex $best 2]} {
            set best $point
        }
    }
    set reference [expr {[tcl::mathop::+ {*}$currents] / [llength $currents]}]
    set start [list [lindex $best 2] [expr {[lindex $best 0] * 1e-6}] 2.0 0.0]
    set result [fit::levenberg [list model::AmplitudeResiduals $points $reference] $start]
    lassign [dict get $result parameters] peak centre q slope
    dict create amplitude_peak $peak amplitude_frequency [expr {$centre * 1e6}] \
        amplitude_q $q amplitude_slope [expr {$slope * 1e6}] \
        amplitude_current $reference
}

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

# Band code and VCTRL that put x3 at target, the code whose VCTRL lies
# nearest the middle of the 0.2 to 0.8 V tuning range
proc model::lock_point {parameters target vdd} {
    set best ""
    for {set code 0} {$code < 8} {incr code} {
        set low 0.2
        set high 0.8
        set f_low  [expr {[frequency $parameters $low $code $vdd] - $target}]
        set f_high [expr {[frequency $parameters $high $code $vdd] - $target}]
        if {$f_low * $f_high > 0} {
            continue
        }
        for {set step 0} {$step < 50} {incr step} {
            set middle [expr {0.5 * ($low + $high)}]
            set f_middle [expr {[frequency $parameters $middle $code $vdd] - $target}]
            if {$f_middle * $f_low > 0} {
                set low $middle
                set f_low $f_middle
            } else {
                set high $middle
            }
        }
        set vctrl [expr {0.5 * ($low + $high)}]
        if {$best eq "" || abs($vctrl - 0.5) < abs([lindex $best 1] - 0.5)} {
            set best [list $code $vctrl]
        }
    }
    if {$best eq ""} {
        Fail lock_point "no band code reaches [expr {$target / 1e6}] MHz\
            within VCTRL 0.2 to 0.8 V"
    }
    return $best
}

# ----------------------------------------------------------------------------
# Parameter files and model cards
# ----------------------------------------------------------------------------

# one NAME VALUE line a parameter
proc model::write_parameters {path parameters} {
    set channel [open $path w]
    dict for {name value} $parameters {
        puts $channel [format "%-24s %.10g" $name $value]
    }
    close $channel
}

proc model::read_parameters {path} {
    if {![file isfile $path]} {
        Fail read_parameters "no such file \"$path\""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set parameters {}
    foreach line [split $text \n] {
        if {![llength $line]} {
            continue
        }
        if {[llength $line] != 2} {
            Fail read_parameters "\"$line\" in $path is not NAME VALUE"
        }
        fit::Numbers read_parameters "the value of [lindex $line 0]" [lindex $line 1]
        dict set parameters {*}$line
    }
    if {![dict size $parameters]} {
        Fail read_parameters "$path holds no parameter"
    }
    return $parameters
}

# ngspice .model card of the compiled model
proc model::card {name parameters} {
    set card ".model $name liatrio"
    dict for {parameter value} $parameters {
        append card "\n+ $parameter=[format %.10g $value]"
    }
    return $card
}
