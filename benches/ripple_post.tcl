# ----------------------------------------------------------------------------
# ripple_post.tcl  ripple sideband figures from the ripple bench
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] .. tcl window.tcl]
cd $env(SIGNOFF_DIR)

# in phase (1) and antiphase (2), each window checked first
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
