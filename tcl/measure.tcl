# ----------------------------------------------------------------------------
# measure.tcl  waveform and spectrum measurements
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    # bench validity rule
    variable lo_min_pp    0.100
    variable ring_min_pp  1.2

    # dead floor and hysteresis
    variable min_pp       1e-3
    variable hysteresis   0.1

    variable number_pattern \
        {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# ---------------------------------------------------------------- argument checks

proc measure::Fail {who message} {
    return -code error -errorcode [list MEASURE $who] "measure::$who: $message"
}

# Tcl accepts NaN, Inf and hex as doubles, so numbers are matched by pattern.
proc measure::IsNumber {text} {
    variable number_pattern
    expr {[regexp "^$number_pattern\$" $text] && abs(double($text)) < Inf}
}

proc measure::Scalar {who what value} {
    if {![IsNumber $value]} {
        Fail $who "$what \"$value\" is not a number"
    }
}

proc measure::Numbers {who what values} {
    variable number_pattern
    if {[regexp "^(?:\\s*$number_pattern)*\\s*\$" $values]} {
        return
    }
    foreach value $values {
        if {![IsNumber $value]} {
            Fail $who "$what holds the non-number \"$value\""
        }
    }
}

proc measure::Increasing {who what values} {
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$value < $previous} {
            Fail $who "$what decreases from $previous to $value"
        }
        set previous $value
    }
}

proc measure::Options {who arguments defaults} {
    if {[llength $arguments] % 2} {
        Fail $who "options must come in pairs, got \"$arguments\""
    }
    set options $defaults
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            Fail $who "unknown option \"$name\", expected\
                [join [dict keys $defaults] {, }]"
        }
        dict set options $name $value
    }
    return $options
}

proc measure::Trace {who t v} {
    if {[llength $t] != [llength $v]} {
        Fail $who "time has [llength $t] points but the signal has [llength $v]"
    }
    if {[llength $t] < 3} {
        Fail $who "a waveform needs at least 3 points, got [llength $t]"
    }
    Numbers $who time $t
    Numbers $who signal $v
    Increasing $who time $t
}

# samples from..to, ends optional
proc measure::Window {who t v from to} {
    if {$from eq ""} {
        set from [lindex $t 0]
    }
    if {$to eq ""} {
        set to [lindex $t end]
    }
    Scalar $who -from $from
    Scalar $who -to $to
    if {$from >= $to} {
        Fail $who "window -from $from is not before -to $to"
    }

    set first [lsearch -bisect -real $t $from]
    if {$first < 0} {
        set first 0
    } elseif {[lindex $t $first] < $from} {
        incr first
    }
    set last [lsearch -bisect -real $t $to]
    if {$last - $first < 2} {
        Fail $who "fewer than 3 points between $from and $to s"
    }
    list [lrange $t $first $last] [lrange $v $first $last]
}

# ---------------------------------------------------------------- tables

# fewer rows for point tables
proc measure::read_table {path {rows_min 3}} {
    variable number_pattern
    if {![file isfile $path]} {
        Fail read_table "no such file \"$path\""
    }
    if {[catch {open $path r} channel]} {
        Fail read_table "cannot open \"$path\": $channel"
    }
    set text [read $channel]
    close $channel

    set row_pattern "^\\s*(?:$number_pattern\\s+)*$number_pattern\\s*\$"
    set names {}
    set rows 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }

        # header
        if {![llength $names]} {
            foreach field $fields {
                if {[IsNumber $field]} {
                    Fail read_table "\"$path\" has no header line, line\
                        $line_number holds the number \"$field\""
                }
            }
            foreach field $fields {
                if {$field eq "names" || $field in $names} {
                    Fail read_table "\"$path\" has the column name \"$field\"\
                        twice or as a reserved word"
                }
                lappend names $field
            }
            set width [llength $names]
            continue
        }

        # data row
        if {[llength $fields] != $width} {
            Fail read_table "line $line_number of \"$path\" has\
                [llength $fields] fields but the header has $width"
        }
        if {![regexp $row_pattern $line]} {
            foreach field $fields {
                if {![IsNumber $field]} {
                    Fail read_table "line $line_number of \"$path\" holds\
                        the non-number \"$field\""
                }
            }
        }
        set index 0
        foreach field $fields {
            lappend data($index) $field
            incr index
        }
        incr rows
    }

    if {![llength $names]} {
        Fail read_table "\"$path\" is empty"
    }
    if {$rows < $rows_min} {
        Fail read_table "\"$path\" has $rows data rows, at least $rows_min\
            are needed"
    }

    set table [dict create names $names]
    set index 0
    foreach name $names {
        dict set table $name $data($index)
        incr index
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table names]} {
        Fail column "the argument is not a table from read_table"
    }
    if {$name ni [dict get $table names]} {
        Fail column "no column \"$name\", the table has\
            [join [dict get $table names] {, }]"
    }
    dict get $table $name
}

