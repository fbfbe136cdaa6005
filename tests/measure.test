# ----------------------------------------------------------------------------
# measure.test  known-answer tests of the measurement library
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. tcl measure.tcl]

# ---------------------------------------------------------------- helpers

# expected result is {value tolerance}
proc within {expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}
customMatch within within

# Steps vary by +-30 % so that crossings fall between samples.
proc sine {frequency amplitude {offset 0.0} {cycles 10} {phase 0.3}} {
    set pi [expr {acos(-1)}]
    set step [expr {1.0 / (37 * $frequency)}]
    set t {}
    set v {}
    set time 0.0
    while {$time <= $cycles / $frequency} {
        lappend t $time
        lappend v [expr {$offset + $amplitude
                         * sin(2 * $pi * $frequency * $time + $phase)}]
        set time [expr {$time + $step * (1 + 0.3 * sin(17 * [llength $t]))}]
    }
    list $t $v
}

# spectrum, 1 MHz bins
proc spectrum {tones} {
    set frequencies {}
    set magnitudes {}
    for {set bin 0} {$bin <= 2000} {incr bin} {
        lappend frequencies [expr {$bin * 1e6}]
        lappend magnitudes [expr {[dict exists $tones $bin]
                                  ? [dict get $tones $bin] : 1e-7}]
    }
    dict create names {frequency mag(v(lo))} \
        frequency $frequencies mag(v(lo)) $magnitudes
}

set tran [measure::read_table [file join $cases rc_tran.txt]]
set fft  [measure::read_table [file join $cases rc_fft.txt]]
set pulse_t [measure::column $tran time]
set pulse_v [measure::column $tran v(in)]

# ---------------------------------------------------------------- tables

test read_table-1.1 {ngspice transient} -body {
    list [dict get $tran names] [llength [measure::column $tran v(out)]]
} -result {{time v(in) v(out)} 409}

test read_table-1.2 {ngspice spectrum} -body {
    list [dict get $fft names] [llength [measure::column $fft frequency]]
} -result {{frequency mag(v(tone))} 65}

test read_table-2.1 {missing file} -body {
    measure::read_table [file join $cases absent.txt]
} -returnCodes error -match glob -result {*no such file*}

test read_table-2.2 {empty file} -body {
    measure::read_table [file join $cases empty.txt]
} -returnCodes error -match glob -result {*is empty}

