# ----------------------------------------------------------------------------
# ripple_post.tcl  ripple sideband figures from the ripple bench
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] .. tcl window.tcl]
cd $env(SIGNOFF_DIR)

# x3 must agree within 0.1 MHz over the two 30 ns windows before the ripple
# starts, since the ripple's own FM moves any window once it runs.
set settle_tolerance 0.1e6

# lock and drift before ripple
window::lock lock.txt
set wave [measure::read_table ripple_wave_0]
set t    [measure::column $wave time]
set from [lindex $t 0]
set to   [lindex $t end]
window::settled $wave $from [expr {($from + $to) / 2}] $to $settle_tolerance

# in phase and antiphase
set sidebands {}
foreach case {1 2} name {inphase antiphase} {
    set wave [measure::read_table ripple_wave_$case]
    set t    [measure::column $wave time]
    set f_lo [window::x3_frequency $wave [lindex $t 0] [lindex $t end]]
    set spectrum [measure::read_table ripple_spectrum_$case]
    set level [measure::sideband_dbc $spectrum $f_lo 20e6]
    puts [format "%s_dbc = %.2f" $name $level]
    lappend sidebands $level
}
puts [format "sideband_dbc = %.2f" [measure::worst $sidebands -max]]