# ---------------------------------------------------------------- crossings

# Schmitt trigger on level +- hysteresis. An edge {rise|fall time index} is
# timed at the last crossing of level before the band was left, and index is
# the first sample past it.
proc measure::Edges {t v level hysteresis} {
    set upper [expr {$level + $hysteresis}]
    set lower [expr {$level - $hysteresis}]
    set time0 [lindex $t 0]
    set value0 [lindex $v 0]
    if {$value0 >= $upper} {
        set state high
    } elseif {$value0 < $lower} {
        set state low
    } else {
        set state unknown
    }

    set edges {}
    set index 1
    foreach time1 [lrange $t 1 end] value1 [lrange $v 1 end] {
        if {$value0 < $level && $value1 >= $level} {
            set rise [expr {$time0 + ($level - $value0) * ($time1 - $time0)
                            / ($value1 - $value0)}]
            set rise_index $index
        } elseif {$value0 >= $level && $value1 < $level} {
            set fall [expr {$time0 + ($level - $value0) * ($time1 - $time0)
                            / ($value1 - $value0)}]
            set fall_index $index
        }

        if {$state ne "high" && $value1 >= $upper} {
            if {$state eq "low"} {
                lappend edges [list rise $rise $rise_index]
            }
            set state high
        } elseif {$state ne "low" && $value1 < $lower} {
            if {$state eq "high"} {
                lappend edges [list fall $fall $fall_index]
            }
            set state low
        }
        set time0 $time1
        set value0 $value1
        incr index
    }
    return $edges
}

# The band is a tenth of the way to the nearer extreme, to avoid counting
# ripple near the level as extra cycles.
proc measure::CycleEdges {who t v level floor} {
    set lowest [tcl::mathfunc::min {*}$v]
    set highest [tcl::mathfunc::max {*}$v]
    set swing [expr {$highest - $lowest}]
    if {$swing < $floor} {
        Fail $who [format "peak-to-peak %.3g V in the window is below\
            -min_pp %.3g V, the signal is dead" $swing $floor]
    }
    if {$level eq ""} {
        set level [expr {($highest + $lowest) / 2.0}]
    }
    if {$level <= $lowest || $level >= $highest} {
        Fail $who "level $level V is outside the signal range\
            $lowest to $highest V"
    }

    variable hysteresis
    set band [expr {$hysteresis * min($highest - $level, $level - $lowest)}]
    Edges $t $v $level $band
}

proc measure::Rises {edges} {
    lsearch -all -inline -index 0 -exact $edges rise
}

proc measure::crossings {t v level edge {from ""} {to ""}} {
    Trace crossings $t $v
    Scalar crossings level $level
    if {$edge ni {rise fall}} {
        Fail crossings "edge must be rise or fall, got \"$edge\""
    }
    lassign [Window crossings $t $v $from $to] t v

    set times {}
    foreach crossing [Edges $t $v $level 0] {
        lassign $crossing kind time
        if {$kind eq $edge} {
            lappend times $time
        }
    }
    if {![llength $times]} {
        Fail crossings "no $edge crossing of $level V in the window"
    }
    return $times
}

# ---------------------------------------------------------------- frequency, amplitude and duty

