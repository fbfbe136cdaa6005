# ----------------------------------------------------------------------------
# band_bank.tcl  band bank layout, common-centroid switched MIM units
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- sizes
# sizes from the schematic generator
set generator [open ../../xschem/band_bank.tcl]
set text      [read $generator]
close $generator
regexp {set unit_um\s+([0-9.]+)} $text -> unit_um
regexp {set switch_w\s+([0-9.]+)} $text -> switch_w

set plate_half  [expr {$unit_um / 2 + 0.6}]
set top_half    [expr {$unit_um / 2 - 0.2}]
set pitch_x     [expr {2 * $top_half + 5.2}]
set pitch_y     [expr {max(8.0, 2 * $plate_half + 2.8)}]
set line_low    [expr {$pitch_y / 4 - 1.0}]
set line_high   [expr {$pitch_y / 4 + 1.0}]
set riser_half   0.82
set strap_half   0.13

# Each channel strap is an AC ground for the nodes, so only the offsets
# from the channel centre need to be symmetric for the turned half to match.
#   net     offset
set straps {
    VSS     -1.10
    BAND0   -0.55
    BAND1    0.00
    BAND2    0.55
    VCORE    1.10
}

# ---------------------------------------------------------------- placement
# Each B unit is its A unit turned 180 degrees about the centre of the 7 by 7
# grid, so A and B see the same gradients and wiring. Stage 1 holds rows 3
# and -3, stage 2 rows 2 and -2 and stage 3 rows 1 and -1, with the bit 0
# units in row 0 beside the risers. The columns centre each node's seven
# units, and its four bit 2 units alone, on the grid, and keep row lines short.
#   node bit  column row
set units {
    A1   2   -3    3
    A1   2    2    3
    A1   2   -1   -3
    A1   2    2   -3
    A1   1   -1    3
    A1   1    0   -3
    A1   0    1    0
    A2   2   -3    2
    A2   2    3    2
    A2   2   -1   -2
    A2   2    1   -2
    A2   1   -2    2
    A2   1    0   -2
    A2   0    2    0
    A3   2   -1    1
    A3   2    1    1
    A3   2   -2   -1
    A3   2    2   -1
    A3   1    0    1
    A3   1   -3   -1
    A3   0    3    0
}
set stages {A1 1 A2 2 A3 3}

# Riser stubs give each stage's A and B node the same wiring. They were
# fitted to the extracted bank and must be fitted again when the array changes.
set riser_stub {A1 2 A2 5 A3 0 B1 0 B2 0 B3 4}

set array_x     [expr {4 * $pitch_x + $plate_half}]
set channel_top [expr {4.5 * $pitch_y + 1.1 + $strap_half}]
set port_edge   [expr {$channel_top + 0.8}]
set bus_x0      [expr {-$array_x - 0.8}]
set bus_pitch    0.8

# ---------------------------------------------------------------- drawing
proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# shape about the unit centre
proc urect {layer x1 y1 x2 y2} {
    global turn cx cy
    rect $layer [expr {$turn * ($cx + $x1)}] [expr {$turn * ($cy + $y1)}] \
                [expr {$turn * ($cx + $x2)}] [expr {$turn * ($cy + $y2)}]
}

