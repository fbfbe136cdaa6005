# ----------------------------------------------------------------------------
# noise.tcl  x3 phase-noise estimate at 1 MHz offset
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] .. tcl noise.tcl]
source [file join [file dirname [file normalize [info script]]] .. tcl ngspice.tcl]

# ---------------------------------------------------------------- settings
set offset          1e6
set step            0.01
set core_voltage    0.9
set phase_count     24
set harmonics       15
set ring_nodes      {a1 a2 a3 b1 b2 b3}
set ring_min_pp     0.5
set tune_error      1e-3
set rppd_range      {0.7 1.4}

# Each window's halves must agree within this share of its step's change of
# x3, which bounds the error of a sensitivity at about 5 %.
set settle_share    0.05

# Core transient in ns. The fixture releases the rings at 10 ns. Each window
# starts 12 ns after its step and holds the five rising edges that
# measure::frequency needs down to an f0 of about 210 MHz.
set windows         {nominal {46 70} tune {82 106} core {118 142}}
set tune_step_time  70
set core_step_time  106
set edge            0.2

# lock point search
set lock_target     915e6
set lock_tolerance  0.015
set band_ratio      0.18
set tune_range      {0.70 0.83}

# ---------------------------------------------------------------- helpers
proc Bits {code} {
    list [expr {$code & 1}] [expr {($code >> 1) & 1}] [expr {($code >> 2) & 1}]
}

proc Stop {message} {
    puts stderr "noise: $message"
    exit 1
}

proc Setting {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        Stop "$name is not set"
    }
    return $default
}

proc Fill {template output substitutions} {
    set channel [open $template r]
    set text [read $channel]
    close $channel
    set text [string map $substitutions $text]
    if {[regexp {@[A-Z_]+@} $text token]} {
        Stop "$template leaves $token unfilled"
    }
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
}

# ngspice is judged by its log as well as its exit status, since a failed
# wrdata or meas inside .control leaves the status at 0.
proc Ngspice {deck log} {
    if {[catch {exec ngspice -b $deck >& $log}]} {
        Stop "ngspice failed on $deck, see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {
        {\mError\M}
        {\maborted\M}
        {[Tt]oo many iterations}
        {[Tt]imestep too small}
        {checkvalid}
        {no such vector}
    } {
        if {[regexp "(?n)^.*$pattern.*\$" $text line]} {
            Stop "ngspice on $deck: [string trim $line]"
        }
    }
}

proc Mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc Inside {t values from to} {
    set inside {}
    foreach time $t value $values {
        if {$time >= $from && $time <= $to} {
            lappend inside $value
        }
    }
    if {[llength $inside] < 3} {
        Stop "fewer than 3 samples between $from and $to s"
    }
    return $inside
}

proc Pwl {times values} {
    join [lmap time $times value $values {format "%.4gn %.6g" $time $value}]
}

# Frequency of the later half of a window's periods less that of the
# earlier half.
proc Drift {t v from to} {
    set window [Inside $t $v $from $to]
    set level [expr {([tcl::mathfunc::max {*}$window]
                      + [tcl::mathfunc::min {*}$window]) / 2.0}]
    set rises [measure::crossings $t $v $level rise $from $to]
    set periods [lmap earlier [lrange $rises 0 end-1] later [lrange $rises 1 end] {
        expr {$later - $earlier}}]
    set half [expr {[llength $periods] / 2}]
    if {$half < 2} {
        Stop "fewer than 4 periods of A1 between $from and $to s"
    }
    expr {1.0 / [Mean [lrange $periods end-[expr {$half - 1}] end]]
          - 1.0 / [Mean [lrange $periods 0 [expr {$half - 1}]]]}
}

# Ring devices with drain or source on each node, as ngspice noise vectors.
proc RingDevices {netlist nodes} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    if {![regexp -nocase {\n\.subckt\s+ring\s[^\n]*\n(.*?)\n\.ends} \
            $text - body]} {
        Stop "no ring subcircuit in $netlist"
    }
    set devices {}
    foreach line [split $body \n] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $fields] < 6 || ![string match x* [lindex $fields 0]]} {
            continue
        }
        lassign $fields name drain - source - model
        if {$model ni {sg13_lv_nmos sg13_lv_pmos}} {
            continue
        }
        foreach node [list $drain $source] {
            if {$node in $nodes} {
                dict lappend devices $node "onoise_n.xcore.xring.$name.n$model"
                break
            }
        }
    }
    foreach node $nodes {
        if {![dict exists $devices $node]} {
            Stop "no ring device has its drain or source on $node"
        }
    }
    return $devices
}

