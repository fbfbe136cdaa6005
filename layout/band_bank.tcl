# ----------------------------------------------------------------------------
# band_bank.tcl  band bank layout, common-centroid cap_cmim array
# ----------------------------------------------------------------------------
# Run by make layout in build/layout, writes band_bank.gds.

# ---------------------------------------------------------------- sizes
# The unit and the switch finger width are read from the schematic's
# generator, so that the drawn bank follows a re-sized one.
set generator [open ../../xschem/band_bank.tcl]
set text      [read $generator]
close $generator
regexp {set unit_um\s+([0-9.]+)} $text -> unit_um
regexp {set switch_w\s+([0-9.]+)} $text -> switch_w

set plate_half   [expr {$unit_um / 2 + 0.6}]
set top_half     [expr {$unit_um / 2 - 0.2}]
set pitch_x      [expr {2 * $top_half + 5.2}]
set pitch_y      [expr {2 * $top_half + 8.0}]

# ---------------------------------------------------------------- placement
# Cells sit on a 9 by 9 grid, centre (0, 0), the outer ring all dummies.
# Every B unit is the A unit of the same bit turned 180 degrees about the
# centre, so A and B see the same gradients and the same wiring. Stage 1
# holds rows 3 and -3, stage 2 rows 2 and -2, stage 3 rows 1 and -1, and
# each node's bit 0 unit sits in row 0. The columns below make each node's
# seven units sum to the centre; bit 2 alone does too.
#   node bit  column row
set units {
    A1   2   -3    3
    A1   2    1    3
    A1   1    2    3
    A1   2    2   -3
    A1   2    0   -3
    A1   1   -3   -3
    A1   0    1    0
    A2   2   -3    2
    A2   2    3    2
    A2   1   -1    2
    A2   2    2   -2
    A2   2   -2   -2
    A2   1   -1   -2
    A2   0    2    0
    A3   2   -2    1
    A3   2    3    1
    A3   1   -1    1
    A3   2    0   -1
    A3   2   -1   -1
    A3   1   -2   -1
    A3   0    3    0
}
set nodes {A1 A2 A3}

# left side columns (A frame)
set x_side      [expr {-4 * $pitch_x - $plate_half - 19.5}]
set x_vcore     [expr {$x_side + 3.0}]
set x_vss       [expr {$x_side + 4.0}]
set x_device    [expr {$x_side + 7.9}]
set x_bus0      [expr {$x_side + 12.0}]
set bus_pitch    0.8
set half_height [expr {4 * $pitch_y + $plate_half + 3.0}]
set port_edge   [expr {$half_height + 3.8}]

# Every riser runs on above its highest line by a stub, so that the six
# nodes carry the same wiring. The stubs were fitted to the extracted bank
# and must be fitted again when the array changes.
set riser_stub  {A1 0 A2 1.0 A3 10.4 B1 5.55 B2 5.6 B3 15.4}

# ---------------------------------------------------------------- drawing
proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# The B frame is the A frame turned 180 degrees about the centre.
proc frect {layer x1 y1 x2 y2} {
    global turn
    rect $layer [expr {$turn * $x1}] [expr {$turn * $y1}] [expr {$turn * $x2}] [expr {$turn * $y2}]
}

proc ferase {layer x1 y1 x2 y2} {
    global turn
    set x1 [expr {$turn * $x1}]
    set y1 [expr {$turn * $y1}]
    set x2 [expr {$turn * $x2}]
    set y2 [expr {$turn * $y2}]
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    erase $layer
}

