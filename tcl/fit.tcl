# ----------------------------------------------------------------------------
# fit.tcl  least-squares fit and error figures for the model
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide fit 1.0
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval fit {}

proc fit::Fail {who message} {
    return -code error -errorcode [list FIT $who] "fit::$who: $message"
}

proc fit::Numbers {who what values} {
    if {![llength $values]} {
        Fail $who "$what is empty"
    }
    foreach value $values {
        if {![measure::IsNumber $value]} {
            Fail $who "$what holds the non-number \"$value\""
        }
    }
}

# ----------------------------------------------------------------------------
# Linear algebra
# ----------------------------------------------------------------------------

# Gaussian elimination with partial pivoting on a list of rows
proc fit::solve {matrix vector} {
    set size [llength $vector]
    if {[llength $matrix] != $size} {
        Fail solve "matrix has [llength $matrix] rows for $size unknowns"
    }
    set scale 0.0
    for {set row 0} {$row < $size} {incr row} {
        set line [lindex $matrix $row]
        if {[llength $line] != $size} {
            Fail solve "row $row has [llength $line] entries for $size unknowns"
        }
        foreach value $line {
            set scale [expr {max($scale, abs($value))}]
        }
        lappend line [lindex $vector $row]
        set a($row) $line
    }
    if {$scale == 0.0} {
        Fail solve "the matrix is zero"
    }

    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $a($row) $column]) > abs([lindex $a($pivot) $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $a($pivot) $column]) <= 1e-14 * $scale} {
            Fail solve "the matrix is singular at column $column"
        }
        if {$pivot != $column} {
            lassign [list $a($pivot) $a($column)] a($column) a($pivot)
        }
        set head [lindex $a($column) $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {double([lindex $a($row) $column]) / $head}]
            if {$factor == 0.0} {
                continue
            }
            set line {}
            foreach lower $a($row) upper $a($column) {
                lappend line [expr {$lower - $factor * $upper}]
            }
            set a($row) $line
        }
    }

    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $a($row) $size]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $a($row) $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {double($sum) / [lindex $a($row) $row]}]
    }
    return $solution
}

# ----------------------------------------------------------------------------
# Levenberg-Marquardt
# ----------------------------------------------------------------------------

proc fit::Cost {residuals} {
    set cost 0.0
    foreach value $residuals {
        set cost [expr {$cost + $value * $value}]
    }
    return $cost
}

proc fit::Residuals {command parameters count} {
    set residuals [{*}$command $parameters]
    if {[llength $residuals] != $count} {
        Fail levenberg "the residual command returned [llength $residuals]\
            values, not $count"
    }
    Numbers levenberg residuals $residuals
    return $residuals
}

