# ----------------------------------------------------------------------------
# all.tcl  runs every test file in tests
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# runAllTests returns 1 when a test fails or a test file raises an error
exit [runAllTests]
