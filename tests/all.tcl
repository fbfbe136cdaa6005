# ----------------------------------------------------------------------------
# all.tcl  runs every test file in tests
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# 1 on any failure
exit [runAllTests]