# ---------------------------------------------------------------- core transient
# Returns the three operating points, the Fourier series of every node over
# whole periods of the nominal window, and the core power over them.
proc Transient {root header netlist tune_voltage bits} {
    global windows step core_voltage edge tune_step_time core_step_time
    global harmonics ring_nodes ring_min_pp settle_share

    set tune_up  [expr {$tune_voltage + $step}]
    set tune_end [expr {$tune_step_time + $edge}]
    set core_end [expr {$core_step_time + $edge}]
    Fill [file join $root benches noise_tran.sp] noise_tran.sp [list \
        @HEADER@       $header \
        @NETLIST@      $netlist \
        @STDCELL@      [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref \
                           sg13g2_stdcell spice sg13g2_stdcell.spice] \
        @FIXTURE@      [file join $root benches core_fixture.inc] \
        @CORE_VOLTAGE@ $core_voltage \
        @TUNE_VOLTAGE@ $tune_voltage \
        @BAND0@        [lindex $bits 0] \
        @BAND1@        [lindex $bits 1] \
        @BAND2@        [lindex $bits 2] \
        @TUNE_STEPS@   [Pwl \
            [list 0 $tune_step_time $tune_end $core_step_time $core_end] \
            [list $tune_voltage $tune_voltage $tune_up $tune_up $tune_voltage]] \
        @CORE_STEPS@   [Pwl [list 0 $core_step_time $core_end] \
            [list $core_voltage $core_voltage [expr {$core_voltage + $step}]]] \
        @STOP@         [lindex [dict get $windows core] 1]n \
        @WAVE@         noise_wave.txt]
    Ngspice noise_tran.sp noise_tran.log

    set wave    [measure::read_table noise_wave.txt]
    set t       [measure::column $wave time]
    set a1      [measure::column $wave v(a1)]
    set vcore   [measure::column $wave v(vcore)]
    set vtune   [measure::column $wave v(vtune)]
    set current [measure::column $wave core_current]

    # operating point and x3 of each window
    set points {}
    dict for {name window} $windows {
        lassign [lmap time $window {expr {$time * 1e-9}}] from to
        set ring_pp [measure::peak_to_peak $t $a1 -from $from -to $to]
        if {$ring_pp < $ring_min_pp} {
            Stop [format "A1 swings %.3f Vpp in the %s window, the ring is\
                not running" $ring_pp $name]
        }
        set core [Mean [Inside $t $vcore $from $to]]
        dict set points $name all [expr {3 * [measure::frequency $t $a1 \
            -from $from -to $to -min_pp $ring_min_pp]}]
        dict set points $name drift [expr {3 * [Drift $t $a1 $from $to]}]
        dict set points $name vcore $core
        dict set points $name tune \
            [expr {$core - [Mean [Inside $t $vtune $from $to]]}]
        dict set points $name current [Mean [Inside $t $current $from $to]]
    }

    # settling
    foreach name {tune core} {
        set change [expr {abs([dict get $points $name all]
                              - [dict get $points nominal all])}]
        foreach window [list nominal $name] {
            set drift [expr {abs([dict get $points $window drift])}]
            if {$drift > $settle_share * $change} {
                Stop [format "x3 moves %.3f MHz within the %s window, against\
                    a %.3f MHz change for the %s step" [expr {$drift / 1e6}] \
                    $window [expr {$change / 1e6}] $name]
            }
        }
    }

    # whole periods from the first rising mid crossing of A1
    lassign [lmap time [dict get $windows nominal] {expr {$time * 1e-9}}] from to
    set window_a1 [Inside $t $a1 $from $to]
    set middle [expr {([tcl::mathfunc::max {*}$window_a1]
                       + [tcl::mathfunc::min {*}$window_a1]) / 2.0}]
    set start [lindex [measure::crossings $t $a1 $middle rise $from $to] 0]
    set period [expr {3.0 / [dict get $points nominal all]}]
    set periods [expr {int(($to - $start) / $period)}]

    set series {}
    foreach node [concat $ring_nodes sa sb] {
        dict set series $node [noise::fourier $t \
            [measure::column $wave v($node)] $start $period $periods \
            $harmonics]
    }
    set power [lmap v $vcore i $current {expr {$v * $i}}]
    set core_power [lindex \
        [noise::fourier $t $power $start $period $periods 1] 0]

    dict create points $points series $series core_power $core_power
}

