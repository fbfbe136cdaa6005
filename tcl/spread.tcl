# ----------------------------------------------------------------------------
# spread.tcl  worst sample and spread of a mismatch run
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval spread {}

proc spread::Fail {message} {
    return -code error -errorcode SPREAD "spread: $message"
}

# ---------------------------------------------------------------- samples
# last value wins, like signoff
proc spread::figures {folder} {
    set figures {}
    set found 0
    foreach name {run.log post.log} {
        set path [file join $folder $name]
        if {![file isfile $path]} {
            continue
        }
        incr found
        set channel [open $path r]
        foreach line [split [read $channel] \n] {
            if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line - key value]
                    && [measure::IsNumber $value]} {
                dict set figures $key $value
            }
        }
        close $channel
    }
    if {!$found} {
        Fail "no run.log or post.log in $folder"
    }
    return $figures
}

# CORNER_sample_N folders by N
proc spread::samples {bench_folder} {
    set folders {}
    foreach folder [glob -nocomplain -types d \
            [file join $bench_folder *_sample_*]] {
        if {[regexp {_sample_([0-9]+)$} $folder - number]} {
            lappend folders [list $number $folder]
        }
    }
    if {![llength $folders]} {
        Fail "no sample folders in $bench_folder"
    }
    lsort -integer -index 0 $folders
}

# ---------------------------------------------------------------- statistics
# A numeric worst is a centre, and the worst sample lies farthest from it
# (a duty cycle against 50).
proc spread::summary {values worst} {
    if {[llength $values] < 2} {
        Fail "a spread needs at least 2 samples, got [llength $values]"
    }
    if {$worst ni {min max} && ![measure::IsNumber $worst]} {
        Fail "worst \"$worst\" is not min, max or a centre value"
    }
    foreach pair $values {
        if {[llength $pair] != 2 || ![measure::IsNumber [lindex $pair 1]]} {
            Fail "\"$pair\" is not a sample and a number"
        }
    }

    # mean and sample sigma
    set numbers [lmap pair $values {lindex $pair 1}]
    set count [llength $numbers]
    set mean [expr {[tcl::mathop::+ {*}$numbers] / double($count)}]
    set squares 0.0
    foreach number $numbers {
        set squares [expr {$squares + ($number - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]

    # worst sample
    set worst_pair [lindex $values 0]
    foreach pair $values {
        set value [lindex $pair 1]
        set held [lindex $worst_pair 1]
        switch -- $worst {
            min     {set beyond [expr {$value < $held}]}
            max     {set beyond [expr {$value > $held}]}
            default {set beyond [expr {abs($value - $worst) > abs($held - $worst)}]}
        }
        if {$beyond} {
            set worst_pair $pair
        }
    }

    dict create count $count worst [lindex $worst_pair 1] \
        sample [lindex $worst_pair 0] mean $mean sigma $sigma \
        least [tcl::mathfunc::min {*}$numbers] \
        greatest [tcl::mathfunc::max {*}$numbers]
}

# A sample without the figure fails the spread, to avoid leaving a failed
# sample out.
proc spread::collect {samples name} {
    set values {}
    foreach entry $samples {
        lassign $entry number folder
        set figures [figures $folder]
        if {![dict exists $figures $name]} {
            Fail "sample $number printed no $name, see $folder"
        }
        lappend values [list $number [dict get $figures $name]]
    }
    return $values
}

# ---------------------------------------------------------------- report
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: spread.tcl BENCH_FOLDER FIGURE:WORST ..."
        exit 2
    }
    set samples [spread::samples [lindex $argv 0]]
    set status 0
    foreach request [lrange $argv 1 end] {
        lassign [split $request :] name worst
        if {[catch {spread::summary [spread::collect $samples $name] $worst} result]} {
            puts "[format %-22s $name] $result"
            set status 1
            continue
        }
        dict with result {
            puts [format "%-22s %3d samples  worst %-10.5g (sample %d)  mean %-10.5g sigma %-9.3g from %.5g to %.5g" \
                $name $count $worst $sample $mean $sigma $least $greatest]
        }
    }
    exit $status
}
