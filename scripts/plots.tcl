#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# plots.tcl  datasheet plots from a sign-off run's bench folders
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/plots.tcl SPEC_FOLDER RECORDS_FOLDER OUT_FOLDER
# SPEC_FOLDER holds BENCH/CORNER run folders (build/signoff/liatrio/spec after
# a whole run), RECORDS_FOLDER the model's records of that run
# (scripts/model_records.tcl). Data go to build/plots.

source [file join [file dirname [file normalize [info script]]] .. tcl figures.tcl]
lassign $argv spec records out
if {$out eq ""} {
    error "usage: plots.tcl SPEC_FOLDER RECORDS_FOLDER OUT_FOLDER"
}
file mkdir $out
set data build/plots
file mkdir $data

proc gnuplot {script} {
    set channel [open "|gnuplot" w]
    puts $channel $script
    close $channel
}

# a spectrum in dBc of its own peak, between low and high Hz
proc spectrum_data {file path low high} {
    set spectrum [measure::read_table $file]
    set magnitude [lindex [dict get $spectrum names] 1]
    set values [measure::column $spectrum $magnitude]
    set peak [measure::worst $values -max]
    set channel [open $path w]
    foreach frequency [measure::column $spectrum frequency] value $values {
        if {$frequency >= $low && $frequency <= $high} {
            puts $channel "[expr {$frequency / 1e6}] [expr {20 * log10(max($value, 1e-12) / $peak)}]"
        }
    }
    close $channel
}

# ---------------------------------------------------------------- tuning curves
set curves {}
foreach corner {typ slow_cold fast_hot} {
    set folder [file join $spec tune $corner]
    set wave   [measure::read_table [file join $folder tune_wave.txt]]
    set points [measure::read_table [file join $folder tune_points.txt]]
    set path [file join $data tune_$corner.dat]
    # points are read below 0.5 V going down, so they are sorted by VCTRL;
    # each is settled by the tune post script's rule, 0.25 MHz
    set curve {}
    foreach vctrl  [measure::column $points vctrl] \
            from   [measure::column $points from] \
            middle [measure::column $points middle] \
            to     [measure::column $points to] {
        set frequency [window::settled $wave $from $middle $to 0.25e6]
        lappend curve [list $vctrl [expr {$frequency / 1e6}]]
    }
    set channel [open $path w]
    foreach point [lsort -real -index 0 $curve] {
        puts $channel [join $point " "]
    }
    close $channel
    lappend curves "'$path' using 1:2 with points pointtype 7 pointsize 0.8 title '$corner, transistors'"
}

# model curves of every band code at typ
proc records_data {records corner data} {
    set table [measure::read_table [file join $records ${corner}_tuning.txt]]
    set path [file join $data model_$corner.dat]
    set channel [open $path w]
    set columns [dict get $table names]
    foreach name $columns {
        set values($name) [measure::column $table $name]
    }
    set index 0
    foreach vctrl $values(vctrl) {
        puts $channel [join [lmap name $columns {lindex $values($name) $index}]]
        incr index
    }
    close $channel
    return $path
}
set path [records_data $records typ $data]
for {set code 0} {$code < 8} {incr code} {
    set column [expr {2 * $code + 2}]
    lappend curves "'$path' using 1:$column with lines linecolor rgb '#909090' notitle"
}
gnuplot "set terminal pngcairo size 640,400 font ',10' noenhanced
set output '[file join $out tune.png]'
set xlabel 'VCTRL (V)'
set ylabel 'x3 frequency (MHz)'
set grid
set key left top
set xrange \[0:1.2\]
set label 10 'model at typ, codes 0 (top) to 7' at 0.62, 640
set object 1 rect from 0.2,902 to 0.8,928 fillcolor rgb '#f0c0c0' fillstyle solid 0.6 noborder behind
plot [join $curves ,]"

# ---------------------------------------------------------------- start-up
# enable edge and the 300 ns start-up limit after it
set wave [measure::read_table [file join $spec startup typ startup_wave.txt]]
set time_ns [lmap time [measure::column $wave time] {expr {$time * 1e9}}]
set en [measure::column $wave en]
set enable [lindex [measure::crossings $time_ns $en \
    [expr {[measure::worst $en -max] / 2}] rise] 0]