test read_table-2.3 {text in a number field} -body {
    measure::read_table [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*line 4*non-number "unknown"}

test read_table-2.4 {ragged rows} -body {
    measure::read_table [file join $cases ragged.txt]
} -returnCodes error -match glob -result {*line 4*2 fields*}

test read_table-2.5 {no header} -body {
    measure::read_table [file join $cases noheader.txt]
} -returnCodes error -match glob -result {*no header*}

test read_table-2.6 {fewer than 3 rows} -body {
    measure::read_table [file join $cases short.txt]
} -returnCodes error -match glob -result {*2 data rows*}

test column-2.1 {absent column} -body {
    measure::column $tran v(lo_p)
} -returnCodes error -match glob -result {*no column "v(lo_p)"*}

# ---------------------------------------------------------------- crossings, frequency and duty

test crossings-1.1 {rising and falling edges in a window} -body {
    set t {0 1 2 3 4}
    set v {0 1 0 1 0}
    list [measure::crossings $t $v 0.5 rise] \
        [measure::crossings $t $v 0.25 fall 2 4]
} -result {{0.5 2.5} 3.75}

test crossings-2.1 {bad edge} -body {
    measure::crossings {0 1 2} {0 1 0} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

test frequency-1.1 {915 MHz sine} -body {
    lassign [sine 915e6 0.3 0.6] t v
    measure::frequency $t $v
} -match within -result {915e6 0.9e6}

test frequency-1.2 {window of a 305 MHz sine} -body {
    lassign [sine 305e6 0.75 0.6 20] t v
    measure::frequency $t $v -from 10e-9 -to 50e-9 -min_pp 0.05
} -match within -result {305e6 0.3e6}

test frequency-1.3 {ngspice pulse train} -body {
    measure::frequency $pulse_t $pulse_v
} -match within -result {12.5e6 0.0125e6}

test frequency-2.1 {dead residue of 1 uV} -body {
    lassign [sine 915e6 1e-6 0.6] t v
    measure::frequency $t $v -min_pp 0.05
} -returnCodes error -match glob -result {*below -min_pp*dead}

test frequency-2.2 {dead residue at the default floor} -body {
    lassign [sine 915e6 1e-6 0.6] t v
    measure::frequency $t $v
} -returnCodes error -match glob -result {*below -min_pp*dead}

test frequency-2.3 {three cycles} -body {
    lassign [sine 915e6 0.3 0.6 3] t v
    measure::frequency $t $v
} -returnCodes error -match glob -result {*at least 4*}

test frequency-2.4 {NaN sample} -body {
    lassign [sine 915e6 0.3 0.6] t v
    measure::frequency $t [lreplace $v 5 5 NaN]
} -returnCodes error -match glob -result {*non-number "NaN"}

test duty-1.1 {30 % pulse train} -body {
    measure::duty $pulse_t $pulse_v
} -match within -result {30 0.01}

test duty-1.2 {inverted pulse train at a stated level} -body {
    measure::duty $pulse_t [lmap x $pulse_v {expr {1 - $x}}] 0.5 -from 1e-7
} -match within -result {70 0.01}

# ---------------------------------------------------------------- amplitude and start-up

test amplitude-1.1 {worst and mean cycle of a stepped envelope} -body {
    # doubled from the fifth rise
    lassign [sine 915e6 0.2 0.0 10 0.0] t v
    set v [lmap time $t value $v {
        expr {$time < 5 / 915e6 ? $value : 2 * $value}
    }]
    list [format %.2f [measure::amplitude_pp $t $v]] \
        [format %.2f [measure::amplitude_pp $t $v -mean]] \
        [llength [dict get [measure::cycle_pp $t $v] amplitudes]]
} -result {0.40 0.60 8}

test amplitude-2.1 {dead residue} -body {
    lassign [sine 915e6 1e-6 0.6] t v
    measure::amplitude_pp $t $v
} -returnCodes error -match glob -result {*dead}

test t90-1.1 {linear rise} -body {
    measure::t90 {1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9 8e-9} \
        {0.1 0.3 0.5 0.7 0.8 1.0 1.0 1.0} 1e-9 1.0
} -match within -result {4.5e-9 1e-15}

test t90-1.2 {last rise after a dip} -body {
    measure::t90 {1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9 8e-9} \
        {0.2 0.6 0.95 1.0 0.85 0.95 1.0 1.0} 0 1.0
} -match within -result {5.5e-9 1e-15}

test t90-2.1 {final not positive} -body {
    measure::t90 {1e-9 2e-9} {0.5 1.0} 0 0
} -returnCodes error -match glob -result {*not positive}

test t90-2.2 {final never reached} -body {
    measure::t90 {1e-9 2e-9 3e-9} {0.3 0.6 0.8} 0 1.0
} -returnCodes error -match glob -result {*never settling*}

# ---------------------------------------------------------------- spectra

test spectrum-1.1 {ngspice two-tone at -20 dBc} -body {
    measure::spectrum_dbc $fft 12.5e6 25e6
} -match within -result {-20 0.1}

test spectrum-1.2 {spur larger than the carrier} -body {
    measure::spectrum_dbc [spectrum {915 0.01 1000 0.1}] 915e6 1000e6
} -match within -result {20 1e-9}

test spectrum-2.1 {magnitude in dB} -body {
    dict set fft_db names {frequency db(v(tone))}
    dict set fft_db frequency [measure::column $fft frequency]
    dict set fft_db db(v(tone)) [lmap x [measure::column $fft mag(v(tone))] {
        expr {20 * log10($x)}
    }]
    measure::spectrum_dbc $fft_db 12.5e6 25e6
} -returnCodes error -match glob -result {*linear magnitude*}

test spectrum-2.2 {tone inside the carrier window} -body {
    measure::spectrum_dbc [spectrum {915 1.0}] 915e6 918e6
} -returnCodes error -match glob -result {*within two spans*}

test sideband-1.1 {lower sideband larger} -body {
    measure::sideband_dbc [spectrum {905 0.01 915 1.0 925 0.002}] 915e6 10e6
} -match within -result {-40 1e-9}

test sideband-1.2 {upper sideband larger} -body {
    measure::sideband_dbc [spectrum {905 0.003 915 1.0 925 0.02}] 915e6 10e6
} -match within -result {-33.979 1e-3}

# ---------------------------------------------------------------- figures

test ratio-1.1 {LO over ring} -body {
    measure::ratio 915e6 305e6
} -match within -result {3 1e-12}

test ratio-2.1 {zero frequency} -body {
    measure::ratio 915e6 0
} -returnCodes error -match glob -result {*positive}

test worst-1.1 {worst first and last} -body {
    list [measure::worst {-30 -45 -50} -max] [measure::worst {-50 -45 -30} -max] \
        [measure::worst {0.1 0.4 0.3} -min] [measure::worst {0.4 0.3 0.1} -min]
} -result {-30 -30 0.1 0.1}

test worst-2.1 {empty list} -body {
    measure::worst {} -max
} -returnCodes error -match glob -result {*empty}

test worst-2.2 {non-number} -body {
    measure::worst {-30 fail -50} -max
} -returnCodes error -match glob -result {*non-number "fail"}

test window_valid-1.1 {running LO and ring} -body {
    measure::window_valid 0.3 1.5
} -result 1

test window_valid-2.1 {dead LO residue} -body {
    lassign [sine 915e6 1e-6 0.6] t lo
    measure::window_valid [measure::peak_to_peak $t $lo] 1.5
} -returnCodes error -match glob -result {*differential LO*}

test window_valid-2.2 {in-phase ring, A1 equal to B1} -body {
    lassign [sine 305e6 0.75 0.6] t a1
    set b1 $a1
    measure::window_valid 0.3 \
        [measure::peak_to_peak $t [measure::difference $a1 $b1]]
} -returnCodes error -match glob -result {*A1-B1*}

test slope-1.1 {falling pushing} -body {
    measure::slope {1.6 1.7 1.8 1.9 2.0} {930 925 920 915 910}
} -match within -result {-50 1e-9}

test slope-2.1 {one point} -body {
    measure::slope {1.8} {920}
} -returnCodes error -match glob -result {*at least 2*}

test slope-2.2 {equal x} -body {
    measure::slope {1.8 1.8 1.8} {920 921 922}
} -returnCodes error -match glob -result {*every x*}

cleanupTests