# command is called with a parameter list and returns the residuals. The
# result is a dict of the parameters, the cost (sum of squared residuals)
# and the iterations taken. A fit that cannot lower the cost any further
# stops there; one that runs out of iterations fails.
proc fit::levenberg {command start {iterations 200}} {
    Numbers levenberg "start" $start
    set count [llength [{*}$command $start]]
    set unknowns [llength $start]
    if {$count < $unknowns} {
        Fail levenberg "$count residuals for $unknowns unknowns"
    }

    set parameters $start
    set residuals [Residuals $command $parameters $count]
    set cost [Cost $residuals]
    set damping 1e-3
    for {set iteration 1} {$iteration <= $iterations} {incr iteration} {

        # Jacobian by forward differences
        set columns {}
        for {set index 0} {$index < $unknowns} {incr index} {
            set value [lindex $parameters $index]
            set step [expr {1e-6 * max(abs($value), 1e-6)}]
            set moved [lreplace $parameters $index $index [expr {$value + $step}]]
            set column {}
            foreach shifted [Residuals $command $moved $count] base $residuals {
                lappend column [expr {($shifted - $base) / $step}]
            }
            lappend columns $column
        }

        # normal equations
        set normal {}
        set gradient {}
        foreach row_column $columns {
            set line {}
            foreach column $columns {
                set sum 0.0
                foreach x $row_column y $column {
                    set sum [expr {$sum + $x * $y}]
                }
                lappend line $sum
            }
            lappend normal $line
            set sum 0.0
            foreach x $row_column r $residuals {
                set sum [expr {$sum - $x * $r}]
            }
            lappend gradient $sum
        }

        # A parameter that moves no residual is held where it is.
        for {set index 0} {$index < $unknowns} {incr index} {
            if {[lindex $normal $index $index] <= 0.0} {
                for {set other 0} {$other < $unknowns} {incr other} {
                    lset normal $index $other 0.0
                    lset normal $other $index 0.0
                }
                lset normal $index $index 1.0
                lset gradient $index 0.0
            }
        }

        # damped step, raised until the cost falls
        set improved 0
        while {$damping < 1e12} {
            set damped $normal
            for {set index 0} {$index < $unknowns} {incr index} {
                set diagonal [lindex $normal $index $index]
                lset damped $index $index [expr {$diagonal * (1.0 + $damping)}]
            }
            if {[catch {solve $damped $gradient} step]} {
                set damping [expr {$damping * 10.0}]
                continue
            }
            set trial {}
            foreach value $parameters delta $step {
                lappend trial [expr {$value + $delta}]
            }
            if {[catch {Residuals $command $trial $count} trial_residuals]} {
                set damping [expr {$damping * 10.0}]
                continue
            }
            set trial_cost [Cost $trial_residuals]
            if {$trial_cost < $cost} {
                set improved 1
                break
            }
            set damping [expr {$damping * 10.0}]
        }
        if {!$improved} {
            return [dict create parameters $parameters cost $cost \
                iterations $iteration]
        }

        set gain [expr {$cost - $trial_cost}]
        set parameters $trial
        set residuals $trial_residuals
        set cost $trial_cost
        set damping [expr {max($damping * 0.3, 1e-9)}]
        if {$gain <= 1e-12 * $cost || $cost == 0.0} {
            return [dict create parameters $parameters cost $cost \
                iterations $iteration]
        }
    }
    Fail levenberg "no convergence in $iterations iterations (cost $cost)"
}

# ----------------------------------------------------------------------------
# Tables and errors
# ----------------------------------------------------------------------------

# Linear interpolation in a table whose x rises; x outside the table fails.
proc fit::interpolate {xs ys x} {
    Numbers interpolate x $xs
    Numbers interpolate y $ys
    Numbers interpolate "the point" [list $x]
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        Fail interpolate "needs two equal lists of at least 2 points"
    }
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] {
        if {$x1 <= $x0} {
            Fail interpolate "x does not rise at $x1"
        }
    }
    set previous_x [lindex $xs 0]
    set previous_y [lindex $ys 0]
    if {$x < $previous_x} {
        Fail interpolate "$x lies below the table, which starts at $previous_x"
    }
    foreach xi [lrange $xs 1 end] yi [lrange $ys 1 end] {
        if {$x <= $xi} {
            return [expr {$previous_y + ($yi - $previous_y) * ($x - $previous_x) \
                / ($xi - $previous_x)}]
        }
        set previous_x $xi
        set previous_y $yi
    }
    Fail interpolate "$x lies above the table, which ends at $previous_x"
}

# Worst relative error in percent of model against reference, as a dict of
# the error and the index of the point that set it.
proc fit::worst_error {model reference} {
    Numbers worst_error model $model
    Numbers worst_error reference $reference
    if {[llength $model] != [llength $reference]} {
        Fail worst_error "[llength $model] model values for\
            [llength $reference] reference values"
    }
    set worst -1.0
    set index 0
    foreach value $model truth $reference {
        if {$truth == 0} {
            Fail worst_error "reference value $index is zero"
        }
        set error [expr {100.0 * abs($value - $truth) / abs($truth)}]
        if {$error > $worst} {
            set worst $error
            set at $index
        }
        incr index
    }
    dict create error_pct $worst index $at
}