# mid-level rises and samples
proc measure::WindowRises {who t v arguments} {
    variable min_pp
    set options [Options $who $arguments \
        [dict create -from "" -to "" -min_pp $min_pp]]
    set floor [dict get $options -min_pp]
    Scalar $who -min_pp $floor
    Trace $who $t $v
    lassign [Window $who $t $v \
        [dict get $options -from] [dict get $options -to]] t v
    list [Rises [CycleEdges $who $t $v "" $floor]] $v
}

proc measure::frequency {t v args} {
    set rises [lindex [WindowRises frequency $t $v $args] 0]
    set cycles [expr {[llength $rises] - 1}]
    if {$cycles < 4} {
        Fail frequency "only [expr {max($cycles, 0)}] whole cycles in the\
            window, at least 4 are needed"
    }
    set span [expr {[lindex $rises end 1] - [lindex $rises 0 1]}]
    if {$span <= 0} {
        Fail frequency "rising crossings span no time"
    }
    expr {$cycles / $span}
}

# cycle time at its midpoint
proc measure::cycle_pp {t v args} {
    lassign [WindowRises cycle_pp $t $v $args] rises v
    if {[llength $rises] < 2} {
        Fail cycle_pp "no whole cycle in the window"
    }
    set times {}
    set amplitudes {}
    foreach start [lrange $rises 0 end-1] end [lrange $rises 1 end] {
        lassign $start - start_time start_index
        lassign $end - end_time end_index
        set samples [lrange $v $start_index [expr {$end_index - 1}]]
        lappend times [expr {($start_time + $end_time) / 2.0}]
        lappend amplitudes [expr {[tcl::mathfunc::max {*}$samples]
                                  - [tcl::mathfunc::min {*}$samples]}]
    }
    dict create times $times amplitudes $amplitudes
}

proc measure::amplitude_pp {t v args} {
    set mean 0
    set options {}
    foreach argument $args {
        if {$argument eq "-mean"} {
            set mean 1
        } else {
            lappend options $argument
        }
    }
    if {[catch {cycle_pp $t $v {*}$options} cycles]} {
        Fail amplitude_pp [regsub {^measure::cycle_pp: } $cycles ""]
    }

    set amplitudes [dict get $cycles amplitudes]
    if {$mean} {
        expr {[tcl::mathop::+ {*}$amplitudes] / double([llength $amplitudes])}
    } else {
        tcl::mathfunc::min {*}$amplitudes
    }
}

proc measure::peak_to_peak {t v args} {
    set options [Options peak_to_peak $args [dict create -from "" -to ""]]
    Trace peak_to_peak $t $v
    lassign [Window peak_to_peak $t $v \
        [dict get $options -from] [dict get $options -to]] t v
    expr {[tcl::mathfunc::max {*}$v] - [tcl::mathfunc::min {*}$v]}
}

proc measure::difference {a b} {
    if {[llength $a] != [llength $b] || ![llength $a]} {
        Fail difference "signals of [llength $a] and [llength $b] points"
    }
    Numbers difference "first signal" $a
    Numbers difference "second signal" $b
    lmap x $a y $b {expr {$x - $y}}
}

proc measure::duty {t v args} {
    set level ""
    if {[llength $args] % 2} {
        set args [lassign $args level]
        Scalar duty level $level
    }
    variable min_pp
    set options [Options duty $args [dict create -from "" -to ""]]
    Trace duty $t $v
    lassign [Window duty $t $v \
        [dict get $options -from] [dict get $options -to]] t v

    set edges [CycleEdges duty $t $v $level $min_pp]
    set first [expr {[lindex $edges 0 0] eq "rise" ? 0 : 1}]
    set high 0.0
    set period 0.0
    for {set k $first} {$k + 2 < [llength $edges]} {incr k 2} {
        set rise [lindex $edges $k 1]
        set fall [lindex $edges $k+1 1]
        set next [lindex $edges $k+2 1]
        set high [expr {$high + $fall - $rise}]
        set period [expr {$period + $next - $rise}]
    }
    if {$period <= 0} {
        Fail duty "no whole cycle in the window"
    }
    expr {100.0 * $high / $period}
}

# ---------------------------------------------------------------- start-up

