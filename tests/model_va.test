# ----------------------------------------------------------------------------
# model_va.test  known-answer tests of the Verilog-A model
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set data [file join $root build model]

proc within {expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}
customMatch within within

# ----------------------------------------------------------------------------
# Model equations
# ----------------------------------------------------------------------------

# typical defaults of model/liatrio.va
set typical [dict create \
    logic_width            20e-3 \
    supply_minimum         1.0 \
    converter_gain         58.4e-6 \
    converter_threshold    0.312 \
    converter_knee         0.0589 \
    limit_current          22.1e-6 \
    limit_order            4.16 \
    offset_current         18.54e-6 \
    current_line           0 \
    supply_reference       1.2 \
    core_reference_voltage 0.9 \
    core_line              0.0064 \
    band_weight1           2.0 \
    band_weight2           4.0 \
    band_unit              0.183 \
    ring_frequency0        839e6 \
    ring_slope             18.0e12 \
    ring_curvature         -0.037e18 \
    core_gain              1.5 \
    core_fit_voltage       0.9 \
    pull                   119e6 \
    pull_slope             -0.011e6 \
    tank_frequency         916e6 \
    tank_q                 3.0 \
    startup_time           40e-9 \
    amplitude_peak         0.30 \
    amplitude_slope        0 \
    amplitude_current      30e-6 \
    amplitude_q            2.0 \
    amplitude_frequency    950e6 \
    imbalance_reference    2 \
    spur2_dbc              -40 \
    spur4_dbc              -45 \
    lo_common              0.85 \
    supply_current         1.75e-3 \
    digital_current        0.24e-3 \
    standby_current        1e-6 \
    iref_resistance        60e3]

proc level {voltage threshold width} {
    expr {0.5 * (1 + tanh(($voltage - $threshold) / $width))}
}

proc tuning_current {control supply} {
    dict with ::typical {}
    set drive [expr {$converter_gain * $converter_knee
        * log(1 + exp(($control - $converter_threshold) / $converter_knee))}]
    set converter [expr {$drive
        / pow(1 + pow($drive / $limit_current, $limit_order), 1.0 / $limit_order)}]
    expr {($offset_current + $converter)
        * (1 + $current_line * ($supply - $supply_reference))}
}

# Band code 0 to 7 with every bit at a rail
proc free_frequency {control code supply} {
    dict with ::typical {}
    set current [tuning_current $control $supply]
    foreach bit {0 1 2} {
        set rail [expr {($code >> $bit) & 1 ? $supply : 0.0}]
        set b$bit [level $rail [expr {$supply / 2}] $logic_width]
    }
    set band [expr {$b0 + $band_weight1 * $b1 + $band_weight2 * $b2}]
    set core [expr {$core_reference_voltage + $core_line * ($supply - $supply_reference)}]
    expr {($ring_frequency0 + $ring_slope * $current + $ring_curvature * $current * $current)
        / (1 + $band_unit * $band) * (1 + $core_gain * ($core - $core_fit_voltage))}
}

# The pulled x3 frequency by bisection. x / (1 + x^2) lies within 1/2 of zero,
# so the root lies within half the pull of the free-running frequency.
proc x3_frequency {control code {supply 1.2}} {
    dict with ::typical {}
    set free [free_frequency $control $code $supply]
    set strength [expr {$pull * (1 + $pull_slope * [tuning_current $control $supply])}]
    set low [expr {$free - abs($strength) / 2}]
    set high [expr {$free + abs($strength) / 2}]
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set x [expr {2 * $tank_q * ($middle - $tank_frequency) / $tank_frequency}]
        if {$middle - $free + $strength * $x / (1 + $x * $x) > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    expr {($low + $high) / 2}
}

proc amplitude {control code {supply 1.2}} {
    dict with ::typical {}
    set current [tuning_current $control $supply]
    set frequency [x3_frequency $control $code $supply]
    expr {$amplitude_peak * (1 + $amplitude_slope * ($current - $amplitude_current))
        / sqrt(1 + pow(2 * $amplitude_q * ($frequency - $amplitude_frequency)
                       / $amplitude_frequency, 2))}
}

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

# Runs tests/cases/model_NAME.sp from the project root and returns the figures
# it echoed as a dict. Its waveform files are removed first, so a stale file
# never stands in for a failed run. A failed run, a solver warning and a
# figure that is not a number are errors, never a pass.
proc simulate {name} {
    global root here data
    foreach stale [glob -nocomplain -directory $data ${name}_*.txt] {
        file delete $stale
    }
    set deck [file join $here cases model_$name.sp]
    if {![file exists $deck]} {
        error "no deck $deck"
    }
    if {[catch {
        exec -ignorestderr sh -c "cd '$root' && ngspice -b '$deck' 2>&1"
    } output]} {
        error "ngspice failed on model_$name: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(Warning|Error)|singular|stepping|Transient op} $line]} {
            error "ngspice complained on model_$name: $line"
        }
        if {[regexp {^(\w+) = (.*)$} $line - key value]} {
            if {![string is double -strict $value]} {
                error "model_$name printed $key = $value, not a number"
            }
            dict set figures $key $value
        }
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no $name among the figures"
    }
    dict get $figures $name
}

