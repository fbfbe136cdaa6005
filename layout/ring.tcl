# ----------------------------------------------------------------------------
# ring.tcl  ring core layout, three coupled stages
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- grid
# Each stage is one row, and the B half mirrors the A half about the centre
# line. Each node trunk spans all three rows, so the stage 3 to stage 1
# return costs no more than the other two links.
set row_pitch     6.8
set row_bottom    6.2

# trunks, inner to outer
set trunk_x      {A1 0.5 A2 1.6 A3 2.7 B1 0.5 B2 1.6 B3 2.7}
set trunk_low    -0.05
set trunk_high    2.65

# device columns (centre x)
set x_driver      4.43
set x_hold_n      7.63
set x_cross      10.75
set x_hold_p     13.355
set x_tune       17.14

# spines beside the devices
set x_source      3.85
set x_tune_source 19.9
set x_vtune      20.4
set nwell_x      {9.2 19.95}

# heights above row centre
set strap         {0.12 0.32}
set driver_stub   1.42
set cross_stub    {A 1.92 B 2.5}
set hold_p_riser  2.0
set hold_n_riser  3.0

# rails and buses
set half_width   20.9
set vss_rail     {2.3 2.6}
set run_bus      {1.7 2.0}
set vtune_bus    {1.0 1.3}
set runb_bus     {0.3 0.6}
set vcore_rail   3.5

# ---------------------------------------------------------------- drawing
proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# x outward from centre
proc gx {x} {
    global side
    expr {$side * $x}
}

proc lrect {layer x1 y1 x2 y2} { rect $layer [gx $x1] $y1 [gx $x2] $y2 }

