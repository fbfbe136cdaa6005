# ----------------------------------------------------------------------------
# model.tcl  model fit from block runs and held-out comparison
# ----------------------------------------------------------------------------
# Command bench: signoff runs it once per corner from the project's root.
# SIGNOFF_MODEL_COMPARE at 0 stops after the fit, for the cheap row on the
# fitted band weights.

set root [pwd]
source [file join $root tcl model.tcl]
source [file join $root tcl window.tcl]
source [file join $root tcl ngspice.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDD
              SIGNOFF_CORNER PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        error "model: $name is not set"
    }
}
set vdd     $env(SIGNOFF_VDD)
set compare [expr {[info exists env(SIGNOFF_MODEL_COMPARE)] ? $env(SIGNOFF_MODEL_COMPARE) : 1}]
set kit     [file join $env(PDK_ROOT) ihp-sg13g2]
set stdcell [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
cd $env(SIGNOFF_DIR)

# ---------------------------------------------------------------- settings
# fit points as VCTRL of the tuning curve, held-out points and code
set fit_vctrl      {0.2 0.5 0.8}
set fit_codes      {0 1 3 4 5}
set core_code      3
set core_step      0.01
set compare_code   2
set compare_vctrl  {0.45 0.3 0.7}
set imbalance      2e-15
set load_estimate  0.6e-3

# core windows of model_core.sp, and their settling rule
# A window's halves must agree within 0.2% of x3, a fifth of the model's 1%.
# With every unit open (code 0) the units' plates follow the swing through
# their weak keepers, and x3 still crept by 0.07% within a window at
# fast_hot.
set core_windows {{50e-9 74e-9} {82e-9 106e-9} {114e-9 138e-9} {146e-9 170e-9}}
set core_tolerance 2e-3

# ---------------------------------------------------------------- runs
# each run in a folder of its own
proc run_deck {folder deck parameters {init {}}} {
    global root stdcell env
    ngspice::spiceinit $folder $root $init

    set channel [open [file join $folder run.inc] w]
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include $stdcell"
    foreach line $parameters {
        puts $channel $line
    }
    close $channel

    # $ROOT in a deck is the project's root, as signoff gives it
    set source [open [file join $root benches $deck] r]
    set text [string map [list {$ROOT} $root] [read $source]]
    close $source
    set channel [open [file join $folder $deck] w]
    puts -nonewline $channel $text
    close $channel

    set log [file join $folder run.log]
    set status [catch {exec -ignorestderr sh -c "cd $folder && PDK=ihp-sg13g2 ngspice -b $deck > run.log 2>&1"} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "model: ngspice failed on $deck in $folder: $message"
    }
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR)\y} $line] || [regexp {[Ff]atal} $line]} {
            error "model: $deck in $folder: $line"
        }
    }
    return $folder
}

proc parameter_lines {values} {
    set lines {}
    dict for {name value} $values {
        lappend lines ".param $name=$value"
    }
    return $lines
}

proc band_bits {code} {
    dict create band0 [expr {$code & 1}] band1 [expr {($code >> 1) & 1}] \
        band2 [expr {($code >> 2) & 1}]
}

# ---------------------------------------------------------------- bias and LDO
run_deck bias model_bias.sp [list ".param load_current=$load_estimate"]

# nominal supply first, then 60 mV below and above
foreach index {0 1 2} {
    set table [measure::read_table [file join bias bias_$index.txt]]
    set sweep [measure::column $table v-sweep]
    set last [lsearch -real -bisect $sweep [expr {$vdd + 1e-9}]]
    foreach column {v-sweep vsg tuning buffer supply} {
        set bias($index,$column) [lrange [measure::column $table $column] 0 $last]
    }
}
set vctrl_sweep $bias(0,v-sweep)
set parameters [model::fit_converter $vctrl_sweep $bias(0,tuning)]
set converter_worst [dict get $parameters converter_worst_ua]
dict unset parameters converter_worst_ua

