# ----------------------------------------------------------------------------
# figures.tcl  bench figures from measured points and waves
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] window.tcl]

namespace eval figures {
    # band row tuning window
    variable band_vctrl_low  0.2
    variable band_vctrl_high 0.8
}

proc figures::Fail {who message} {
    return -code error -errorcode [list FIGURES $who] "figures::$who: $message"
}

# ---------------------------------------------------------------- start-up

# final amplitude, last 50 ns
proc figures::envelope_t90 {wave signal t_start min_pp} {
    set t [measure::column $wave time]
    set v [measure::column $wave $signal]
    set late [expr {[lindex $t end] - 50e-9}]
    if {$late <= $t_start} {
        Fail envelope_t90 "the wave ends within 50 ns of $t_start s"
    }
    set cycles [measure::cycle_pp $t $v -from $t_start -min_pp $min_pp]
    set final [measure::amplitude_pp $t $v -from $late -min_pp $min_pp -mean]
    measure::t90 [dict get $cycles times] [dict get $cycles amplitudes] \
        $t_start $final
}

# edges at half EN high
proc figures::release {wave} {
    set t     [measure::column $wave time]
    set en    [measure::column $wave en]
    set run   [measure::column $wave run]
    set high  [measure::worst $en -max]
    if {$high <= 0} {
        Fail release "EN never rises above 0 V"
    }
    set enable  [lindex [measure::crossings $t $en [expr {$high / 2}] rise] 0]
    set release [lindex [measure::crossings $t $run [expr {$high / 2}] fall] 0]
    if {$release < $enable} {
        Fail release "RUN falls at $release s, before enable at $enable s"
    }
    set index [expr {max([lsearch -bisect -real $t $release], 0)}]
    dict create enable $enable release $release \
        vcore [lindex [measure::column $wave vcore] $index] \
        a1b1 [lindex [measure::column $wave a1b1] $index]
}

# ---------------------------------------------------------------- tuning curve

# {vctrl frequency} pairs, rising VCTRL
proc figures::tune {curve} {
    variable band_vctrl_low
    variable band_vctrl_high
    if {[llength $curve] % 2 || [llength $curve] < 6} {
        Fail tune "the curve needs at least 3 {vctrl frequency} pairs"
    }
    measure::Numbers tune curve $curve
    set vctrl [lmap {v f} $curve {set v}]
    measure::Increasing tune VCTRL $vctrl
    if {[llength [lsort -unique -real $vctrl]] != [llength $vctrl]} {
        Fail tune "VCTRL repeats a point"
    }

    set band {}
    foreach {v f} $curve {
        if {$v >= $band_vctrl_low - 1e-6 && $v <= $band_vctrl_high + 1e-6} {
            lappend band [expr {$f / 1e6}]
        }
    }
    if {[llength $band] < 2} {
        Fail tune "fewer than 2 points between $band_vctrl_low and\
            $band_vctrl_high V"
    }

    set steps {}
    foreach {v1 f1} [lrange $curve 0 end-2] {v2 f2} [lrange $curve 2 end] {
        lappend steps [expr {($f2 - $f1) / 1e6}]
    }
    dict create \
        fmin_mhz     [measure::worst $band -min] \
        fmax_mhz     [measure::worst $band -max] \
        min_step_mhz [measure::worst $steps -min] \
        f_first_mhz  [expr {[lindex $curve 1] / 1e6}] \
        f_last_mhz   [expr {[lindex $curve end] / 1e6}]
}

# slope over +- 0.1 V
proc figures::tune_slope {curve centre} {
    set table [dict create {*}$curve]
    set low   [expr {$centre - 0.1}]
    set high  [expr {$centre + 0.1}]
    measure::slope [list $low $high] [list \
        [expr {[window::at $table $low] / 1e6}] \
        [expr {[window::at $table $high] / 1e6}]]
}

# ---------------------------------------------------------------- pushing

# together pair, then apart pair
proc figures::pushing {vdd vddd f3_mhz} {
    if {[llength $vdd] != 4 || [llength $vddd] != 4 || [llength $f3_mhz] != 4} {
        Fail pushing "needs 4 points of VDD, VDDD and x3, got [llength $vdd],\
            [llength $vddd] and [llength $f3_mhz]"
    }
    measure::Numbers pushing VDD $vdd
    measure::Numbers pushing VDDD $vddd
    measure::Numbers pushing x3 $f3_mhz
    lassign $vdd vdd0 vdd1 vdd2 vdd3
    lassign $vddd vddd0 vddd1 vddd2 vddd3
    if {abs($vdd0 - $vddd0) > 1e-6 || abs($vdd1 - $vddd1) > 1e-6} {
        Fail pushing "the first two points must move VDD and VDDD together"
    }
    if {($vdd2 - $vdd3) * ($vddd2 - $vddd3) >= 0} {
        Fail pushing "the last two points must move VDD and VDDD apart"
    }
    set together [measure::slope [lrange $vdd 0 1] [lrange $f3_mhz 0 1]]
    set opposite [measure::slope [lrange $vdd 2 3] [lrange $f3_mhz 2 3]]
    dict create together $together opposite $opposite \
        pushing [measure::worst [list [expr {abs($together)}] \
            [expr {abs($opposite)}]] -max]
}