# ---------------------------------------------------------------- ring noise
# Holds the core at each phase of the cycle, reads every node's capacitance
# and noise current there, and weights the noise by the ISF. Returns the
# ISF-weighted white and flicker sums in (rad/s)^2/Hz, Gamma_rms and q_max.
proc RingNoise {root header netlist f0 vcore vtune bits series} {
    global offset phase_count ring_nodes

    set phases [noise::phases $phase_count]
    set devices [RingDevices $netlist $ring_nodes]
    set frequencies [list [format %.6e $offset] [format %.6e $f0]]
    lassign $frequencies low high
    file mkdir ring_noise
    file delete admittance.txt

    # deck lines of each phase
    set lines {}
    for {set k 0} {$k < $phase_count} {incr k} {
        set x [lindex $phases $k]
        lappend lines "* phase $k"
        foreach node $ring_nodes {
            lappend lines [format "alter vh%s dc = %.6f" $node \
                [noise::series [dict get $series $node] $x]]
        }
        foreach node {sa sb} {
            lappend lines [format "alter v%s dc = %.6f" $node \
                [noise::series [dict get $series $node] $x]]
        }
        set index 0
        foreach node $ring_nodes {
            incr index
            lappend lines \
                "alter @vh$node\[acmag\] = 1" \
                "ac lin 1 $high $high" \
                "let conductance = real(-i(vh$node))" \
                "let susceptance = imag(-i(vh$node))" \
                "echo \"$k $index \$&conductance \$&susceptance\" >> admittance.txt" \
                "destroy all" \
                "alter @vh$node\[acmag\] = 0" \
                "noise v(out_$node) in$node lin 2 $low $high 1" \
                "setplot noise1" \
                "wrdata ring_noise/${k}_$node.txt onoise_spectrum\
                    [dict get $devices $node]" \
                "destroy all"
        }
        lappend lines ""
    }
    Fill [file join $root benches noise_ring.sp] noise_ring.sp [list \
        @HEADER@     $header \
        @NETLIST@    $netlist \
        @CORE@       [file join $root spice liatrio_core.spice] \
        @VCORE@      [format %.6f $vcore] \
        @VTUNE@      [format %.6f $vtune] \
        @BAND0@      [lindex $bits 0] \
        @BAND1@      [lindex $bits 1] \
        @BAND2@      [lindex $bits 2] \
        @ADMITTANCE@ admittance.txt \
        @PHASES@     [join $lines \n]]
    Ngspice noise_ring.sp noise_ring.log

    # node capacitance at each phase
    set admittance [measure::read_table admittance.txt \
        [expr {$phase_count * [llength $ring_nodes]}]]
    set omega [expr {2 * $noise::pi * $f0}]
    set capacitance {}
    foreach k [measure::column $admittance phase] \
            index [measure::column $admittance node] \
            susceptance [measure::column $admittance susceptance] {
        set node [lindex $ring_nodes [expr {int($index) - 1}]]
        if {$susceptance <= 0} {
            Stop "node $node shows no capacitance at phase $k"
        }
        dict set capacitance $node [expr {int($k)}] \
            [expr {$susceptance / $omega}]
    }
    set velocities {}
    set weights {}
    foreach node $ring_nodes {
        if {![dict exists $capacitance $node]
                || [dict size [dict get $capacitance $node]] != $phase_count} {
            Stop "admittance.txt lacks phases of node $node"
        }
        lappend velocities [lmap x $phases {
            noise::series [dict get $series $node] $x 1}]
        lappend weights [lmap k [lsort -integer \
            [dict keys [dict get $capacitance $node]]] {
            dict get $capacitance $node $k}]
    }
    set sensitivities [noise::projection $velocities $weights]

    # White noise is the node's total at f0. Flicker is each device's excess
    # at the offset over f0, kept apart because each device's slow noise
    # moves only the edges that it drives.
    set white 0.0
    set flicker 0.0
    set gammas {}
    set charges {}
    foreach node $ring_nodes h $sensitivities c $weights {
        set total {}
        set device_flicker {}
        for {set k 0} {$k < $phase_count} {incr k} {
            set densities [noise::read_densities ring_noise/${k}_$node.txt \
                $frequencies]
            lappend total [lindex [dict get $densities onoise_spectrum] 1]
            foreach device [dict get $devices $node] {
                if {![dict exists $densities $device]} {
                    Stop "ring_noise/${k}_$node.txt lacks $device"
                }
                lassign [dict get $densities $device] at_offset at_f0
                dict lappend device_flicker $device \
                    [expr {max($at_offset - $at_f0, 0.0)}]
            }
        }
        set white [expr {$white + [noise::white $h $total]}]
        dict for {device density} $device_flicker {
            set flicker [expr {$flicker + [noise::flicker $h $density]}]
        }

        set charge [expr {[Mean $c]
            * [noise::amplitude [dict get $series $node] $phases]}]
        lappend charges $charge
        lappend gammas {*}[lmap value $h {expr {$value * $charge}}]
    }
    dict create white $white flicker $flicker \
        gamma_rms [noise::rms $gammas] q_max [Mean $charges]
}