# Pads are 0.5 um long, so a pad between two cuts alone meets minimum area.
proc stack {x y contacts} {
    set joins {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach contact $contacts {
        foreach metal [dict get $joins $contact] {
            rect $metal [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
        }
    }
    foreach contact $contacts {
        rect $contact [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc lstack {x y contacts} { stack [gx $x] $y $contacts }

proc row_y {stage} {
    global row_bottom row_pitch
    expr {$row_bottom + (3 - $stage) * $row_pitch}
}

proc place {name type w l nf x y flip extra} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 full_metal 1 conn_gates 1 {*}$extra
    select clear
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2}]] [um [expr {$y - ($y2 - $y1) / 2}]]
    if {$flip} { sideways }
    select clear
}

# The kit generator puts the Metal2 strips l + 0.38 um apart, drains on the
# even ones. A single finger on the A side is flipped so its drain faces in.
proc device {name type w l nf x y {extra {}}} {
    global side
    place $name $type $w $l $nf [gx $x] $y [expr {$nf == 1 && $side < 0}] $extra
    set w [expr {double($w)}]

    set strip_pitch [expr {$l + 0.38}]
    set strip_top   [expr {$w / 2 - 0.135}]
    # Part via cover ends the strips 20 nm short.
    if {[dict exists $extra viasrc]} {
        set strip_top [expr {$strip_top - 0.02}]
    }
    set drain_low   [expr {$y + 0.12}]
    set drain_high  [expr {$y + 0.32}]
    set source_high [expr {$y - min(0.42, $strip_top - 0.245)}]
    set source_low  [expr {$source_high - 0.2}]
    set first       [expr {$nf == 1 ? -0.255 : -$nf * $strip_pitch / 2}]
    set last        [expr {$first + $nf * $strip_pitch}]
    set source_last [expr {$nf % 2 ? $last : $last - $strip_pitch}]

    # strips
    for {set k 0} {$k <= $nf} {incr k} {
        set strip [expr {$x + $first + $k * $strip_pitch}]
        if {$k % 2 == 0} {
            lrect via2 [expr {$strip - 0.1}] $drain_low [expr {$strip + 0.1}] $drain_high
        } else {
            lrect via2 [expr {$strip - 0.1}] $source_low [expr {$strip + 0.1}] $source_high
        }
    }

    # drain and source bars
    set drain_last [expr {$nf % 2 ? $last - $strip_pitch : $last}]
    lrect metal3 [expr {$x + $first - 0.15}] $drain_low [expr {$x + $drain_last + 0.15}] $drain_high
    lrect metal3 [expr {$x + $first + $strip_pitch - 0.15}] $source_low \
                 [expr {$x + $source_last + 0.15}] $source_high

    # Single-finger gate bars get M2 pads, since alone they fail M2.d.
    if {$nf == 1} {
        foreach sign {1 -1} {
            lrect metal2 [expr {$x - 0.5}] [expr {$y + $sign * ($w / 2 + 0.12)}] \
                         [expr {$x + 0.5}] [expr {$y + $sign * ($w / 2 + 0.32)}]
        }
    }

    return [list $source_last [expr {$w / 2 + 0.22}] [expr {$w / 2 + 0.67}] [expr {$source_high - $y}]]
}

# source to guard ring
proc source_to_ring {x y source ring_half source_top} {
    set strip [expr {$x + $source}]
    set stack_y [expr {$y - $ring_half - 0.45}]
    lrect metal3 [expr {$strip - 0.15}] [expr {$stack_y - 0.15}] [expr {$strip + 0.15}] [expr {$y + $source_top}]
    lstack $strip $stack_y {via1 via2}
    lrect metal1 [expr {$strip - 0.15}] [expr {$stack_y - 0.15}] [expr {$strip + 0.15}] [expr {$y - $ring_half + 0.1}]
}

# unused hold gate tie
proc gate_to_ring {x gate_y} {
    lrect metal1 [expr {$x + 0.2}] [expr {$gate_y - 0.105}] [expr {$x + 0.75}] [expr {$gate_y + 0.105}]
}

# ---------------------------------------------------------------- stages
load ring
units microns

foreach stage {1 2 3} {
    set y [row_y $stage]
    foreach half {A B} {
        set side   [expr {$half eq "A" ? -1 : 1}]
        set other  [expr {$half eq "A" ? "B" : "A"}]
        set next   [expr {$stage % 3 + 1}]
        set output $half$next

        # devices
        set driver [device MN$half$stage  sg13_lv_nmos 2.4  0.2  4 $x_driver $y]
        set hold_n [device MHN$output     sg13_lv_nmos 4    0.13 1 $x_hold_n $y]
        set cross  [device MX$half$stage  sg13_lv_pmos 3.4  0.2  2 $x_cross  $y]
        set hold_p [device MHP$output     sg13_lv_pmos 1    0.13 1 $x_hold_p $y]
        # Via cover is cut to 80%, since at full cover the tuning device's
        # strips come 0.15 um from its gate bars (M2.b).
        set tune   [device MT$half$stage  sg13_lv_pmos 1.4  0.5  4 $x_tune   $y {viasrc 80 viadrn 80}]

        # drain strap to output trunk
        set trunk [dict get $trunk_x $output]
        lrect metal3 [expr {$trunk - 0.15}] [expr {$y + [lindex $strap 0]}] \
                     [expr {$x_tune + 1.91}] [expr {$y + [lindex $strap 1]}]
        lrect via3 [expr {$trunk - 0.1}] [expr {$y + 0.12}] [expr {$trunk + 0.1}] [expr {$y + 0.32}]

        # Driver gates run on to the inner trunk, so that all nodes carry
        # the same stub.
        set gate_y [expr {$y + $driver_stub}]
        lrect metal2 [expr {[dict get $trunk_x A1] - 0.15}] [expr {$gate_y - 0.1}] $x_driver [expr {$gate_y + 0.1}]
        set input [dict get $trunk_x $half$stage]
        lrect metal3 [expr {$input - 0.25}] [expr {$gate_y - 0.15}] [expr {$input + 0.25}] [expr {$gate_y + 0.15}]
        lrect via2   [expr {$input - 0.1}] [expr {$gate_y - 0.1}] [expr {$input + 0.1}] [expr {$gate_y + 0.1}]
        lrect via3   [expr {$input - 0.1}] [expr {$gate_y - 0.1}] [expr {$input + 0.1}] [expr {$gate_y + 0.1}]

        # cross gate from twin trunk
        set cross_y [expr {$y + [dict get $cross_stub $half]}]
        set twin    [dict get $trunk_x $other$next]
        set gate_y  [expr {$y + [lindex $cross 1]}]
        lrect metal3 [expr {-$twin - 0.15}] [expr {$cross_y - 0.1}] [expr {$x_cross + 0.15}] [expr {$cross_y + 0.1}]
        lrect metal3 [expr {$x_cross - 0.15}] [expr {$gate_y - 0.1}] [expr {$x_cross + 0.15}] [expr {$cross_y + 0.1}]
        lrect via2   [expr {$x_cross - 0.1}] [expr {$gate_y - 0.1}] [expr {$x_cross + 0.1}] [expr {$gate_y + 0.1}]
        lrect via3   [expr {-$twin - 0.1}] [expr {$cross_y - 0.1}] [expr {-$twin + 0.1}] [expr {$cross_y + 0.1}]

        # driver source to spine
        lrect via3 [expr {$x_source - 0.1}] [expr {$y - 0.62}] [expr {$x_source + 0.1}] [expr {$y - 0.42}]

        # sources to VCORE and VSS
        source_to_ring $x_hold_n $y {*}[lreplace $hold_n 1 1]
        source_to_ring $x_cross  $y {*}[lreplace $cross 1 1]
        source_to_ring $x_hold_p $y {*}[lreplace $hold_p 1 1]
        set source_y [expr {$y + [lindex $tune 3] - 0.1}]
        lrect metal3 [expr {$x_tune + 0.73}] [expr {$source_y - 0.1}] [expr {$x_tune_source + 0.15}] [expr {$source_y + 0.1}]
        lstack $x_tune_source $source_y {via1 via2}
        lrect metal1 [expr {$x_tune + 2.2}] [expr {$source_y - 0.15}] $x_tune_source [expr {$source_y + 0.15}]

        # tuning gate to VTUNE
        set gate_y [expr {$y + [lindex $tune 1]}]
        lrect metal2 [expr {$x_tune + 1.5}] [expr {$gate_y - 0.1}] [expr {$x_vtune + 0.15}] [expr {$gate_y + 0.1}]
        lstack $x_vtune $gate_y {via2 via3}

        # Hold gates rise on M2, driven or tied off, so that all nodes see
        # the same metal.
        set gate_y [expr {$y + [lindex $hold_n 1]}]
        lrect metal2 [expr {$x_hold_n - 0.1}] $gate_y [expr {$x_hold_n + 0.1}] [expr {$y + $hold_n_riser + 0.15}]
        if {$output eq "A1" || $output eq "B3"} {
            lstack $x_hold_n [expr {$y + $hold_n_riser}] {via2 via3}
        } else {
            gate_to_ring $x_hold_n $gate_y
        }
        set gate_y [expr {$y + [lindex $hold_p 1]}]
        lrect metal2 [expr {$x_hold_p - 0.1}] $gate_y [expr {$x_hold_p + 0.1}] [expr {$y + $hold_p_riser + 0.15}]
        if {$output eq "B1"} {
            lstack $x_hold_p [expr {$y + $hold_p_riser}] {via2 via3}
        } else {
            gate_to_ring $x_hold_p $gate_y
        }
    }
}

# ---------------------------------------------------------------- trunks
set top_row [row_y 1]
set low_row [row_y 3]
foreach node {A1 A2 A3 B1 B2 B3} {
    set side [expr {[string index $node 0] eq "A" ? -1 : 1}]
    set x [dict get $trunk_x $node]
    # minimum width against coupling
    lrect metal4 [expr {$x - 0.1}] [expr {$low_row + $trunk_low}] [expr {$x + 0.1}] [expr {$top_row + $trunk_high}]
    lstack $x [expr {$top_row + $trunk_high - 0.15}] via4
}

# ---------------------------------------------------------------- rails
# guard rings to the rails
set vcore_y [expr {$top_row + $vcore_rail}]
set vss_low [lindex $vss_rail 0]
foreach side {-1 1} {
    foreach x [list $x_driver $x_hold_n $x_cross $x_hold_p $x_tune] \
            ring_half {1.87 2.67 2.37 1.17 1.37} rail {vss vss vcore vcore vcore} {
        set spans [list [list [expr {$low_row + $ring_half - 0.1}] [expr {[row_y 2] - $ring_half + 0.1}]] \
                        [list [expr {[row_y 2] + $ring_half - 0.1}] [expr {$top_row - $ring_half + 0.1}]]]
        if {$rail eq "vss"} {
            lappend spans [list $vss_low [expr {$low_row - $ring_half + 0.1}]]
        } else {
            lappend spans [list [expr {$top_row + $ring_half - 0.1}] [expr {$vcore_y + 0.15}]]
        }
        foreach span $spans {
            lrect metal1 [expr {$x - 0.15}] [lindex $span 0] [expr {$x + 0.15}] [lindex $span 1]
        }
    }
    lrect nwell [lindex $nwell_x 0] [expr {$low_row - 2.6}] [lindex $nwell_x 1] [expr {$top_row + 2.6}]
}
rect metal1 -$half_width [expr {$vcore_y - 0.15}] $half_width [expr {$vcore_y + 0.15}]
rect metal1 -$half_width $vss_low $half_width [lindex $vss_rail 1]

# ---------------------------------------------------------------- buses
# The control buses run along the bottom, away from the stage 1 cross gates.
# The A side carries a separate RUNB spine on VCORE, to keep the A nodes'
# load equal to the B nodes'.
proc middle {pair} { expr {([lindex $pair 0] + [lindex $pair 1]) / 2} }

foreach side {-1 1} {
    lrect metal4 [expr {$x_vtune - 0.15}] [expr {[middle $vtune_bus] - 0.15}] [expr {$x_vtune + 0.15}] [expr {$top_row + 1.07}]
    lstack $x_vtune [middle $vtune_bus] via3

    lrect metal4 [expr {$x_hold_n - 0.15}] [expr {[middle $run_bus] - 0.15}] [expr {$x_hold_n + 0.15}] [expr {$top_row + $hold_n_riser + 0.15}]
    lstack $x_hold_n [middle $run_bus] via3

    lrect metal4 [expr {$x_hold_p - 0.15}] [expr {[middle $runb_bus] - 0.15}] [expr {$x_hold_p + 0.15}] [expr {$vcore_y + 0.15}]
    if {$side > 0} {
        lstack $x_hold_p [middle $runb_bus] via3
    } else {
        lstack $x_hold_p $vcore_y {via1 via2 via3}
    }

    lrect metal4 [expr {$x_source - 0.15}] 0 [expr {$x_source + 0.15}] [expr {$top_row + $trunk_high}]
    lstack $x_source 0.35 via4
}
rect metal3 -$half_width [lindex $vtune_bus 0] [expr {$x_vtune + 0.25}] [lindex $vtune_bus 1]
rect metal3 -$half_width [lindex $runb_bus 0] [expr {$x_hold_p + 0.25}] [lindex $runb_bus 1]
rect metal3 -$half_width [lindex $run_bus 0] [expr {$x_hold_n + 0.25}] [lindex $run_bus 1]

# ---------------------------------------------------------------- ports
proc port_label {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
    port make
}

foreach node {A1 A2 A3 B1 B2 B3} {
    set side [expr {[string index $node 0] eq "A" ? -1 : 1}]
    set x [gx [dict get $trunk_x $node]]
    set y [expr {$top_row + $trunk_high - 0.15}]
    port_label $node metal5 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
foreach name {SA SB} side {-1 1} {
    set x [gx $x_source]
    port_label $name metal5 [expr {$x - 0.15}] 0.2 [expr {$x + 0.15}] 0.5
}
port_label VTUNE metal3 -$half_width [lindex $vtune_bus 0] [expr {-$half_width + 0.4}] [lindex $vtune_bus 1]
port_label RUN   metal3 -$half_width [lindex $run_bus 0]   [expr {-$half_width + 0.4}] [lindex $run_bus 1]
port_label RUNB  metal3 -$half_width [lindex $runb_bus 0]  [expr {-$half_width + 0.4}] [lindex $runb_bus 1]
port_label VCORE metal1 -$half_width [expr {$vcore_y - 0.15}] [expr {-$half_width + 0.4}] [expr {$vcore_y + 0.15}]
port_label VSS   metal1 -$half_width $vss_low [expr {-$half_width + 0.4}] [lindex $vss_rail 1]

gds write ring.gds
quit -noprompt
