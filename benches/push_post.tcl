# ----------------------------------------------------------------------------
# push_post.tcl  supply pushing figures from the push bench
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] .. tcl window.tcl]
cd $env(SIGNOFF_DIR)

set wave   [measure::read_table push_wave.txt]
set points [measure::read_table push_points.txt]
set t      [measure::column $wave time]

# x3 at each supply pair, and the forced-VCORE ring beside it
set f3 {}
set f3_ring {}
foreach from [measure::column $points from] to [measure::column $points to] {
    lappend f3 [expr {[window::x3_frequency $wave $from $to] / 1e6}]
    set ring_pp [measure::peak_to_peak $t [measure::column $wave ring2] \
        -from $from -to $to]
    if {$ring_pp < $measure::ring_min_pp} {
        error "forced-VCORE ring swings $ring_pp Vpp in $from..$to s"
    }
    lappend f3_ring [expr {3 * [measure::frequency $t \
        [measure::column $wave ring] -from $from -to $to -min_pp 0.5] / 1e6}]
}
set vdd   [measure::column $points vdd]
set vcore [measure::column $points vcore]

# both rails together, then in opposite directions
set together [measure::slope [lrange $vdd 0 1] [lrange $f3 0 1]]
set opposite [measure::slope [lrange $vdd 2 3] [lrange $f3 2 3]]
set ring     [measure::slope [lrange $vcore 0 1] [lrange $f3_ring 0 1]]

puts [format "together_mhz_per_v = %.2f"   $together]
puts [format "opposite_mhz_per_v = %.2f"   $opposite]
puts [format "pushing_mhz_per_v = %.2f"    [measure::worst \
    [list [expr {abs($together)}] [expr {abs($opposite)}]] -max]]
puts [format "ring_df3_dvcore_mhz_per_v = %.1f" $ring]