# supply line of the tuning current at VCTRL 0.5 V
set current_low  [fit::interpolate $bias(1,v-sweep) $bias(1,tuning) 0.5]
set current_high [fit::interpolate $bias(2,v-sweep) $bias(2,tuning) 0.5]
set current_mid  [fit::interpolate $vctrl_sweep $bias(0,tuning) 0.5]
dict set parameters current_line [expr {($current_high - $current_low) / 0.12 / $current_mid}]
dict set parameters supply_reference $vdd
set buffer_current [fit::interpolate $vctrl_sweep $bias(0,buffer) 0.5]
set supply_estimate [fit::interpolate $vctrl_sweep $bias(0,supply) 0.5]

# VCORE against load and VDD
set load  [measure::read_table [file join bias core_load.txt]]
set loads [measure::column $load i-sweep]
set cores [measure::column $load core]
set core_estimate [fit::interpolate $loads $cores $load_estimate]
set line [measure::read_table [file join bias core_line.txt]]
set line_low  [fit::interpolate [measure::column $line v-sweep] [measure::column $line core] [expr {$vdd - 0.06}]]
set line_high [fit::interpolate [measure::column $line v-sweep] [measure::column $line core] [expr {$vdd + 0.06}]]
dict set parameters core_line [expr {($line_high - $line_low) / 0.12}]

# tuning points, VCTRL mapped through the diode to VCORE minus VTUNE
set fit_vsg {}
set fit_current {}
foreach vctrl $fit_vctrl {
    lappend fit_vsg [fit::interpolate $vctrl_sweep $bias(0,vsg) $vctrl]
    lappend fit_current [fit::interpolate $vctrl_sweep $bias(0,tuning) $vctrl]
}

# ---------------------------------------------------------------- core runs
proc core_run {code tunes core {core_fourth ""}} {
    global buffer_current
    set values [band_bits $code]
    dict set values buffer_current $buffer_current
    dict set values core_voltage $core
    dict set values tune_voltage [lindex $tunes 0]
    dict set values tune_second  [lindex $tunes 1]
    dict set values tune_third   [lindex $tunes 2]
    if {$core_fourth eq ""} {
        dict set values fourth_point 0
        dict set values tune_fourth  [lindex $tunes 2]
        dict set values core_fourth  $core
    } else {
        dict set values fourth_point 1
        dict set values tune_fourth  [lindex $tunes 3]
        dict set values core_fourth  $core_fourth
    }
    run_deck core_$code model_core.sp [parameter_lines $values]
}

# x3, amplitude, VCORE and core current of each window, once its halves
# agree and its forced voltages are those asked for
proc core_points {code tunes} {
    global core_windows core_tolerance
    set wave [measure::read_table [file join core_$code core_wave.txt]]
    set t [measure::column $wave time]
    set points {}
    foreach window [lrange $core_windows 0 [llength $tunes]-1] tune $tunes {
        lassign $window from to
        set middle [expr {($from + $to) / 2}]
        set rough [window::x3_frequency $wave $from $middle]
        set frequency [window::settled $wave $from $middle $to \
            [expr {$core_tolerance * $rough}]]
        set amplitude [expr {[measure::amplitude_pp $t [measure::column $wave lo] \
            -from $from -to $to -mean -min_pp 0.01] / 2}]
        set sums {vsg 0.0 core 0.0 icore 0.0 idigital 0.0}
        set count 0
        foreach time $t vsg [measure::column $wave vsg] core [measure::column $wave core] \
                icore [measure::column $wave icore] \
                idigital [measure::column $wave idigital] {
            if {$time >= $from && $time <= $to} {
                foreach name {vsg core icore idigital} {
                    dict set sums $name [expr {[dict get $sums $name] + [set $name]}]
                }
                incr count
            }
        }
        set vsg [expr {[dict get $sums vsg] / $count}]
        if {abs($vsg - $tune) > 1e-4} {
            error "model: core run of code $code held VCORE-VTUNE at $vsg V in\
                $from..$to s, not $tune V"
        }
        lappend points [list $frequency $amplitude [expr {[dict get $sums core] / $count}] \
            [expr {[dict get $sums icore] / $count}] [expr {[dict get $sums idigital] / $count}]]
    }
    return $points
}