proc stack {x y contacts} {
    set joins {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach contact $contacts {
        foreach metal [dict get $joins $contact] {
            frect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
    foreach contact $contacts {
        frect $contact [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc place {name cell_type params x y flip} {
    global turn
    set x [expr {$turn * $x}]
    set y [expr {$turn * $y}]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$cell_type $name {*}$params
    select clear
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2}]] [um [expr {$y - ($y2 - $y1) / 2}]]
    if {$turn < 0} {
        upsidedown
        set flip [expr {!$flip}]
    }
    if {$flip} { sideways }
    select clear
}

# One unit at grid (column, row): its top plate rises on a TopMetal1 tab to
# the node's TopMetal2 line above the row, and its bottom plate drops from
# its lower left corner to a Metal3 track in the channel below.
proc unit {name column row slot} {
    global pitch_x pitch_y plate_half top_half unit_um
    set x [expr {$column * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    place $name cap_cmim [list w $unit_um l $unit_um] $x $y 0

    set line_low [expr {$y + $top_half}]
    if {$row != 0} {
        frect metal6 [expr {$x - 0.95}] [expr {$line_low - 0.1}] [expr {$x + 0.95}] [expr {$line_low + 1.95}]
        frect via6   [expr {$x - 0.95}] [expr {$line_low + 0.05}] [expr {$x + 0.95}] [expr {$line_low + 1.95}]
    }

    set via_x [expr {$x - $plate_half + 0.35}]
    set via_y [expr {$y - $plate_half + 0.35}]
    set track [expr {$y - $plate_half - 0.6 - 0.6 * $slot}]
    stack $via_x $via_y via4
    frect metal4 [expr {$via_x - 0.15}] $track [expr {$via_x + 0.15}] $via_y
    stack $via_x $track via3
    return [list $via_x $track]
}

# A dummy keeps both plates on one net: its top plate drops through TopVia1
# onto a Metal5 tab of its own bottom plate.
proc dummy {name column row} {
    global pitch_x pitch_y plate_half top_half unit_um
    set x [expr {$column * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    place $name cap_cmim [list w $unit_um l $unit_um] $x $y 0
    frect metal5 [expr {$x - 0.6}] [expr {$y + $plate_half - 0.1}] [expr {$x + 0.6}] [expr {$y + $plate_half + 1.3}]
    frect metal6 [expr {$x - 0.82}] [expr {$y + $top_half - 0.1}] [expr {$x + 0.82}] [expr {$y + $plate_half + 1.3}]
    frect via5   [expr {$x - 0.31}] [expr {$y + $plate_half + 0.35}] [expr {$x + 0.31}] [expr {$y + $plate_half + 0.97}]
}

# Switch and off-state bias of one plate net. The switch drains and the
# bias drain go right to the plate bus, the gates left to the BAND line.
# The pairs repeat at the row pitch, 1.5 um above a row centre, so that
# their drain lines cross the bus region between the plate tracks.
proc switch_pair {node bit y bus_x} {
    global x_device x_vss x_vcore x_side bus_pitch switch_w turn
    set fingers [expr {1 << $bit}]
    set band_x  [expr {$x_side + $bus_pitch * $bit}]
    set w       [expr {double($switch_w)}]

    # switch
    set ys [expr {$y + 1.8}]
    place MS${node}_$bit sg13_lv_nmos [list w $w l 0.13 nf $fingers guard 1 full_metal 1 conn_gates 1] \
        $x_device $ys [expr {$fingers == 1}]
    set strip_top [expr {$w / 2 - 0.135}]
    set bar       [expr {min($strip_top - 0.165, 0.6)}]
    set first     [expr {$fingers == 1 ? -0.255 : -$fingers * 0.51 / 2}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$first + $k * 0.51}]
        if {$fingers == 1} { set x [expr {-$x}] }
        set x [expr {$x_device + $x}]
        if {$k % 2 == 0} {
            frect via2 [expr {$x - 0.1}] [expr {$ys + 0.12}] [expr {$x + 0.1}] [expr {$ys + 0.12 + $bar}]
        } else {
            frect via2 [expr {$x - 0.1}] [expr {$ys - 0.12 - $bar}] [expr {$x + 0.1}] [expr {$ys - 0.12}]
        }
    }
    set drain_start [expr {$x_device + ($fingers == 1 ? 0.105 : $first - 0.15)}]
    frect metal3 $drain_start [expr {$ys + 0.12}] [expr {$bus_x + 0.15}] [expr {$ys + 0.12 + $bar}]
    frect via3   [expr {$bus_x - 0.1}] [expr {$ys + 0.12}] [expr {$bus_x + 0.1}] [expr {$ys + 0.32}]
    set source_end [expr {$x_device + ($fingers == 1 ? -0.105 : -$first - 0.51 + 0.15)}]
    frect metal3 [expr {$x_vss - 0.2}] [expr {$ys - 0.12 - $bar}] $source_end [expr {$ys - 0.12}]
    stack $x_vss [expr {$ys - 0.22}] {via1 via2}
    set half [expr {-$first + 0.69}]
    frect metal1 [expr {$x_vss - 0.25}] [expr {$ys - 0.25}] [expr {$x_device - $half + 0.2}] [expr {$ys + 0.25}]
    set gate_y [expr {$ys + $w / 2 + 0.22}]
    if {$fingers == 1} {
        foreach sign {1 -1} {
            frect metal2 [expr {$x_device - 0.5}] [expr {$ys + $sign * ($w / 2 + 0.12)}] \
                         [expr {$x_device + 0.5}] [expr {$ys + $sign * ($w / 2 + 0.32)}]
        }
    }
    frect via2   [expr {$x_device + $first + 0.05}] [expr {$gate_y - 0.1}] [expr {$x_device + $first + 0.25}] [expr {$gate_y + 0.1}]
    frect metal3 $band_x [expr {$gate_y - 0.1}] [expr {$x_device + $first + 0.3}] [expr {$gate_y + 0.1}]
    stack $band_x $gate_y via3

    # bias, drain on the right
    # At w 0.15 the generator's gate contact bars end 0.13 um beside the
    # drain and source pads, under M1.b, so the device is flattened here and
    # the bar ends are cut back past the last poly contact.
    set yb [expr {$y - 1.8}]
    place MB${node}_$bit sg13_lv_pmos {w 0.15 l 4 nf 1 guard 1 full_metal 1 conn_gates 0} $x_device $yb 1
    select cell MB${node}_$bit
    flatten -nolabels -doinplace
    select clear
    foreach side {-1 1} {
        foreach sign {-1 1} {
            ferase metal1 [expr {$x_device + $side * 1.84}] [expr {$yb + $sign * 0.19}] \
                          [expr {$x_device + $side * 1.96}] [expr {$yb + $sign * 0.42}]
        }
    }
    frect metal1 [expr {$x_device + 2.07}] [expr {$yb - 0.16}] [expr {$x_device + 2.37}] [expr {$yb + 0.16}]
    frect metal2 [expr {$x_device - 2.7}]  [expr {$yb - 0.145}] [expr {$x_device - 2.12}] [expr {$yb + 0.145}]
    frect metal2 [expr {$x_device + 2.12}] [expr {$yb - 0.1}] [expr {$bus_x + 0.2}] [expr {$yb + 0.1}]
    stack $bus_x $yb {via2 via3}
    frect metal1 [expr {$x_device - 2.75}] [expr {$yb - 0.105}] [expr {$x_device - 2.2}] [expr {$yb + 0.105}]
    frect metal1 [expr {$x_vss + 0.5}] [expr {$yb - 0.25}] [expr {$x_device - 2.75}] [expr {$yb + 0.25}]
    stack [expr {$x_vss + 0.7}] $yb via1
    frect metal2 [expr {$x_vcore - 0.25}] [expr {$yb - 0.1}] [expr {$x_vss + 0.7}] [expr {$yb + 0.1}]
    frect metal2 [expr {$x_device - 0.1}] [expr {$yb + 0.3}] [expr {$x_device + 0.1}] [expr {$yb + 1.4}]
    stack $x_device [expr {$yb + 1.4}] via2
    frect metal3 $band_x [expr {$yb + 1.3}] $x_device [expr {$yb + 1.5}]
    stack $band_x [expr {$yb + 1.4}] via3
}

# ---------------------------------------------------------------- array
load band_bank
units microns

foreach turn {1 -1} half {A B} {
    set tracks {}
    set slots {}
    foreach {node bit column row} $units {
        set slot [llength [lsearch -all $slots $row]]
        lappend slots $row
        set name C[string map [list A $half] $node]_${bit}_[llength $slots]
        lappend tracks [list $node $bit [unit $name $column $row $slot]]
    }

    # node lines above the stage rows, from the row's outer unit to the riser
    foreach riser {1.5 2.5 3.5} rows {{3 -3} {2 -2} {1 -1}} {
        foreach row $rows {
            set left  $riser
            set right $riser
            foreach {node bit column unit_row} $units {
                if {$unit_row != $row} continue
                set left  [expr {min($left, $column)}]
                set right [expr {max($right, $column)}]
            }
            set low [expr {$row * $pitch_y + $top_half}]
            frect metal7 [expr {$left * $pitch_x - 0.95}] $low [expr {$right * $pitch_x + 0.95}] [expr {$low + 2.0}]
        }
    }

    # riser joins to the node lines and bit 0 units
    foreach node $nodes column {1 2 3} row {3 2 1} {
        set x [expr {($column + 0.5) * $pitch_x}]
        frect metal6 [expr {$column * $pitch_x}] -0.82 [expr {$x + 0.82}] 0.82
        foreach line_row [list $row [expr {-$row}]] {
            set low [expr {$line_row * $pitch_y + $top_half}]
            frect metal6 [expr {$x - 0.95}] [expr {$low + 0.05}] [expr {$x + 0.95}] [expr {$low + 1.95}]
            frect via6   [expr {$x - 0.95}] [expr {$low + 0.05}] [expr {$x + 0.95}] [expr {$low + 1.95}]
        }
    }

    # plate tracks, buses and switches
    set index 0
    foreach node $nodes {
        foreach bit {0 1 2} {
            set bus_x [expr {$x_bus0 + $bus_pitch * $index}]
            set y_device [expr {($index - 4) * $pitch_y + 1.5}]
            set low  [expr {$y_device - 2.0}]
            set high [expr {$y_device + 2.3}]
            foreach entry $tracks {
                lassign $entry track_node track_bit point
                if {$track_node ne $node || $track_bit != $bit} continue
                lassign $point x y
                frect metal3 [expr {$bus_x - 0.15}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
                frect via3   [expr {$bus_x - 0.1}] [expr {$y - 0.1}] [expr {$bus_x + 0.1}] [expr {$y + 0.1}]
                set low  [expr {min($low, $y)}]
                set high [expr {max($high, $y)}]
            }
            frect metal4 [expr {$bus_x - 0.15}] [expr {$low - 0.2}] [expr {$bus_x + 0.15}] [expr {$high + 0.2}]
            switch_pair [string map [list A $half] $node] $bit $y_device $bus_x
            incr index
        }
    }

    # side lines
    foreach bit {0 1 2} {
        set x [expr {$x_side + $bus_pitch * $bit}]
        frect metal4 [expr {$x - 0.15}] -$half_height [expr {$x + 0.15}] $half_height
    }
    frect metal2 [expr {$x_vcore - 0.25}] -$half_height [expr {$x_vcore + 0.25}] $half_height
    frect metal1 [expr {$x_vss - 0.25}]   -$half_height [expr {$x_vss + 0.25}]   $half_height

    # dummies of this half
    for {set column -4} {$column <= 4} {incr column} {
        for {set row -4} {$row <= 4} {incr row} {
            if {$row < 0 || ($row == 0 && $column <= 0)} continue
            set used 0
            foreach {node bit unit_column unit_row} $units {
                if {($unit_column == $column && $unit_row == $row) || ($unit_column == -$column && $unit_row == -$row)} {
                    set used 1
                }
            }
            if {!$used} { dummy D${half}_[expr {$column + 4}][expr {$row + 4}] $column $row }
        }
    }
}

set turn 1
dummy D_centre 0 0

# ---------------------------------------------------------------- risers
# Both halves' risers leave on the bottom edge, where the ring lies, so
# they are drawn apart from the turned halves: an A riser ends on the line
# above its row, a B riser on the line below its row.
foreach stage {1 2 3} row {3 2 1} {
    set x [expr {($stage + 0.5) * $pitch_x}]
    set top_a [expr {$row * $pitch_y + $top_half + 2.0 + [dict get $riser_stub A$stage]}]
    set top_b [expr {$row * $pitch_y - $top_half + [dict get $riser_stub B$stage]}]
    rect metal6 [expr {$x - 0.82}]  -$port_edge [expr {$x + 0.82}]  $top_a
    rect metal6 [expr {-$x - 0.82}] -$port_edge [expr {-$x + 0.82}] $top_b
}

# ---------------------------------------------------------------- dummy ties
# The inner dummies are tied to the VSS frame, the two beside it by Metal5
# straps and the centre column by a Metal2 spine under the plates, clear of
# the node lines. Left floating, they leave the macro with no DC solution.
set edge [expr {4 * $pitch_x}]
set top  [expr {4 * $pitch_y}]
foreach turn {1 -1} {
    frect metal5 [expr {-$pitch_x - 0.6}] [expr {3 * $pitch_y + $plate_half}] \
                 [expr {-$pitch_x + 0.6}] [expr {$top - $plate_half}]
    frect metal5 [expr {-$edge + $plate_half}] [expr {$pitch_y - 0.6}] \
                 [expr {-3 * $pitch_x - $plate_half}] [expr {$pitch_y + 0.6}]

    set spine_x [expr {-$plate_half + 0.35}]
    foreach row {0 2 4} {
        stack $spine_x [expr {$row * $pitch_y - $plate_half + 0.35}] {via1 via2 via3 via4}
    }
    frect metal2 [expr {$spine_x - 0.2}] [expr {-$plate_half + 0.15}] \
                 [expr {$spine_x + 0.2}] [expr {$top - $plate_half + 0.55}]
}
set turn 1

# ---------------------------------------------------------------- frame
# The outer dummies' bottom plates are joined into one Metal5 frame on VSS.
rect metal5 -$edge [expr {-$top - $plate_half}] $edge [expr {-$top + $plate_half}]
rect metal5 -$edge [expr {$top - $plate_half}]  $edge [expr {$top + $plate_half}]
rect metal5 [expr {-$edge - $plate_half}] -$top [expr {-$edge + $plate_half}] $top
rect metal5 [expr {$edge - $plate_half}]  -$top [expr {$edge + $plate_half}]  $top

# ---------------------------------------------------------------- rails
# Each half has BAND, VCORE and VSS lines of its own; the rails and buses
# below join the two halves.
set rail [expr {-$half_height - 0.8}]
rect metal1 [expr {$x_vss - 0.25}] [expr {$rail - 0.3}] [expr {-$x_vss + 0.25}] [expr {$rail + 0.3}]
foreach sign {-1 1} {
    rect metal1 [expr {$sign * $x_vss - 0.25}] [expr {$rail - 0.3}] [expr {$sign * $x_vss + 0.25}] -$half_height
}

# frame to VSS
rect metal5 -0.3 [expr {-$top - $plate_half}] 0.3 $rail
stack 0 $rail {via1 via2 via3 via4}

set vcore_rail [expr {$half_height + 0.8}]
rect metal2 [expr {$x_vcore - 0.25}] [expr {$vcore_rail - 0.3}] [expr {-$x_vcore + 0.25}] [expr {$vcore_rail + 0.3}]
foreach sign {-1 1} {
    rect metal2 [expr {$sign * $x_vcore - 0.25}] $half_height [expr {$sign * $x_vcore + 0.25}] [expr {$vcore_rail + 0.3}]
}

# BAND buses under the VSS rail
foreach bit {0 1 2} {
    set x [expr {$x_side + $bus_pitch * $bit}]
    set y [expr {$rail - 1.2 - 0.8 * $bit}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {-$x + 0.2}] [expr {$y + 0.15}]
    foreach sign {-1 1} {
        rect metal4 [expr {$sign * $x - 0.15}] $y [expr {$sign * $x + 0.15}] -$half_height
        stack [expr {$sign * $x}] $y via3
    }
}

# ---------------------------------------------------------------- ports
proc port_label {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
    port make
}

foreach sign {1 -1} half {A B} {
    foreach stage {1 2 3} {
        set x [expr {$sign * ($stage + 0.5) * $pitch_x}]
        port_label $half$stage metal6 [expr {$x - 0.82}] -$port_edge [expr {$x + 0.82}] [expr {0.5 - $port_edge}]
    }
}
foreach bit {0 1 2} {
    set x [expr {$x_side + $bus_pitch * $bit}]
    set y [expr {$rail - 1.2 - 0.8 * $bit}]
    port_label BAND$bit metal3 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
}
port_label VCORE metal2 [expr {$x_vcore - 0.25}] [expr {$vcore_rail - 0.3}] [expr {$x_vcore + 0.25}] [expr {$vcore_rail + 0.3}]
port_label VSS   metal1 [expr {$x_vss - 0.25}]   [expr {$rail - 0.3}]       [expr {$x_vss + 0.25}]   [expr {$rail + 0.3}]

gds write band_bank.gds
quit -noprompt
