# ----------------------------------------------------------------------------
# tune_post.tcl  tuning curve figures from the tune bench
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] .. tcl measure.tcl]
source [file join [file dirname [file normalize [info script]]] .. tcl window.tcl]
cd $env(SIGNOFF_DIR)

set wave   [measure::read_table tune_wave.txt]
set points [measure::read_table tune_points.txt]

# x3 frequency at every VCTRL point, each window checked first
set curve {}
foreach vctrl [measure::column $points vctrl] \
        from [measure::column $points from] to [measure::column $points to] {
    lappend curve $vctrl [window::x3_frequency $wave $from $to]
}

# band rows over the tuning window
set band [lmap {vctrl f} $curve {
    if {$vctrl < 0.2 - 1e-6 || $vctrl > 0.8 + 1e-6} continue
    set f
}]
puts [format "fmin_mhz = %.3f" [expr {[measure::worst $band -min] / 1e6}]]
puts [format "fmax_mhz = %.3f" [expr {[measure::worst $band -max] / 1e6}]]

# the curve must rise over the whole pin range
set steps {}
foreach {v1 f1} [lrange $curve 0 end-2] {v2 f2} [lrange $curve 2 end] {
    lappend steps [expr {($f2 - $f1) / 1e6}]
}
puts [format "min_step_mhz = %.3f" [measure::worst $steps -min]]

# ends of the pin range
puts [format "f_vctrl0_mhz = %.3f" [expr {[lindex $curve 1] / 1e6}]]
puts [format "f_vctrlvdd_mhz = %.3f" [expr {[lindex $curve end] / 1e6}]]

# tuning slope at 0.3, 0.5 and 0.7 V from the neighbouring points
set table [dict create {*}$curve]
foreach centre {0.3 0.5 0.7} name {slope03 slope05 slope07} {
    set low  [window::at $table [expr {$centre - 0.1}]]
    set high [window::at $table [expr {$centre + 0.1}]]
    set slope [measure::slope [list [expr {$centre - 0.1}] [expr {$centre + 0.1}]] \
        [list [expr {$low / 1e6}] [expr {$high / 1e6}]]]
    puts [format "%s_mhz_per_v = %.1f" $name $slope]
}
