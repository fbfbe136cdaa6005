# ----------------------------------------------------------------------------
# ring_vcore_post.tcl  ring dF3/dVCORE from the forced-VCORE copy
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] .. tcl window.tcl]
cd $env(SIGNOFF_DIR)

# settling rule
set settle_tolerance 50e3

set wave   [measure::read_table ring_wave.txt]
set points [measure::read_table ring_points.txt 2]
set t      [measure::column $wave time]
set ring   [measure::column $wave ring]

# copy x3 per VCORE point
set f3 {}
foreach from   [measure::column $points from] \
        middle [measure::column $points middle] \
        to     [measure::column $points to] {
    set ring_pp [measure::peak_to_peak $t [measure::column $wave ring2] \
        -from $from -to $to]
    if {$ring_pp < $measure::ring_min_pp} {
        error "forced-VCORE ring swings $ring_pp Vpp in $from..$to s"
    }
    set first [expr {3 * [measure::frequency $t $ring -from $from \
        -to $middle -min_pp 0.5]}]
    set last  [expr {3 * [measure::frequency $t $ring -from $middle \
        -to $to -min_pp 0.5]}]
    if {abs($last - $first) > $settle_tolerance} {
        error [format "x3 of the copy moves %.1f kHz between windows" \
            [expr {($last - $first) / 1e3}]]
    }
    lappend f3 [expr {$last / 1e6}]
}
# slope
puts [format "ring_df3_dvcore_mhz_per_v = %.1f" \
    [measure::slope [measure::column $points vcore] $f3]]