# A first cycle already above 90 % gives its time, as an upper bound,
# because the envelope starts there.
proc measure::t90 {times amplitudes t_enable final} {
    Scalar t90 t_enable $t_enable
    Scalar t90 final $final
    if {$final <= 0} {
        Fail t90 "final amplitude $final is not positive"
    }
    if {[llength $times] != [llength $amplitudes] || ![llength $times]} {
        Fail t90 "[llength $times] times and [llength $amplitudes]\
            amplitudes"
    }
    Numbers t90 times $times
    Numbers t90 amplitudes $amplitudes
    Increasing t90 times $times

    set first [lsearch -bisect -real $times $t_enable]
    if {$first < 0 || [lindex $times $first] < $t_enable} {
        incr first
    }
    set times [lrange $times $first end]
    set amplitudes [lrange $amplitudes $first end]
    if {![llength $times]} {
        Fail t90 "no cycle after t_enable $t_enable s"
    }

    set threshold [expr {0.9 * $final}]
    if {[lindex $amplitudes end] < $threshold} {
        Fail t90 [format "envelope ends at %.3g, never settling above 90 %%\
            of the final %.3g" [lindex $amplitudes end] $final]
    }
    set below -1
    set index 0
    foreach amplitude $amplitudes {
        if {$amplitude < $threshold} {
            set below $index
        }
        incr index
    }
    if {$below < 0} {
        return [expr {[lindex $times 0] - $t_enable}]
    }

    set time0 [lindex $times $below]
    set time1 [lindex $times $below+1]
    set amplitude0 [lindex $amplitudes $below]
    set amplitude1 [lindex $amplitudes $below+1]
    expr {$time0 + ($threshold - $amplitude0) * ($time1 - $time0)
          / ($amplitude1 - $amplitude0) - $t_enable}
}

# ---------------------------------------------------------------- spectra

proc measure::Spectrum {who spectrum name} {
    if {![dict exists $spectrum names]} {
        Fail $who "the spectrum is not a table from read_table"
    }
    set names [dict get $spectrum names]
    if {"frequency" ni $names} {
        Fail $who "the spectrum has no frequency column"
    }
    if {$name eq ""} {
        set others [lsearch -all -inline -exact -not $names frequency]
        if {[llength $others] != 1} {
            Fail $who "give -column, the spectrum has [llength $others]\
                magnitude columns"
        }
        set name [lindex $others 0]
    } elseif {$name ni $names} {
        Fail $who "the spectrum has no column \"$name\""
    }

    set frequencies [dict get $spectrum frequency]
    set magnitudes [dict get $spectrum $name]
    if {[llength $frequencies] != [llength $magnitudes]
            || [llength $frequencies] < 3} {
        Fail $who "the spectrum needs at least 3 bins of equal length columns"
    }
    Numbers $who frequency $frequencies
    Numbers $who $name $magnitudes
    Increasing $who frequency $frequencies
    if {[tcl::mathfunc::min {*}$magnitudes] < 0} {
        Fail $who "$name is negative, a linear magnitude (mag) is needed"
    }
    list $frequencies $magnitudes
}

proc measure::Peak {who frequencies magnitudes centre span} {
    set reach [expr {$span * (1 + 1e-9)}]
    set best ""
    foreach frequency $frequencies magnitude $magnitudes {
        if {abs($frequency - $centre) <= $reach
                && ($best eq "" || $magnitude > $best)} {
            set best $magnitude
        }
    }
    if {$best eq ""} {
        Fail $who "no bin within $span Hz of $centre Hz"
    }
    return $best
}

