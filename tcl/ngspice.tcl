# ----------------------------------------------------------------------------
# ngspice.tcl  run folders of the command benches
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide ngspice 1.0

namespace eval ngspice {}

# The kit's PSP models load through its .spiceinit. Each run gets one thread
# and the project's root on the source path, where the benches' includes
# resolve, and any further lines given.
proc ngspice::spiceinit {folder root {lines {}}} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        return -code error "ngspice::spiceinit: PDK_ROOT is not set"
    }
    set channel [open [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] r]
    set text [read $channel]
    close $channel
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel $text
    puts $channel "set num_threads=1"
    puts $channel "setcs sourcepath = ( \$sourcepath $root )"
    foreach line $lines {
        puts $channel $line
    }
    close $channel
}