# ---------------------------------------------------------------- tuning path
# x3 frequency noise in Hz/sqrt(Hz) from the bias and LDO at the tuning
# voltage of the core transient, for both paths and each alone.
proc TuningNoise {root header netlist vdd nominal k_core k_tune resistance} {
    global offset tune_error rppd_range

    set core_offset [expr {[dict get $nominal current]
                           - [dict get $nominal vcore] / $resistance}]
    set tune [dict get $nominal tune]
    set low [format %.6e $offset]
    Fill [file join $root benches noise_tuning.sp] noise_tuning.sp [list \
        @HEADER@           $header \
        @NETLIST@          $netlist \
        @VDD@              $vdd \
        @CORE_RESISTANCE@  [format %.6g $resistance] \
        @CORE_OFFSET@      [format %.6g $core_offset] \
        @CORE_SENSITIVITY@ [format %.6g $k_core] \
        @TUNE_SENSITIVITY@ [format %.6g $k_tune] \
        @TUNE_VOLTAGE@     [format %.6f $tune] \
        @OFFSET@           $low \
        @POINT@            tuning_point.txt \
        @SUM@              tuning_sum.txt \
        @CORE_PATH@        tuning_core.txt \
        @TUNE_PATH@        tuning_tune.txt \
        @RPPD@             tuning_rppd.txt]
    Ngspice noise_tuning.sp noise_tuning.log

    set point [measure::read_table tuning_point.txt 1]
    set bias_tune [measure::column $point tune]
    if {abs($bias_tune - $tune) > $tune_error} {
        Stop [format "the bias block gives VCORE minus VTUNE of %.4f V, not\
            %.4f V" $bias_tune $tune]
    }

    # 4kT/R of the lone rppd, R from its current at 0.1 V
    set current [expr {abs([measure::column $point rppd_current])}]
    set density [lindex [dict get \
        [noise::read_densities tuning_rppd.txt [list $low]] onoise_spectrum] 0]
    set thermal [expr {4 * 1.380649e-23 * ($::env(SIGNOFF_TEMP) + 273.15)
                       * $current / 0.1}]
    set ratio [expr {$density / $thermal}]
    lassign $rppd_range lowest highest
    if {$ratio < $lowest || $ratio > $highest} {
        Stop [format "the kit's rppd makes %.2f times 4kT/R in .noise" $ratio]
    }

    set deviation {}
    foreach path {sum core tune} {
        set densities [noise::read_densities tuning_$path.txt [list $low]]
        dict set deviation $path \
            [expr {sqrt([lindex [dict get $densities onoise_spectrum] 0])}]
    }
    return $deviation
}

