#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# band_bank.tcl  types out band_bank.sch
# ----------------------------------------------------------------------------
# Run by hand in this folder (tclsh band_bank.tcl > band_bank.sch), since
# make only netlists the sheet.

set nodes {A1 A2 A3 B1 B2 B3}

# sizes, also read by layout
set unit_um  4.8
set switch_w 1.4
set label    0

# numbered pin label
proc pin_label {x y net {flip 1}} {
    global label
    incr label
    return "C {lab_pin.sym} $x $y 0 $flip {name=l$label lab=$net}"
}

# ---------------------------------------------------------------- header and notes
puts {v {xschem version=3.4.7 file_version=1.2}}
puts {G {}}
puts {K {}}
puts {V {}}
puts {S {}}
puts {E {}}
puts {T {------------------------------------------------------------
band_bank.sch  binary cap_cmim bank on the six ring nodes
------------------------------------------------------------} -40 -300 0 0 0.4 0.4 {}}
puts {T {Edit band_bank.tcl instead, since it types out this sheet.} 520 -300 0 0 0.25 0.25 {}}
puts "T {Unit cap_cmim ${unit_um}u x ${unit_um}u, 30.6 fF a step on the drawn bank at typ and
66.7 fF at code 0. At VCTRL 0.5 V the drawn core lands 915 MHz on code 1 (slow_cold),
3 (typ) and 6 (fast_hot), one code from either end (band_plan, extracted).
Every unit has a switch and a keeper of its own, drawn beside its plate, so
the plate net stays a few um long and adds little in series with an open unit.
Each ${switch_w}u/0.13u switch keeps its unit's Q above 10 at 305 MHz. The 0.15u/4u
pMOS holds an open bottom plate at VCORE through a high resistance, so the
ring swing cannot forward-bias the switch drain.} -40 -200 0 0 0.25 0.25 {}"

# ---------------------------------------------------------------- units
set x 0
foreach node $nodes {
    set y 0
    foreach bit {0 1 2} {
        for {set j 0} {$j < (1 << $bit)} {incr j} {
            set unit  ${node}_${bit}_$j
            set plate P$unit
            puts "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=C$unit model=cap_cmim w=${unit_um}e-6 l=${unit_um}e-6 m=1 spiceprefix=X}"
            puts [pin_label $x [expr {$y - 30}] $node]
            puts [pin_label $x [expr {$y + 30}] $plate]
            incr y 100
            puts "C {sg13g2_pr/sg13_lv_nmos.sym} $x $y 0 0 {name=MS$unit l=0.13u w=${switch_w}u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}"
            puts [pin_label [expr {$x + 20}] [expr {$y - 30}] $plate]
            puts [pin_label [expr {$x + 20}] $y VSS]
            puts [pin_label [expr {$x + 20}] [expr {$y + 30}] VSS]
            puts [pin_label [expr {$x - 20}] $y BAND$bit 0]
            incr y 100
            puts "C {sg13g2_pr/sg13_lv_pmos.sym} $x $y 0 0 {name=MB$unit l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}"
            puts [pin_label [expr {$x + 20}] [expr {$y - 30}] VCORE]
            puts [pin_label [expr {$x + 20}] $y VCORE]
            puts [pin_label [expr {$x + 20}] [expr {$y + 30}] $plate]
            puts [pin_label [expr {$x - 20}] $y BAND$bit 0]
            incr y 150
        }
    }
    incr x 250
}

# ---------------------------------------------------------------- ports
set y -100
set index 0
foreach port [concat $nodes {BAND0 BAND1 BAND2 VCORE VSS}] {
    incr index
    set symbol [expr {[string match BAND* $port] ? "ipin.sym" : "iopin.sym"}]
    puts "C {$symbol} -300 $y 0 0 {name=p$index lab=$port}"
    incr y 30
}
