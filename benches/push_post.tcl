# ----------------------------------------------------------------------------
# push_post.tcl  supply pushing figures from the push bench
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] .. tcl figures.tcl]
cd $env(SIGNOFF_DIR)

# Each point's two 30 ns windows must agree within 50 kHz, which over the
# 0.18 V step is 0.28 MHz/V of pushing, a tenth of the worst corner's margin.
set settle_tolerance 50e3

window::lock lock.txt
set wave   [measure::read_table push_wave.txt]
set points [measure::read_table push_points.txt]

# x3 at each supply pair
set f3 {}
foreach from   [measure::column $points from] \
        middle [measure::column $points middle] \
        to     [measure::column $points to] {
    lappend f3 [expr {[window::settled $wave $from $middle $to \
        $settle_tolerance] / 1e6}]
}

# bench order to figure order
set order {0 2 3 1}
set vdd  [lmap index $order {lindex [measure::column $points vdd] $index}]
set vddd [lmap index $order {lindex [measure::column $points vddd] $index}]
set f3   [lmap index $order {lindex $f3 $index}]
set figures [figures::pushing $vdd $vddd $f3]

# figures
puts [format "together_mhz_per_v = %.2f" [dict get $figures together]]
puts [format "opposite_mhz_per_v = %.2f" [dict get $figures opposite]]
puts [format "pushing_mhz_per_v = %.2f"  [dict get $figures pushing]]