set limit [expr {$enable + 300}]
set path [file join $data startup_typ.dat]
set channel [open $path w]
set index 0
foreach time $time_ns lo [measure::column $wave lo] \
        vcore [measure::column $wave vcore] {
    if {$index % 10 == 0} {
        puts $channel "$time [expr {$lo * 1e3}] [expr {$vcore * 1e3}]"
    }
    incr index
}
close $channel
gnuplot "set terminal pngcairo size 640,400 font ',10' noenhanced
set output '[file join $out startup.png]'
set xlabel 'time after the start of the run (ns)'
set ylabel 'mV'
set grid
set arrow 1 from $enable, graph 0 to $enable, graph 1 nohead dashtype 2 linecolor rgb '#404040'
set label 1 'EN' at $enable, graph 0.95 offset 0.5,0
set arrow 2 from $limit, graph 0 to $limit, graph 1 nohead dashtype 3 linecolor rgb '#c00000'
set label 2 '300 ns limit' at $limit, graph 0.95 right offset -0.5,0 textcolor rgb '#c00000'
set key right bottom opaque
plot '$path' using 1:2 with lines title 'LO_P - LO_N', '$path' using 1:3 with lines title 'VCORE'"

# ---------------------------------------------------------------- spectrum
# spurs at 2 f0 and 4 f0 against the -30 dBc limit, nominal devices
set lo_wave [measure::read_table [file join $spec lo typ lo_wave.txt]]
set f0_mhz [expr {[measure::frequency [measure::column $lo_wave time] \
    [measure::column $lo_wave w0] -min_pp 0.5] / 1e6}]
set path [file join $data spectrum_typ.dat]
spectrum_data [file join $spec lo typ lo_spectrum.txt] $path 0 2.5e9
set spur2 [expr {2 * $f0_mhz}]
set spur4 [expr {4 * $f0_mhz}]
gnuplot "set terminal pngcairo size 640,400 font ',10' noenhanced
set output '[file join $out spectrum.png]'
set xlabel 'frequency (MHz)'
set ylabel 'dBc'
set yrange \[-120:5\]
set grid
set arrow 1 from 0,-30 to 2500,-30 nohead dashtype 3 linecolor rgb '#c00000'
set label 1 '-30 dBc limit' at 2450,-27 right textcolor rgb '#c00000'
set arrow 2 from $spur2, graph 0 to $spur2, graph 1 nohead dashtype 2 linecolor rgb '#404040'
set label 2 '2 f0' at $spur2, graph 0.05 offset 0.5,0
set arrow 3 from $spur4, graph 0 to $spur4, graph 1 nohead dashtype 2 linecolor rgb '#404040'
set label 3 '4 f0' at $spur4, graph 0.05 offset 0.5,0
plot '$path' using 1:2 with lines title 'LO at the mixer load, typ, nominal devices'"

# ---------------------------------------------------------------- ripple
# sidebands 20 MHz off the carrier, supplies in phase, typ
set path [file join $data ripple_typ.dat]
spectrum_data [file join $spec ripple typ ripple_spectrum_1] $path 700e6 1130e6
gnuplot "set terminal pngcairo size 640,400 font ',10' noenhanced
set output '[file join $out ripple.png]'
set xlabel 'frequency (MHz)'
set ylabel 'dBc'
set yrange \[-90:5\]
set grid
set arrow 1 from 700,-30 to 1130,-30 nohead dashtype 3 linecolor rgb '#c00000'
set label 1 '-30 dBc limit' at 1120,-27 right textcolor rgb '#c00000'
plot '$path' using 1:2 with lines title 'LO with 20 mVpp, 20 MHz on VDD and VDDD in phase, typ'"

# ---------------------------------------------------------------- model
# model against the whole macro at the held-out points of each corner
set curves {}
foreach corner {typ slow_cold fast_hot} color {#000000 #0060c0 #c03000} {
    set path [records_data $records $corner $data]
    set heldout [measure::read_table [file join $spec model $corner heldout.txt] 1]
    set code [lindex [measure::column $heldout code] 0]
    set column [expr {2 * $code + 2}]
    set points [file join $data heldout_$corner.dat]
    set channel [open $points w]
    foreach vctrl [measure::column $heldout vctrl] macro [measure::column $heldout macro_mhz] {
        puts $channel "$vctrl $macro"
    }
    close $channel
    lappend curves "'$path' using 1:$column with lines linecolor rgb '$color' title '$corner, model, code $code'"
    lappend curves "'$points' using 1:2 with points pointtype 7 linecolor rgb '$color' title '$corner, transistors'"
}
gnuplot "set terminal pngcairo size 640,400 font ',10' noenhanced
set output '[file join $out model.png]'
set xlabel 'VCTRL (V)'
set ylabel 'x3 frequency (MHz)'
set grid
set key left top
set xrange \[0:1.2\]
plot [join $curves ,]"
