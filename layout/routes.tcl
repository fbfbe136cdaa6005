# ----------------------------------------------------------------------------
# routes.tcl  route estimates between the core's placed cells
# ----------------------------------------------------------------------------
# Run by make routes in build/layout, after make layout.

# ---------------------------------------------------------------- metals
# Capacitance per um to VSS, neighbours counted as VSS, from Magic's
# extraction with the kit's rules of 100 um test lines, and of 25 um
# drops painted over the drawn ring.
#   name        metal       fF/um  use
set metals {
    drop    {TopMetal1  0.125  "1.64 um drops over the ring"}
    bus     {Metal5     0.065  "0.3 um lines at a 2.3 um pitch"}
    single  {Metal5     0.057  "a 0.3 um line alone"}
    wide    {TopMetal2  0.070  "a 2 um line alone"}
}

# ---------------------------------------------------------------- cells
proc read_cell {name ports} {
    gds read $name.gds
    load $name
    units microns
    select top cell
    set cell [dict create bbox [box values]]
    foreach port $ports {
        findlabel $port
        lassign [box values] x1 y1 x2 y2
        dict set cell $port [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    }
    return $cell
}

set nodes {A1 B1 A2 B2 A3 B3}
set ring  [read_cell ring [concat $nodes SA SB]]
set bank  [read_cell band_bank $nodes]
lassign [dict get $ring bbox] ring_left ring_bottom ring_right ring_top
lassign [dict get $bank bbox] bank_left bank_bottom bank_right bank_top

# ---------------------------------------------------------------- placement
# The ring keeps the origin of its drawing. The bank stands centred above
# it, and each bank port runs down and across to the top end of its node's
# trunk in the ring's centre channel. The six taps are stacked on the ring's
# left. The taps are not drawn, so each gets a plain footprint with its two
# inputs on the edge facing the ring.
set gap          5.0
set channel     15.0
set tap_width   40.0
set tap_height  13.0
set tap_input   {4.0 9.0}

set bank_x [expr {($ring_left + $ring_right - $bank_left - $bank_right) / 2}]
set bank_y [expr {$ring_top + $gap - $bank_bottom}]

set port_mean 0
foreach node $nodes {
    set port_mean [expr {$port_mean + [lindex [dict get $ring $node] 1] / 6}]
}
set tap_right  [expr {min($ring_left - $channel, $bank_left + $bank_x - $gap)}]
set tap_bottom [expr {$port_mean - 3 * $tap_height}]
set taps {}
foreach node {a2 b2 a1 b1 a3 b3} {
    dict set taps $node [expr {$tap_bottom + [llength [dict keys $taps]] * $tap_height}]
}

set core_left   [expr {$tap_right - $tap_width - $gap}]
set core_bottom [expr {min($ring_bottom, $tap_bottom) - $gap}]

# ---------------------------------------------------------------- routes
# A route runs from its start to a trunk at the first pin's x, along the
# trunk over the span of all its points, and across to any other pin.
proc route_length {start pins} {
    lassign $start x0 y0
    set trunk [lindex $pins 0 0]
    set low   $y0
    set high  $y0
    set length [expr {abs($trunk - $x0)}]
    foreach pin $pins {
        lassign $pin x y
        set low    [expr {min($low, $y)}]
        set high   [expr {max($high, $y)}]
        set length [expr {$length + abs($x - $trunk)}]
    }
    expr {$length + $high - $low}
}

proc twin {node} {
    string map {A B B A} $node
}

set lengths [dict create]
foreach node $nodes {
    lassign [dict get $ring $node] x y
    lassign [dict get $bank $node] drop_x drop_y
    set drop_x [expr {$drop_x + $bank_x}]
    dict set lengths bank $node [route_length [list $x $y] [list [list $drop_x [expr {$drop_y + $bank_y}]]]]

    set own   [dict get $taps [string tolower $node]]
    set other [dict get $taps [string tolower [twin $node]]]
    dict set lengths taps $node [route_length [list $x $y] \
        [list [list $tap_right [expr {$own + [lindex $tap_input 0]}]] \
              [list $tap_right [expr {$other + [lindex $tap_input 1]}]]]]
}
# The six ring-to-bank routes, and the six ring-to-tap routes, are drawn out
# to the longest of their group, so the three stages carry the same load and
# no stage-to-stage imbalance adds to the 2 f0 and 4 f0 spurs.
foreach group {bank taps} {
    set longest [tcl::mathfunc::max {*}[dict values [dict get $lengths $group]]]
    foreach node $nodes {
        dict set lengths $group $node $longest
    }
}

foreach node {SA SB} {
    lassign [dict get $ring $node] x y
    dict set lengths inductor $node [route_length [list $x $y] [list [list $x $core_bottom]]]
}
set w0_y [expr {[dict get $taps a1] + $tap_height / 2}]
dict set lengths w0 W0 [route_length [list [expr {$tap_right - $tap_width}] $w0_y] [list [list $core_left $w0_y]]]

# ---------------------------------------------------------------- netlist
#   group     metal   prefix  title
set groups {
    bank      drop    CBANK   "ring to band bank"
    taps      bus     CTAP    "ring to its two w0 taps"
    inductor  wide    C       "source nodes to the inductor pads"
    w0        single  C       "W0 to the core pin"
}

set file [open ../../spice/liatrio_core_routes.spice.new w]
puts $file "* [string repeat - 76]"
puts $file "* liatrio_core_routes.spice  route estimates between the core's cells"
puts $file "* [string repeat - 76]"
puts $file "* Generated by layout/routes.tcl (make routes) from the drawn ring and"
puts $file "* band bank. A ring node carries the longer route of itself and its twin."
puts $file ""
puts $file ".subckt liatrio_core_routes A1 A2 A3 B1 B2 B3 SA SB W0 VSS"
foreach {group kind prefix title} $groups {
    lassign [dict get $metals $kind] metal per_um use
    puts $file ""
    puts $file "* $title ($metal, $use, $per_um fF/um)"
    dict for {node length} [dict get $lengths $group] {
        puts [format "route %-9s %-3s %6.1f um" $group $node $length]
        if {$group in {bank taps}} {
            set length [expr {max($length, [dict get $lengths $group [twin $node]])}]
        }
        puts $file [format "%-8s %-3s  VSS  %5.2ff" $prefix$node $node [expr {$length * $per_um}]]
    }
}
puts $file ".ends liatrio_core_routes"
close $file
file rename -force ../../spice/liatrio_core_routes.spice.new ../../spice/liatrio_core_routes.spice

quit -noprompt