# ---------------------------------------------------------------- estimate
# Every failure, a Tcl error included, ends in one line on stderr and exit 1.
try {
    set root    [pwd]
    set dir     [Setting SIGNOFF_DIR]
    set header  [Setting SIGNOFF_HEADER]
    set netlist [Setting SIGNOFF_NETLIST]
    set vdd     [Setting SIGNOFF_VDD]
    Setting SIGNOFF_TEMP
    Setting PDK_ROOT
    set env(PDK) ihp-sg13g2

    # band code and tuning voltage of the first transient
    set given [expr {[info exists env(NOISE_CODE)] && $env(NOISE_CODE) ne ""}]
    set code         [Setting NOISE_CODE 3]
    set tune_voltage [Setting NOISE_TUNE_VOLTAGE 0.773]
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        Stop "NOISE_CODE must be a band code from 0 to 7, got \"$code\""
    }
    if {![measure::IsNumber $tune_voltage] || $tune_voltage <= 0
            || $tune_voltage >= $vdd} {
        Stop "NOISE_TUNE_VOLTAGE must lie inside 0..$vdd V, got\
            \"$tune_voltage\""
    }

    # KLU breaks .noise, so a header that selects it stops the bench.
    set channel [open $header r]
    set header_text [read $channel]
    close $channel
    if {[regexp -nocase {\mklu\M} $header_text]} {
        Stop "the corner header selects KLU, under which .noise is wrong"
    }

    ngspice::spiceinit $dir $root
    cd $dir

    # core transient and sensitivities of x3
    set transient [Transient $root $header $netlist $tune_voltage [Bits $code]]
    set points [dict get $transient points]
    set nominal [dict get $points nominal]
    set f3 [dict get $nominal all]
    set k_tune [noise::sensitivity $f3 [dict get $points tune all] \
        [expr {[dict get $points tune tune] - [dict get $nominal tune]}]]

    # Lock point. Unless the code is given, the first transient predicts the
    # code and tuning voltage that put x3 at 915 MHz, with x3 going as
    # 1 / (1 + 0.18 code) across the codes, and a third corrects the tuning
    # voltage alone, three transients at most.
    set runs 1
    while {!$given && $runs < 3
            && abs($f3 - $lock_target) > $lock_tolerance * $lock_target} {
        if {$runs == 1} {
            lassign [noise::lock_guess $f3 $k_tune $code $tune_voltage \
                $lock_target $band_ratio $tune_range] code tune_voltage
        } else {
            lassign $tune_range low high
            set tune_voltage [expr {min(max($tune_voltage
                + ($lock_target - $f3) / $k_tune, $low), $high)}]
        }
        set transient [Transient $root $header $netlist $tune_voltage \
            [Bits $code]]
        set points [dict get $transient points]
        set nominal [dict get $points nominal]
        set f3 [dict get $nominal all]
        set k_tune [noise::sensitivity $f3 [dict get $points tune all] \
            [expr {[dict get $points tune tune] - [dict get $nominal tune]}]]
        incr runs
    }
    set bits [Bits $code]
    set vcore_step [expr {[dict get $points core vcore]
                          - [dict get $nominal vcore]}]
    set k_core [noise::sensitivity $f3 [dict get $points core all] $vcore_step]
    set resistance [expr {$vcore_step / ([dict get $points core current]
                                         - [dict get $nominal current])}]
    if {$resistance <= 0} {
        Stop "the core current does not rise with VCORE"
    }

    # ring devices through the ISF, at f0 and then at x3
    set ring_noise [RingNoise $root $header $netlist [expr {$f3 / 3.0}] \
        [dict get $nominal vcore] \
        [expr {[dict get $nominal vcore] - [dict get $nominal tune]}] \
        $bits [dict get $transient series]]
    set ring_white [noise::x3_dbc [noise::phase_noise_dbc \
        [dict get $ring_noise white] $offset]]
    set ring_flicker [noise::x3_dbc [noise::phase_noise_dbc \
        [dict get $ring_noise flicker] $offset]]
    set ring [noise::sum_dbc $ring_white $ring_flicker]

    # bias and LDO through the x3 sensitivities
    set deviation [TuningNoise $root $header $netlist $vdd $nominal \
        $k_core $k_tune $resistance]
    set tuning [noise::fm_dbc [dict get $deviation sum] $offset]

    set total [noise::sum_dbc $ring $tuning]
    set core_power [dict get $transient core_power]
    set lines [list \
        pn_1mhz_dbc_hz          %.2f  $total \
        pn_ring_dbc_hz          %.2f  $ring \
        pn_ring_white_dbc_hz    %.2f  $ring_white \
        pn_ring_flicker_dbc_hz  %.2f  $ring_flicker \
        pn_tuning_dbc_hz        %.2f  $tuning \
        pn_vcore_dbc_hz         %.2f  [noise::fm_dbc \
                                          [dict get $deviation core] $offset] \
        pn_vtune_dbc_hz         %.2f  [noise::fm_dbc \
                                          [dict get $deviation tune] $offset] \
        gamma_rms               %.4f  [dict get $ring_noise gamma_rms] \
        q_max_fc                %.1f  [expr {[dict get $ring_noise q_max] * 1e15}] \
        x3_mhz                  %.3f  [expr {$f3 / 1e6}] \
        df3_dtune_mhz_per_v     %.1f  [expr {$k_tune / 1e6}] \
        df3_dvcore_mhz_per_v    %.1f  [expr {$k_core / 1e6}] \
        core_power_uw           %.1f  [expr {$core_power * 1e6}] \
        fom_db                  %.2f  [noise::fom_db $total $f3 $core_power] \
        band_code               %d    $code \
        tune_voltage_v          %.4f  $tune_voltage]
    foreach {name format value} $lines {
        puts [format "%s = $format" $name $value]
    }
} on error {message} {
    Stop $message
}
