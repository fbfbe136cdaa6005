# ----------------------------------------------------------------------------
# ring.tcl  ring core layout, three coupled stages
# ----------------------------------------------------------------------------
# Run by make layout in build/layout, writes ring.gds.

# ---------------------------------------------------------------- grid
# Every stage is an A half left of the centre line and its mirror image, the
# B half, on the right. Local x grows outward from the centre line. The two
# stage 1 halves stand 2 um further apart, so that their gate spines see no
# more of each other than the other stages' spines see of their neighbours.
set pitch        12.0
set half_width   37.8
set centre_gap    2.0

# device rows (centre y)
set y_tune       35.85
set y_cross      31.40
set y_hold_p     26.95
set y_driver     11.585
set y_hold_n      6.57

# local x of spines and straps
set x_drain      -3.30
set x_cross      -4.30
set x_gate       -5.30
set x_rail        3.15
set x_source      3.90
set x_riser       4.60

# horizontal buses (bottom, top)
set sa_bus       {0.8 1.2}
set run_bus      {1.8 2.1}
set vss_rail     {2.6 3.2}
set vcore_rail   {37.8 38.4}
set vtune_bus    {38.8 39.1}
set runb_bus     {39.6 39.9}
set nwell_rows   {25.4 37.4}

# Every node runs on one M5 track over the whole width and drops on three
# M4 spines (drains, cross gate, next driver gate), each cut to the same
# span for every node, so the stage 3 to stage 1 return costs no more than
# any other node. The tracks are in phase order, so that neighbours are
# 60 degrees apart and no node lies beside its antiphase twin. The VSS
# shields give the end tracks the same neighbours as the inner ones.
set track_y0     14.0
set track_pitch   1.4
set tracks       {shield A1 B3 A2 B1 A3 B2 shield}

# ---------------------------------------------------------------- drawing
proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc gx {x} {
    global centre side
    expr {$centre + $side * $x}
}

proc column {stage} {
    global pitch centre_gap
    expr {($stage - 0.5) * $pitch + $centre_gap}
}

proc lrect {layer x1 y1 x2 y2} { rect $layer [gx $x1] $y1 [gx $x2] $y2 }

