# ----------------------------------------------------------------------------
# tune_post.tcl  tuning curve figures from the tune bench
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] .. tcl figures.tcl]
cd $env(SIGNOFF_DIR)

# Each point's two windows must agree within 0.25 MHz, a quarter of the 1 MHz
# that tune_monotonic allows between neighbouring points.
set settle_tolerance 0.25e6

set wave   [measure::read_table tune_wave.txt]
set points [measure::read_table tune_points.txt]

# Points are sorted by VCTRL, since the bench reads the low ones going down.
set curve {}
foreach vctrl  [measure::column $points vctrl] \
        from   [measure::column $points from] \
        middle [measure::column $points middle] \
        to     [measure::column $points to] {
    lappend curve $vctrl [window::settled $wave $from $middle $to \
        $settle_tolerance]
}
set figures [figures::tune [lsort -real -stride 2 -index 0 $curve]]

# figures
puts [format "fmin_mhz = %.3f"       [dict get $figures fmin_mhz]]
puts [format "fmax_mhz = %.3f"       [dict get $figures fmax_mhz]]
puts [format "min_step_mhz = %.3f"   [dict get $figures min_step_mhz]]
puts [format "f_vctrl0_mhz = %.3f"   [dict get $figures f_first_mhz]]
puts [format "f_vctrlvdd_mhz = %.3f" [dict get $figures f_last_mhz]]

# tuning slopes
foreach centre {0.3 0.5 0.7} name {slope03 slope05 slope07} {
    puts [format "%s_mhz_per_v = %.1f" $name [figures::tune_slope $curve $centre]]
}