# ---------------------------------------------------------------- LDO loop gain

# complex numbers as {real imaginary}
proc figures::Add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc figures::Sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}
proc figures::Mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc figures::Div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        Fail loop_gain "division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] \
        [expr {($ai * $br - $ar * $bi) / $norm}]
}

# The divider's top branch, known from its replica (g11, g12), is taken out
# of the closed loop's two-port, and a Middlebrook double injection between
# it and FB is solved on the rest. T = (Tv Ti - 1) / (Tv + Ti + 2).
proc figures::loop_gain {z11 z12 z21 z22 g11 g12} {
    foreach value [list $z11 $z12 $z21 $z22 $g11 $g12] {
        if {[llength $value] != 2} {
            Fail loop_gain "\"$value\" is not a complex {real imaginary}"
        }
        measure::Numbers loop_gain "complex value" $value
    }
    set det [Sub [Mul $z11 $z22] [Mul $z12 $z21]]
    set y11 [Sub [Div $z22 $det] $g11]
    set y12 [Sub [Div [Sub {0 0} $z12] $det] $g12]
    set y21 [Sub [Div [Sub {0 0} $z21] $det] $g12]
    set y22 [Sub [Div $z11 $det] $g11]

    set ca [Add $y11 $g11]
    set cb [Add $y12 $g12]
    set cc [Add $y21 $g12]
    set cd [Add $y22 $g11]
    set dd [Sub [Mul $ca $cd] [Mul $cb $cc]]

    # voltage injection
    set vy [Div [Sub [Mul $cc $y12] [Mul $ca $y22]] $dd]
    set tv [Div [Sub {0 0} $vy] [Add $vy {1 0}]]

    # current injection
    set w1 [Div [Sub {0 0} $cb] $dd]
    set wx [Div $ca $dd]
    set ti [Div [Add [Mul $g12 $w1] [Mul $g11 $wx]] \
        [Add [Mul $y21 $w1] [Mul $y22 $wx]]]

    Div [Sub [Mul $tv $ti] {1 0}] [Add [Add $tv $ti] {2 0}]
}

# margins at the first falls
proc figures::margins {frequencies loop} {
    if {[llength $frequencies] != [llength $loop] || [llength $loop] < 3} {
        Fail margins "needs at least 3 frequencies with a loop gain each"
    }
    measure::Numbers margins frequency $frequencies
    measure::Increasing margins frequency $frequencies
    set gains {}
    set phases {}
    set previous ""
    foreach value $loop {
        if {[llength $value] != 2} {
            Fail margins "\"$value\" is not a complex {real imaginary}"
        }
        measure::Numbers margins "loop gain" $value
        lassign $value re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} {
            Fail margins "the loop gain is zero"
        }
        lappend gains [expr {20 * log10($magnitude)}]
        set phase [expr {atan2($im, $re) * 180 / acos(-1)}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360 * round(($phase - $previous) / 360.0)}]
        }
        lappend phases $phase
        set previous $phase
    }
    if {abs([lindex $phases 0]) > 90 || [lindex $gains 0] < 0} {
        Fail margins "the loop gain has the wrong sign or no gain at\
            [lindex $frequencies 0] Hz"
    }

    set crossing [FallThrough $frequencies $gains 0 $phases]
    if {$crossing eq ""} {
        Fail margins "|T| never falls through 0 dB"
    }
    set phase180 [FallThrough $frequencies $phases -180 $gains]
    if {$phase180 eq ""} {
        Fail margins "the phase never falls through -180 deg"
    }
    dict create phase_margin_deg [expr {180 + $crossing}] \
        gain_margin_db [expr {-$phase180}]
}

# other at the first fall
proc figures::FallThrough {frequencies values level other} {
    set index 0
    foreach value0 [lrange $values 0 end-1] value1 [lrange $values 1 end] {
        if {$value0 >= $level && $value1 < $level} {
            set fraction [expr {($level - $value0) / ($value1 - $value0)}]
            set other0 [lindex $other $index]
            set other1 [lindex $other $index+1]
            return [expr {$other0 + $fraction * ($other1 - $other0)}]
        }
        incr index
    }
    return ""
}