proc stack {x y contacts} {
    set joins {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach contact $contacts {
        foreach metal [dict get $joins $contact] {
            rect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
    foreach contact $contacts {
        rect $contact [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc lstack {x y contacts} { stack [gx $x] $y $contacts }

proc track_y {node} {
    global tracks track_y0 track_pitch
    expr {$track_y0 + $track_pitch * [lsearch $tracks $node]}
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

# One device of a half column at local x 0. Drains are strapped on M3 to the
# drain spine, sources on M3 outward to a via stack at source_x, and the
# guard ring joins the rail strip on M1. The generator puts the Metal2
# strips l + 0.38 um apart, drains on the even ones, and the top gate bar
# 0.12 to 0.32 um above the channel; a single finger is flipped on the A
# side so that its drain faces the spines.
proc device {name type w l nf y source_x source_via {extra {}}} {
    global side x_drain x_rail
    place $name $type $w $l $nf [gx 0] $y [expr {$nf == 1 && $side < 0}] $extra
    set w [expr {double($w)}]

    set strip_pitch [expr {$l + 0.38}]
    set strip_top   [expr {$w / 2 - 0.135}]
    set bar         [expr {min($strip_top - 0.165, 0.6)}]
    set drain_low   [expr {$y + 0.12}]
    set drain_high  [expr {$drain_low + $bar}]
    set source_high [expr {$y - 0.12}]
    set source_low  [expr {$source_high - $bar}]
    set first       [expr {$nf == 1 ? -0.255 : -$nf * $strip_pitch / 2}]
    set half        [expr {-$first + ($type eq "sg13_lv_pmos" ? 0.97 : 0.69)}]
    set ring_outer  [expr {$half - ($type eq "sg13_lv_pmos" ? 0.38 : 0.10)}]

    # strips
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$first + $k * $strip_pitch}]
        if {$k % 2 == 0} {
            lrect via2 [expr {$x - 0.1}] $drain_low [expr {$x + 0.1}] $drain_high
        } else {
            lrect via2 [expr {$x - 0.1}] $source_low [expr {$x + 0.1}] $source_high
        }
    }

    # drain strap
    set drain_end [expr {$nf == 1 ? $first + 0.15 : -$first + 0.15}]
    lrect metal3 [expr {$x_drain - 0.15}] $drain_low $drain_end $drain_high
    lrect via3   [expr {$x_drain - 0.1}]  $drain_low [expr {$x_drain + 0.1}] [expr {$drain_low + 0.2}]

    # source strap
    lrect metal3 [expr {$first + $strip_pitch - 0.15}] $source_low [expr {$source_x + 0.2}] $source_high
    lstack $source_x [expr {$source_high - 0.1}] $source_via

    # Both gate bars of a single finger are too small for M2.d alone.
    if {$nf == 1} {
        foreach sign {1 -1} {
            lrect metal2 -0.5 [expr {$y + $sign * ($w / 2 + 0.12)}] 0.5 [expr {$y + $sign * ($w / 2 + 0.32)}]
        }
    }

    # guard ring to rail strip
    lrect metal1 [expr {$ring_outer - 0.1}] [expr {$y - 0.25}] [expr {$x_rail + 0.25}] [expr {$y + 0.25}]

    # top gate bar centre
    return [expr {$y + $w / 2 + 0.22}]
}

# Gate joined to the guard ring inside the ring, for holds that stay off.
proc gate_to_ring {gate_y} {
    lrect metal1 0.2 [expr {$gate_y - 0.105}] 0.75 [expr {$gate_y + 0.105}]
}

# Gate taken outward on M2 to a riser and a bus at bus_y.
proc gate_to_bus {gate_y bus_y} {
    global x_riser
    lrect metal2 0.2 [expr {$gate_y - 0.1}] [expr {$x_riser + 0.15}] [expr {$gate_y + 0.1}]
    lrect metal2 [expr {$x_riser - 0.15}] $gate_y [expr {$x_riser + 0.15}] $bus_y
    lstack $x_riser $bus_y via2
}

# ---------------------------------------------------------------- stages
load ring
units microns

foreach stage {1 2 3} {
    foreach half {A B} {
        set side   [expr {$half eq "A" ? -1 : 1}]
        set centre [expr {$side * [column $stage]}]
        set other  [expr {$half eq "A" ? "B" : "A"}]
        set next   [expr {$stage % 3 + 1}]
        set output $half$next

        # pMOS rows
        # At full via cover the tuning device's strips come 0.15 um from its
        # gate bars (M2.b), so they are cut to 80%.
        set gate_tune  [device MT$half$stage  sg13_lv_pmos 1   0.5  4 $y_tune   $x_rail {via1 via2} {viasrc 80 viadrn 80}]
        set gate_cross [device MX$half$stage  sg13_lv_pmos 2.5 0.2  2 $y_cross  $x_rail {via1 via2}]
        set gate_hold  [device MHP$output     sg13_lv_pmos 1   0.13 1 $y_hold_p $x_rail {via1 via2}]

        lrect metal2 $x_source [expr {$gate_tune - 0.1}] 0.2 [expr {$gate_tune + 0.1}]
        lstack $x_source $gate_tune via2
        lrect metal3 [expr {$x_source - 0.15}] $gate_tune [expr {$x_source + 0.15}] [lindex $vtune_bus 1]

        lrect metal2 $x_cross [expr {$gate_cross - 0.1}] -0.2 [expr {$gate_cross + 0.1}]
        lstack $x_cross $gate_cross {via2 via3}

        if {$output eq "B1"} {
            gate_to_bus $gate_hold [expr {[lindex $runb_bus 0] + 0.15}]
        } else {
            gate_to_ring $gate_hold
        }
        lrect metal1 [expr {$x_rail - 0.25}] [expr {$y_hold_p - 0.25}] [expr {$x_rail + 0.25}] [lindex $vcore_rail 1]

        # nMOS rows
        set gate_driver [device MN$half$stage  sg13_lv_nmos 1.75 0.2  4 $y_driver $x_source via3]
        set gate_hold   [device MHN$output     sg13_lv_nmos 4    0.13 1 $y_hold_n $x_rail {via1 via2}]

        lrect metal2 $x_gate [expr {$gate_driver - 0.1}] -0.2 [expr {$gate_driver + 0.1}]
        lstack $x_gate $gate_driver {via2 via3}

        if {$output eq "A1" || $output eq "B3"} {
            gate_to_bus $gate_hold [expr {[lindex $run_bus 0] + 0.15}]
        } else {
            gate_to_ring $gate_hold
        }
        lrect metal1 [expr {$x_rail - 0.25}] [lindex $vss_rail 0] [expr {$x_rail + 0.25}] [expr {$y_driver + 0.25}]

        # source spine to the SA or SB bus
        set sa_centre [expr {([lindex $sa_bus 0] + [lindex $sa_bus 1]) / 2}]
        lrect metal4 [expr {$x_source - 0.15}] $sa_centre [expr {$x_source + 0.15}] [expr {$y_driver - 0.12}]
        lstack $x_source $sa_centre via4

        # node spines and their track drops
        set node_low  [expr {$track_y0 + $track_pitch}]
        set node_high [expr {$track_y0 + $track_pitch * ([llength $tracks] - 2)}]
        set spans [list [list [expr {$y_hold_n - 0.08}] [expr {$y_tune + 0.52}]] \
                        [list $node_low $gate_cross] [list $gate_driver $node_high]]
        foreach x [list $x_drain $x_cross $x_gate] node [list $output $other$next $half$stage] span $spans {
            lrect metal4 [expr {$x - 0.15}] [lindex $span 0] [expr {$x + 0.15}] [lindex $span 1]
            lstack $x [track_y $node] via4
        }
    }
}

# ---------------------------------------------------------------- wells
rect nwell [expr {-[column 3] - 3.4}] [lindex $nwell_rows 0] [expr {[column 3] + 3.4}] [lindex $nwell_rows 1]

# ---------------------------------------------------------------- tracks
set top_shield [expr {$track_y0 + $track_pitch * ([llength $tracks] - 1)}]
for {set y $track_y0} {$y < $top_shield + 0.1} {set y [expr {$y + $track_pitch}]} {
    rect metal5 -$half_width [expr {$y - 0.15}] $half_width [expr {$y + 0.15}]
}
foreach x [list [expr {-$half_width + 0.45}] [expr {$half_width - 0.45}]] {
    stack $x $track_y0   {via1 via2 via3 via4}
    stack $x $top_shield {via1 via2 via3 via4}
    rect metal1 [expr {$x - 0.25}] [lindex $vss_rail 0] [expr {$x + 0.25}] [expr {$top_shield + 0.2}]
}

# ---------------------------------------------------------------- buses
rect metal1 -$half_width [lindex $vss_rail 0]   $half_width [lindex $vss_rail 1]
rect metal1 -$half_width [lindex $vcore_rail 0] $half_width [lindex $vcore_rail 1]
rect metal3 -$half_width [lindex $vtune_bus 0]  $half_width [lindex $vtune_bus 1]
rect metal3 -$half_width [lindex $run_bus 0]    [expr {[column 2] + $x_riser + 0.2}] [lindex $run_bus 1]
rect metal3 -$half_width [lindex $runb_bus 0]   [expr {[column 3] + $x_riser + 0.2}] [lindex $runb_bus 1]

# SA and SB leave the bottom edge under the stage 2 spines.
foreach side {-1 1} {
    set x1 [expr {$side * ([column 1] + $x_source - 0.2)}]
    set x2 [expr {$side * ([column 3] + $x_source + 0.2)}]
    set exit [expr {$side * ([column 2] + $x_source)}]
    rect metal5 $x1 [lindex $sa_bus 0] $x2 [lindex $sa_bus 1]
    rect metal5 [expr {$exit - 0.2}] 0 [expr {$exit + 0.2}] [lindex $sa_bus 1]
}

# ---------------------------------------------------------------- ports
proc port_label {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
    port make
}

foreach node {A1 A2 A3 B1 B2 B3} {
    set y [track_y $node]
    port_label $node metal5 [expr {$half_width - 0.4}] [expr {$y - 0.15}] $half_width [expr {$y + 0.15}]
}
foreach name {SA SB} side {-1 1} {
    set exit [expr {$side * ([column 2] + $x_source)}]
    port_label $name metal5 [expr {$exit - 0.2}] 0 [expr {$exit + 0.2}] 0.4
}
port_label VTUNE metal3 -$half_width [lindex $vtune_bus 0] [expr {-$half_width + 0.4}] [lindex $vtune_bus 1]
port_label RUN   metal3 -$half_width [lindex $run_bus 0]   [expr {-$half_width + 0.4}] [lindex $run_bus 1]
port_label RUNB  metal3 -$half_width [lindex $runb_bus 0]  [expr {-$half_width + 0.4}] [lindex $runb_bus 1]
port_label VCORE metal1 -$half_width [lindex $vcore_rail 0] [expr {-$half_width + 0.4}] [lindex $vcore_rail 1]
port_label VSS   metal1 -$half_width [lindex $vss_rail 0]  [expr {-$half_width + 0.4}] [lindex $vss_rail 1]

gds write ring.gds
quit -noprompt