set ring_points {}
set amplitude_points {}
set core_currents {}
set core_voltages {}
set digital_currents {}
foreach code $fit_codes {
    if {$code == $core_code} {
        set tunes [concat $fit_vsg [lindex $fit_vsg 1]]
        set currents [concat $fit_current [lindex $fit_current 1]]
        core_run $code $tunes $core_estimate [expr {$core_estimate + $core_step}]
    } else {
        set tunes $fit_vsg
        set currents $fit_current
        core_run $code $tunes $core_estimate
    }
    set index 0
    foreach point [core_points $code $tunes] current $currents {
        lassign $point frequency amplitude core icore idigital
        if {$index == 3} {
            set core_point [list $current $code $core $frequency]
        } else {
            lappend ring_points [list $current $code $frequency]
            lappend amplitude_points [list $frequency $current $amplitude]
            lappend core_currents $icore
            lappend core_voltages $core
            lappend digital_currents $idigital
        }
        incr index
    }
}

# ---------------------------------------------------------------- fit
set core_fit [expr {[tcl::mathop::+ {*}$core_voltages] / [llength $core_voltages]}]
set core_current [expr {[tcl::mathop::+ {*}$core_currents] / [llength $core_currents]}]
set ring [model::fit_ring $ring_points]
set ring_worst [dict get $ring ring_worst_pct]
dict unset ring ring_worst_pct
set parameters [dict merge $parameters $ring]
dict set parameters core_fit_voltage $core_fit
lassign $core_point current code core frequency
dict set parameters core_gain [model::fit_core_gain $parameters $current $code $core $frequency]

# VCORE of the LDO at the core's own current, where the ring fit was made
dict set parameters core_reference_voltage [fit::interpolate $loads $cores $core_current]
set parameters [dict merge $parameters [model::fit_amplitude $amplitude_points]]

# supply currents, the LDO's load taken at the core's own current
dict set parameters supply_current [expr {$supply_estimate - $load_estimate + $core_current}]
dict set parameters digital_current [expr {[tcl::mathop::+ {*}$digital_currents] \
    / [llength $digital_currents]}]

set band_step [model::band_step_min $parameters 0.5 $vdd]

puts [format "converter_worst_ua = %.3f" $converter_worst]
puts [format "ring_fit_worst_pct = %.3f" $ring_worst]
puts [format "band_step_min_pct = %.3f" $band_step]
puts [format "band_weight1 = %.4f" [dict get $parameters band_weight1]]
puts [format "band_weight2 = %.4f" [dict get $parameters band_weight2]]
puts [format "band_unit = %.4f" [dict get $parameters band_unit]]
puts [format "tuning_offset_ua = %.3f" [expr {[dict get $parameters offset_current] * 1e6}]]
puts [format "tuning_limit_ua = %.3f" [expr {[dict get $parameters limit_current] * 1e6}]]
puts [format "tank_mhz = %.2f" [expr {[dict get $parameters tank_frequency] / 1e6}]]
puts [format "tank_q = %.3f" [dict get $parameters tank_q]]
puts [format "pull_mhz = %.2f" [expr {[dict get $parameters pull] / 1e6}]]
puts [format "core_gain_per_v = %.3f" [dict get $parameters core_gain]]
puts [format "core_v = %.4f" [dict get $parameters core_reference_voltage]]
puts [format "core_current_ma = %.4f" [expr {$core_current * 1e3}]]
puts [format "supply_current_ma = %.4f" [expr {[dict get $parameters supply_current] * 1e3}]]
puts [format "digital_current_ma = %.4f" [expr {[dict get $parameters digital_current] * 1e3}]]
puts [format "amplitude_peak_mv = %.1f" [expr {[dict get $parameters amplitude_peak] * 1e3}]]
puts [format "amplitude_mhz = %.2f" [expr {[dict get $parameters amplitude_frequency] / 1e6}]]

model::write_parameters model_parameters.txt $parameters

if {!$compare} {
    exit 0
}

