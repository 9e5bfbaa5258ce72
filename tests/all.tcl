# ============================================================================
# all.tcl    Runs every measurement test file
# ============================================================================

package require tcltest 2.5

tcltest::configure -testdir [file dirname [file normalize [info script]]] {*}$argv
if {[tcltest::runAllTests]} {
    exit 1
}
