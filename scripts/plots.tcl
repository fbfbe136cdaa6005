#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# plots.tcl  datasheet plots from a sign-off run's bench folders
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/plots.tcl SPEC_FOLDER OUT_FOLDER
# SPEC_FOLDER holds BENCH/CORNER run folders (build/signoff/liatrio/spec after
# a whole run). Writes tune.png, startup.png and spectrum.png through gnuplot,
# with their data in build/plots.

source [file join [file dirname [file normalize [info script]]] .. tcl window.tcl]
lassign $argv spec out
file mkdir $out
set data build/plots
file mkdir $data

proc gnuplot {script} {
    set channel [open "|gnuplot" w]
    puts $channel $script
    close $channel
}

# ---------------------------------------------------------------- tuning curves
set curves {}
foreach corner {typ slow_cold fast_hot} {
    set folder [file join $spec tune $corner]
    set wave   [measure::read_table [file join $folder tune_wave.txt]]
    set points [measure::read_table [file join $folder tune_points.txt]]
    set path [file join $data tune_$corner.dat]
    set channel [open $path w]
    foreach vctrl [measure::column $points vctrl] \
            from [measure::column $points from] to [measure::column $points to] {
        puts $channel "$vctrl [expr {[window::x3_frequency $wave $from $to] / 1e6}]"
    }
    close $channel
    lappend curves "'$path' using 1:2 with linespoints title '$corner'"
}
gnuplot "set terminal pngcairo size 640,400 font ',10' noenhanced
set output '[file join $out tune.png]'
set xlabel 'VCTRL (V)'
set ylabel 'x3 frequency (MHz)'
set grid
set key left top
set object 1 rect from 0.2,902 to 0.8,928 fillcolor rgb '#d0d0d0' fillstyle solid 0.5 noborder behind
plot [join $curves ,]"

# ---------------------------------------------------------------- start-up
set wave [measure::read_table [file join $spec startup typ startup_wave.txt]]
set path [file join $data startup_typ.dat]
set channel [open $path w]
set index 0
foreach time [measure::column $wave time] lo [measure::column $wave lo] \
        vcore [measure::column $wave vcore] {
    if {$index % 10 == 0} {
        puts $channel "[expr {$time * 1e9}] [expr {$lo * 1e3}] [expr {$vcore * 1e3}]"
    }
    incr index
}
close $channel
gnuplot "set terminal pngcairo size 640,400 font ',10' noenhanced
set output '[file join $out startup.png]'
set xlabel 'time after the start of the run (ns)'
set ylabel 'mV'
set grid
plot '$path' using 1:2 with lines title 'LO_P - LO_N', '$path' using 1:3 with lines title 'VCORE'"

# ---------------------------------------------------------------- spectrum
set spectrum [measure::read_table [file join $spec lo typ lo_spectrum.txt]]
set magnitude [lindex [dict get $spectrum names] 1]
set values [measure::column $spectrum $magnitude]
set peak [measure::worst $values -max]
set path [file join $data spectrum_typ.dat]
set channel [open $path w]
foreach frequency [measure::column $spectrum frequency] value $values {
    if {$frequency > 2.5e9} break
    puts $channel "[expr {$frequency / 1e6}] [expr {20 * log10(max($value, 1e-12) / $peak)}]"
}
close $channel
gnuplot "set terminal pngcairo size 640,400 font ',10' noenhanced
set output '[file join $out spectrum.png]'
set xlabel 'frequency (MHz)'
set ylabel 'dBc'
set yrange \[-120:5\]
set grid
plot '$path' using 1:2 with lines title 'LO at the mixer load, typ'"
