# ----------------------------------------------------------------------------
# lo_post.tcl  lo bench figures from its steady window
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] .. tcl window.tcl]
cd $env(SIGNOFF_DIR)

# The halves must agree within 0.25 MHz, an eighth of the lock row's 2 MHz,
# so the lock frequency comes from a settled ring.
set settle_tolerance 0.25e6

set wave [measure::read_table lo_wave.txt]
set t    [measure::column $wave time]
set lo   [measure::column $wave lo]
set w0   [measure::column $wave w0]

# lock point and window checks
window::lock lock.txt
set from   [lindex $t 0]
set to     [lindex $t end]
set lo_pp  [window::valid $wave $from $to]
window::settled $wave $from [expr {($from + $to) / 2}] $to $settle_tolerance

# frequencies
set f_lo [measure::frequency $t $lo -min_pp 0.05]
set f_w0 [measure::frequency $t $w0 -min_pp 0.5]

# 2 f0, 4 f0 spurs
set spectrum [measure::read_table lo_spectrum.txt]
set spur610  [measure::spectrum_dbc $spectrum $f_lo [expr {2 * $f_w0}]]
set spur1220 [measure::spectrum_dbc $spectrum $f_lo [expr {4 * $f_w0}]]

# supply current, both rails
set idd      [measure::column $wave idd]
set idd_mean [expr {[tcl::mathop::+ {*}$idd] / [llength $idd]}]

# figures
puts [format "ratio = %.5f"          [measure::ratio $f_lo $f_w0]]
puts [format "lock_mhz = %.3f"       [expr {$f_lo / 1e6}]]
puts [format "amplitude_mvpp = %.1f" [expr {$lo_pp * 1e3}]]
puts [format "spur610_dbc = %.2f"    $spur610]
puts [format "spur1220_dbc = %.2f"   $spur1220]
puts [format "idd_ma = %.4f"         [expr {$idd_mean * 1e3}]]
puts [format "duty_pct = %.2f"       [measure::duty $t $w0]]