# ---------------------------------------------------------------- spurs
# Fixed imbalance on A2 at the model's own lock point
lassign [model::lock_point $parameters 915e6 $vdd] lock_code lock_vctrl
set values [band_bits $lock_code]
dict set values buffer_current $buffer_current
dict set values core_voltage $core_estimate
dict set values tune_voltage [fit::interpolate $vctrl_sweep $bias(0,vsg) $lock_vctrl]
dict set values imbalance $imbalance
run_deck spur model_spur.sp [parameter_lines $values]
set wave [measure::read_table [file join spur spur_wave.txt]]
set t [measure::column $wave time]
window::valid $wave [lindex $t 0] [lindex $t end]
set f_lo [measure::frequency $t [measure::column $wave lo] -min_pp 0.05]
set f_w0 [measure::frequency $t [measure::column $wave w0] -min_pp 0.5]
set spectrum [measure::read_table [file join spur spur_spectrum.txt]]
dict set parameters spur2_dbc [measure::spectrum_dbc $spectrum $f_lo [expr {2 * $f_w0}]]
dict set parameters spur4_dbc [measure::spectrum_dbc $spectrum $f_lo [expr {4 * $f_w0}]]
dict set parameters imbalance_reference [expr {$imbalance * 1e15}]
puts [format "spur2_dbc = %.2f" [dict get $parameters spur2_dbc]]
puts [format "spur4_dbc = %.2f" [dict get $parameters spur4_dbc]]
puts [format "spur_lock_mhz = %.3f" [expr {$f_lo / 1e6}]]

# ---------------------------------------------------------------- model
# OpenVAF reports its progress on stderr, so only its exit status counts.
set osdi [file join [pwd] liatrio.osdi]
if {[catch {exec -ignorestderr openvaf [file join $root model liatrio.va] -o $osdi} message]} {
    error "model: OpenVAF failed: $message"
}
if {![file isfile $osdi]} {
    error "model: OpenVAF wrote no $osdi"
}
model::write_parameters model_parameters.txt $parameters

# ---------------------------------------------------------------- comparison
# whole macro at the held-out code and VCTRL points
set values [dict create compare_code $compare_code]
foreach name {compare_first compare_second compare_third} vctrl $compare_vctrl {
    dict set values $name $vctrl
}
run_deck macro model_macro.sp [parameter_lines $values]
set wave [measure::read_table [file join macro macro_wave.txt]]
set points [measure::read_table [file join macro macro_points.txt] 3]
set macro_f3 {}
foreach vctrl  [measure::column $points vctrl] \
        from   [measure::column $points from] \
        middle [measure::column $points middle] \
        to     [measure::column $points to] {
    lappend macro_f3 [window::settled $wave $from $middle $to 0.5e6]
}

# the model at the same points, one copy each
set values [dict merge $values [band_bits $compare_code]]
run_deck va model_va.sp [concat [parameter_lines $values] \
    [list [model::card liatrio_fitted $parameters]]] [list "osdi $osdi"]
set wave [measure::read_table [file join va va_wave.txt]]
set t [measure::column $wave time]
set model_f3 {}
foreach column {lo1 lo2 lo3} {
    lappend model_f3 [measure::frequency $t [measure::column $wave $column] \
        -from 100e-9 -to 200e-9 -min_pp 0.05]
}

set worst [fit::worst_error $model_f3 $macro_f3]
set channel [open heldout.txt w]
puts $channel "code vctrl macro_mhz model_mhz"
foreach vctrl $compare_vctrl macro $macro_f3 model $model_f3 {
    puts $channel [format "%d %s %.3f %.3f" $compare_code $vctrl [expr {$macro / 1e6}] \
        [expr {$model / 1e6}]]
}
close $channel
foreach vctrl $compare_vctrl macro $macro_f3 model $model_f3 {
    puts [format "heldout_%s_code%d_macro_mhz = %.3f" [string map {. p} $vctrl] \
        $compare_code [expr {$macro / 1e6}]]
    puts [format "heldout_%s_code%d_model_mhz = %.3f" [string map {. p} $vctrl] \
        $compare_code [expr {$model / 1e6}]]
}
puts [format "f3_error_pct = %.3f" [dict get $worst error_pct]]