# A wrdata file with one time column and a header line of vector names, as a
# dict of column lists by name
proc waveform {file} {
    if {![file exists $file]} {
        error "no waveform file $file"
    }
    set channel [open $file]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [lindex $lines 0]
    if {[llength $lines] < 3 || [lindex $names 0] ne "time"} {
        error "$file holds no waveform"
    }
    set columns [lrepeat [llength $names] {}]
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            error "$file has a row of [llength $line] values: $line"
        }
        set index 0
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$file has $value, not a number"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    set result [dict create]
    foreach name $names column $columns {
        dict set result $name $column
    }
    return $result
}

# Times at which a signal passes level, by linear interpolation
proc crossings {times values level direction} {
    set result {}
    set last_time [lindex $times 0]
    set last [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {($direction eq "rise" && $last < $level && $value >= $level)
            || ($direction eq "fall" && $last >= $level && $value < $level)} {
            lappend result [expr {$last_time
                + ($level - $last) * ($time - $last_time) / ($value - $last)}]
        }
        set last_time $time
        set last $value
    }
    return $result
}

proc between {times start stop} {
    lmap time $times {
        if {$time < $start || $time > $stop} continue
        set time
    }
}

# Frequency from the rising crossings between start and stop
proc frequency {rises start stop} {
    set inside [between $rises $start $stop]
    expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}
}

# The four cases of model_tune.sp, run once
set cases {1 {0.4 2} 2 {0.6 2} 3 {0.4 3} 4 {0.6 3}}
proc tune {number} {
    global data tuned
    if {![info exists tuned]} {
        simulate tune
        set tuned 1
    }
    set signals [waveform [file join $data tune_$number.txt]]
    set times [dict get $signals time]
    dict create \
        lo [dict get $signals lo] \
        lo_rises [crossings $times [dict get $signals lo] 0 rise] \
        lo_falls [crossings $times [dict get $signals lo] 0 fall] \
        w0_rises [crossings $times [dict get $signals v(w0)] 0.6 rise] \
        w0_falls [crossings $times [dict get $signals v(w0)] 0.6 fall] \
        times $times
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

test model-1.1 {the model compiles with OpenVAF} -body {
    exec make -s -C $root model 2>@1
    file exists [file join $data liatrio.osdi]
} -result 1

# ----------------------------------------------------------------------------
# Operating point and pin loads
# ----------------------------------------------------------------------------

test model-2.1 {EN high at the operating point, phase held at zero} -body {
    set figures [simulate op]
    lmap name {op_lo_p op_lo_n op_w0} {
        format %.4f [figure $figures $name]
    }
} -result {0.8500 0.8500 0.6000}

test model-2.2 {VDD, VDDD, IREF and VCTRL currents in uA} -body {
    set figures [simulate op]
    lmap name {op_vdd op_vddd op_iref op_vctrl} {
        format %.2f [expr {[figure $figures $name] * 1e6 + 0.0}]
    }
} -result {1751.00 241.00 10.00 0.00}

test model-2.3 {a transient from EN high starts at the operating point and runs} -body {
    set figures [simulate op]
    list [format %.4f [figure $figures start_w0]] \
        [format %.2f [expr {[figure $figures start_vdd] * 1e6}]] \
        [expr {[figure $figures swing] > 0.5}]
} -result {0.6000 1751.00 1}

# ----------------------------------------------------------------------------
# x3 frequency, ratio and duty
# ----------------------------------------------------------------------------

foreach {number case} $cases {
    lassign $case control code
    set expected [x3_frequency $control $code]
    test model-3.$number "x3 at VCTRL $control V, code $code" -body {
        frequency [dict get [tune $number] lo_rises] 20e-9 200e-9
    } -match within -result [list $expected [expr {5e-4 * $expected}]]
}

test model-3.5 {LO crosses zero exactly three times as often as W0} -body {
    set signals [tune 1]
    set rises [dict get $signals w0_rises]
    set start [expr {0.75 * [lindex $rises 5] + 0.25 * [lindex $rises 6]}]
    set stop [expr {0.75 * [lindex $rises 45] + 0.25 * [lindex $rises 46]}]
    set w0 [llength [between [concat $rises [dict get $signals w0_falls]] $start $stop]]
    set lo [llength [between [concat [dict get $signals lo_rises] \
        [dict get $signals lo_falls]] $start $stop]]
    list $w0 $lo
} -result {80 240}

test model-3.6 {LO and W0 frequency ratio} -body {
    set ratios {}
    foreach number {1 4} {
        set signals [tune $number]
        lappend ratios [expr {[frequency [dict get $signals lo_rises] 20e-9 200e-9]
            / [frequency [dict get $signals w0_rises] 20e-9 200e-9]}]
    }
    lmap ratio $ratios {expr {abs($ratio / 3 - 1) < 1e-4}}
} -result {1 1}

test model-3.7 {W0 duty cycle} -body {
    set signals [tune 2]
    set rises [between [dict get $signals w0_rises] 20e-9 200e-9]
    set falls [dict get $signals w0_falls]
    set high 0.0
    set total 0.0
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        set fall [lindex [between $falls $rise $next] 0]
        set high [expr {$high + $fall - $rise}]
        set total [expr {$total + $next - $rise}]
    }
    expr {100 * $high / $total}
} -match within -result {50.0 1.0}