proc ustack {x y contacts} {
    set joins {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach contact $contacts {
        foreach metal [dict get $joins $contact] {
            urect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
    foreach contact $contacts {
        urect $contact [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc utie {type x y} {
    set contact [dict get {psubdiff psubdiffcont nsubdiff nsubdiffcont} $type]
    urect $type    [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    urect $contact [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    urect metal1   [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# kit device in a unit
proc udevice {name cell_type params x y flip} {
    global turn cx cy
    set x [expr {$turn * ($cx + $x)}]
    set y [expr {$turn * ($cy + $y)}]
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

# strap height below the unit
proc strap_v {net} {
    global straps pitch_y turn
    expr {-$pitch_y / 2 + $turn * [dict get $straps $net]}
}

# ---------------------------------------------------------------- unit
proc unit {name bit column row} {
    global pitch_x pitch_y unit_um switch_w cx cy
    set cx [expr {$column * $pitch_x}]
    set cy [expr {$row * $pitch_y}]
    udevice C$name cap_cmim [list w $unit_um l $unit_um] 0 0 0

    # keeper, drain on the right
    udevice MB$name sg13_lv_pmos \
        {w 0.15 l 4 nf 1 guard 0 full_metal 0 topc 1 botc 0 polycov 40 viasrc 0 viadrn 0 viagate 0} \
        0 -1.75 1
    urect nwell  -2.75 -2.95  2.75 -1.29
    urect metal1 -0.82 -1.555 1.00 -1.335
    urect metal1  2.12 -1.93  2.45  1.20
    urect metal1 -2.37 -2.60 -2.07 -1.57
    utie nsubdiff -2.22 -2.42

    # switch and substrate tie
    set y_switch 0.35
    udevice MS$name sg13_lv_nmos \
        [list w $switch_w l 0.13 nf 1 guard 0 full_metal 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0] \
        0.9 $y_switch 1
    urect metal1 0.80 -1.555 1.00 [expr {$y_switch - 0.825}]
    utie psubdiff -0.10 0.50
    urect metal1 -0.10 0.35 0.725 0.65

    # plate to both drains
    ustack 2.30 1.00 {via1 via2 via3 via4}
    ustack 1.155 1.00 via1
    urect metal2 1.155 0.90 2.45 1.10

    # stubs into the channel
    set bottom [expr {-$pitch_y / 2 - 1.1 - 0.2}]
    ustack 0.70 -1.45 via1
    urect metal1 0.50 -1.65 1.00 -1.25
    urect metal2 0.60 $bottom 0.80 -1.45
    ustack 0.00 0.50 via1
    urect metal2 -0.10 $bottom 0.10 0.50
    ustack -2.22 -2.42 via1
    urect metal2 -2.42 [expr {[strap_v VCORE] - 0.2}] -2.02 -2.42
    urect metal2 -2.32 $bottom -2.12 -2.42
    foreach {net x} [list BAND$bit 0.70 VSS 0.00 VCORE -2.22] {
        ustack $x [strap_v $net] via2
    }
}

# dummy, both plates on VSS
proc dummy {name column row side {capacitor 1}} {
    global pitch_x pitch_y unit_um plate_half top_half cx cy
    set cx [expr {$column * $pitch_x}]
    set cy [expr {$row * $pitch_y}]
    if {$capacitor} {
        udevice $name cap_cmim [list w $unit_um l $unit_um] 0 0 0
    }

    set sign [expr {$side in {up right} ? 1 : -1}]
    set tabs [list metal5 0.6 [expr {$plate_half - 0.1}] [expr {$plate_half + 1.3}] \
                   metal6 0.82 [expr {$top_half - 0.1}] [expr {$plate_half + 1.3}] \
                   via5 0.31 [expr {$plate_half + 0.35}] [expr {$plate_half + 0.97}]]
    foreach {layer half near far} $tabs {
        if {$side in {up down}} {
            urect $layer -$half [expr {$sign * $near}] $half [expr {$sign * $far}]
        } else {
            urect $layer [expr {$sign * $near}] -$half [expr {$sign * $far}] $half
        }
    }

    utie psubdiff -2.20 -2.20
    ustack -2.20 -2.20 {via1 via2 via3 via4}
    urect metal2 -2.30 [expr {-$pitch_y / 2 - 1.1 - 0.2}] -2.10 -2.20
    ustack -2.20 [strap_v VSS] via2
}

# ---------------------------------------------------------------- array
load band_bank
units microns

foreach turn {1 -1} half {A B} {
    set index 0
    foreach {node bit column row} $units {
        incr index
        set name [string map [list A $half] $node]_${bit}_$index
        unit $name $bit $column $row
    }
}

# ---------------------------------------------------------------- node wiring
# Risers are painted before the lines and vias, since paint over a via
# erases it.
set turn 1
foreach {node stage} $stages {
    set x    [expr {($stage - 0.5) * $pitch_x}]
    set row  [expr {(4 - $stage) * $pitch_y}]
    set twin [string map {A B} $node]
    rect metal6 [expr {$x - $riser_half}] -$port_edge [expr {$x + $riser_half}] \
        [expr {$row + $line_high + [dict get $riser_stub $node]}]
    rect metal6 [expr {-$x - $riser_half}] -$port_edge [expr {-$x + $riser_half}] \
        [expr {$row - $line_low + [dict get $riser_stub $twin]}]
}

# top plates to node lines
foreach turn {1 -1} {
    foreach {node stage} $stages {
        set riser [expr {($stage - 0.5) * $pitch_x}]
        foreach row [list [expr {4 - $stage}] [expr {$stage - 4}]] {
            set columns {}
            foreach {unit_node bit column unit_row} $units {
                if {$unit_node eq $node && $unit_row == $row} { lappend columns $column }
            }
            set left  [expr {min($riser, [tcl::mathfunc::min {*}$columns] * $pitch_x)}]
            set right [expr {max($riser, [tcl::mathfunc::max {*}$columns] * $pitch_x)}]

            set cx 0
            set cy [expr {$row * $pitch_y}]
            urect metal7 [expr {$left - 0.95}] $line_low [expr {$right + 0.95}] $line_high
            urect metal6 [expr {$riser - 0.95}] $line_low [expr {$riser + 0.95}] $line_high
            urect via6   [expr {$riser - 0.95}] [expr {$line_low + 0.05}] \
                         [expr {$riser + 0.95}] [expr {$line_high - 0.05}]
            foreach column $columns {
                set cx [expr {$column * $pitch_x}]
                urect metal6 -0.95 [expr {$top_half - 0.1}] 0.95 [expr {$line_low + 0.05}]
                urect via6   -0.95 [expr {$line_low + 0.05}] 0.95 [expr {$line_high - 0.05}]
            }
        }

        # units beside the riser
        foreach {unit_node bit column row} $units {
            if {$unit_node ne $node || abs($row) == 4 - $stage} continue
            set cx [expr {$column * $pitch_x}]
            set cy [expr {$row * $pitch_y}]
            set side [expr {$riser - $cx}]
            if {abs(abs($side) - $pitch_x / 2) > 0.01} {
                error "band_bank: unit $node $bit $column $row is not beside its riser"
            }
            set reach [expr {$side > 0 ? 1 : -1}]
            urect metal6 [expr {$reach * ($top_half - 0.1)}] -$riser_half \
                         [expr {$reach * ($pitch_x / 2 + $riser_half)}] $riser_half
        }
    }
}

# ---------------------------------------------------------------- dummies
# Dummies come in turned pairs like the units, so a unit and its twin see
# the same dummy wiring. No slot holds two tie tabs, or a tab and a riser.
set used   {}
set claims {}
foreach {node bit column row} $units {
    lappend used [list $column $row] [list [expr {-$column}] [expr {-$row}]]
    if {$row != 0} {
        lappend claims [list $column [expr {$row + 0.5}]] [list [expr {-$column}] [expr {-$row - 0.5}]]
    }
}
foreach {node stage} $stages {
    set gap [expr {$stage - 0.5}]
    for {set row -4} {$row <= 4} {incr row} {
        lappend claims [list $gap $row] [list -$gap $row]
    }
}

proc slot {column row side} {
    switch $side {
        down  { list $column [expr {$row - 0.5}] }
        up    { list $column [expr {$row + 0.5}] }
        right { list [expr {$column + 0.5}] $row }
        left  { list [expr {$column - 0.5}] $row }
    }
}

proc image {point} {
    lassign $point x y
    list [expr {-$x}] [expr {-$y}]
}

for {set row 0} {$row <= 4} {incr row} {
    for {set column -4} {$column <= 4} {incr column} {
        if {[list $column $row] in $used || ($row == 0 && $column < 0)} continue
        set name D[expr {$column + 4}][expr {$row + 4}]
        # centre dummy, both halves
        if {$row == 0 && $column == 0} {
            foreach turn {1 -1} capacitor {1 0} {
                dummy $name 0 0 up $capacitor
            }
            continue
        }
        set side ""
        foreach candidate {down up right left} {
            set taken [slot $column $row $candidate]
            if {$taken ni $claims} {
                set side $candidate
                break
            }
        }
        if {$side eq ""} {
            error "band_bank: dummy $column $row has no free side for its tie"
        }
        lappend claims $taken [image $taken]
        foreach turn {1 -1} twin {"" T} {
            dummy $name$twin $column $row $side
        }
    }
}

# ---------------------------------------------------------------- straps
# straps and Metal4 buses
set turn 1
set bus {}
set index 0
foreach {net offset} $straps {
    dict set bus $net [expr {$bus_x0 - $bus_pitch * $index}]
    incr index
}
set strap_left [expr {[dict get $bus VCORE] - 0.2}]
for {set gap -5} {$gap <= 4} {incr gap} {
    set centre [expr {($gap + 0.5) * $pitch_y}]
    foreach {net offset} $straps {
        set y [expr {$centre + $offset}]
        rect metal3 $strap_left [expr {$y - $strap_half}] $array_x [expr {$y + $strap_half}]
        set cx [dict get $bus $net]
        set cy $y
        ustack 0 0 via3
    }
}
dict for {net x} $bus {
    rect metal4 [expr {$x - 0.15}] -$port_edge [expr {$x + 0.15}] $channel_top
}

# ---------------------------------------------------------------- ports
proc port_label {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
    port make
}

foreach {node stage} $stages {
    set x [expr {($stage - 0.5) * $pitch_x}]
    set twin [string map {A B} $node]
    port_label $node metal6 [expr {$x - $riser_half}] -$port_edge [expr {$x + $riser_half}] [expr {0.5 - $port_edge}]
    port_label $twin metal6 [expr {-$x - $riser_half}] -$port_edge [expr {-$x + $riser_half}] [expr {0.5 - $port_edge}]
}
dict for {net x} $bus {
    port_label $net metal4 [expr {$x - 0.15}] -$port_edge [expr {$x + 0.15}] [expr {0.5 - $port_edge}]
}

gds write band_bank.gds
quit -noprompt
