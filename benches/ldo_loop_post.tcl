# ----------------------------------------------------------------------------
# ldo_loop_post.tcl  LDO loop gain margins from the ldo_loop bench
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] .. tcl figures.tcl]
cd $env(SIGNOFF_DIR)

set table [measure::read_table ldo_twoport.txt]
set frequencies [measure::column $table frequency]

proc complex_column {table name} {
    lmap re [measure::column $table ${name}_re] im [measure::column $table ${name}_im] {
        list $re $im
    }
}

# margins per load case
set g11 [complex_column $table g11]
set g12 [complex_column $table g12]
foreach case {l h} label {light heavy} {
    set loop {}
    foreach z11 [complex_column $table z11_$case] z12 [complex_column $table z12_$case] \
            z21 [complex_column $table z21_$case] z22 [complex_column $table z22_$case] \
            a $g11 b $g12 {
        lappend loop [figures::loop_gain $z11 $z12 $z21 $z22 $a $b]
    }
    set margins [figures::margins $frequencies $loop]
    puts "load case $label"
    puts [format "phase_margin_deg = %.2f" [dict get $margins phase_margin_deg]]
    puts [format "gain_margin_db = %.2f"   [dict get $margins gain_margin_db]]
}