test model-3.8 {LO differential peak} -body {
    set signals [tune 1]
    set peak 0.0
    foreach time [dict get $signals times] value [dict get $signals lo] {
        if {$time > 100e-9 && $value > $peak} {
            set peak $value
        }
    }
    set peak
} -match within -result [list [amplitude 0.4 2] [expr {0.01 * [amplitude 0.4 2]}]]

# ----------------------------------------------------------------------------
# Enable and start-up
# ----------------------------------------------------------------------------

test model-4.1 {EN low keeps LO below 1 mV and W0 below 50 mV} -body {
    set figures [simulate enable]
    list [expr {[figure $figures off_lo] < 1e-3}] [expr {[figure $figures off_w0] < 50e-3}]
} -result {1 1}

test model-4.2 {EN low draws the standby current alone, in uA} -body {
    set figures [simulate enable]
    list [format %.3f [expr {[figure $figures off_vdd] * 1e6}]] \
        [format %.3f [expr {[figure $figures off_vddd] * 1e6}]]
} -result {1.000 1.000}

test model-4.3 {VDD current one start-up time after EN} -body {
    figure [simulate enable] rising_vdd
} -match within -result [list \
    [expr {[dict get $typical standby_current]
        + [dict get $typical supply_current] * (1 - exp(-1))}] 10e-6]

# ----------------------------------------------------------------------------
# Spurs
# ----------------------------------------------------------------------------

test model-5.1 {spur at 2 f0 with a 4 fF imbalance} -body {
    figure [simulate spur] spur2_dbc
} -match within -result [list [expr {[dict get $typical spur2_dbc]
    + 20 * log10(4.0 / [dict get $typical imbalance_reference])}] 0.5]

test model-5.2 {spur at 4 f0 with a 4 fF imbalance} -body {
    figure [simulate spur] spur4_dbc
} -match within -result [list [expr {[dict get $typical spur4_dbc]
    + 20 * log10(4.0 / [dict get $typical imbalance_reference])}] 0.5]

# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

test model-6.1 {a deck whose model file is missing fails} -body {
    simulate missing
} -returnCodes error -match glob -result {*ngspice failed on model_missing*absent.osdi*}

test model-6.2 {a deck that is not there fails} -body {
    simulate absent
} -returnCodes error -match glob -result {no deck *model_absent.sp}

test model-6.3 {a garbled waveform row fails} -body {
    waveform [makeFile "time lo v(w0)\n0 0 0.6\n1e-11 0.001 0.61\n2e-11 nan\n" garbled.txt]
} -returnCodes error -match glob -result {*row of 2 values*}

test model-6.4 {a waveform value that is not a number fails} -body {
    waveform [makeFile "time lo v(w0)\n0 0 0.6\n1e-11 0.001 0.61\n2e-11 x 0.62\n" word.txt]
} -returnCodes error -match glob -result {*x, not a number*}

test model-6.5 {a figure the deck did not print fails} -body {
    figure [simulate op] spur2_dbc
} -returnCodes error -match glob -result {no spur2_dbc among the figures}

cleanupTests