proc measure::spectrum_dbc {spectrum f_carrier f_other args} {
    set options [Options spectrum_dbc $args [dict create -span "" -column ""]]
    lassign [Spectrum spectrum_dbc $spectrum [dict get $options -column]] \
        frequencies magnitudes
    Scalar spectrum_dbc f_carrier $f_carrier
    Scalar spectrum_dbc f_other $f_other
    if {$f_carrier <= 0 || $f_other < 0} {
        Fail spectrum_dbc "carrier $f_carrier Hz or other tone $f_other Hz\
            is out of range"
    }

    # default span of 2 bins
    set span [dict get $options -span]
    if {$span eq ""} {
        set span [expr {2.0 * ([lindex $frequencies end]
            - [lindex $frequencies 0]) / ([llength $frequencies] - 1)}]
    }
    Scalar spectrum_dbc -span $span
    if {$span <= 0} {
        Fail spectrum_dbc "-span $span is not positive"
    }
    if {abs($f_other - $f_carrier) <= 2 * $span} {
        Fail spectrum_dbc "$f_other Hz is within two spans ($span Hz) of\
            the carrier at $f_carrier Hz"
    }

    set carrier [Peak spectrum_dbc $frequencies $magnitudes $f_carrier $span]
    set other [Peak spectrum_dbc $frequencies $magnitudes $f_other $span]
    if {$carrier <= 0} {
        Fail spectrum_dbc "no carrier at $f_carrier Hz"
    }
    if {$other <= 0} {
        Fail spectrum_dbc "zero magnitude near $f_other Hz"
    }
    expr {20.0 * log10($other / $carrier)}
}

proc measure::sideband_dbc {spectrum f_carrier f_mod args} {
    Scalar sideband_dbc f_carrier $f_carrier
    Scalar sideband_dbc f_mod $f_mod
    if {$f_mod <= 0 || $f_mod >= $f_carrier} {
        Fail sideband_dbc "f_mod $f_mod Hz must lie between 0 and the\
            carrier at $f_carrier Hz"
    }
    set lower [spectrum_dbc $spectrum $f_carrier \
        [expr {$f_carrier - $f_mod}] {*}$args]
    set upper [spectrum_dbc $spectrum $f_carrier \
        [expr {$f_carrier + $f_mod}] {*}$args]
    expr {max($lower, $upper)}
}

# ---------------------------------------------------------------- figures

proc measure::ratio {f1 f2} {
    Scalar ratio f1 $f1
    Scalar ratio f2 $f2
    if {$f1 <= 0 || $f2 <= 0} {
        Fail ratio "$f1 and $f2 must both be positive"
    }
    expr {double($f1) / $f2}
}

proc measure::worst {values direction} {
    if {$direction ni {-max -min}} {
        Fail worst "direction must be -max or -min, got \"$direction\""
    }
    if {![llength $values]} {
        Fail worst "the list is empty"
    }
    Numbers worst values $values
    tcl::mathfunc::[string range $direction 1 end] {*}$values
}

proc measure::window_valid {lo_pp a1b1_pp} {
    variable lo_min_pp
    variable ring_min_pp
    Scalar window_valid lo_pp $lo_pp
    Scalar window_valid a1b1_pp $a1b1_pp
    if {$lo_pp < $lo_min_pp} {
        Fail window_valid [format "differential LO at the mixer load swings\
            %.3g Vpp, below %.3f Vpp" $lo_pp $lo_min_pp]
    }
    if {$a1b1_pp < $ring_min_pp} {
        Fail window_valid [format "ring difference A1-B1 swings %.3g Vpp,\
            below %.1f Vpp (in-phase mode or dead ring)" \
            $a1b1_pp $ring_min_pp]
    }
    return 1
}

proc measure::slope {x y} {
    if {[llength $x] != [llength $y] || [llength $x] < 2} {
        Fail slope "needs at least 2 points in equal lists, got\
            [llength $x] and [llength $y]"
    }
    Numbers slope x $x
    Numbers slope y $y
    if {[lsearch -exact -not -real $x [lindex $x 0]] < 0} {
        Fail slope "every x equals [lindex $x 0]"
    }

    set count [llength $x]
    set x_mean [expr {[tcl::mathop::+ {*}$x] / double($count)}]
    set y_mean [expr {[tcl::mathop::+ {*}$y] / double($count)}]
    set sxy 0.0
    set sxx 0.0
    foreach xi $x yi $y {
        set sxy [expr {$sxy + ($xi - $x_mean) * ($yi - $y_mean)}]
        set sxx [expr {$sxx + ($xi - $x_mean) ** 2}]
    }
    expr {$sxy / $sxx}
}
