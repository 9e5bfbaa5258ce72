# ============================================================================
# measure.tcl    Loads the measurement library
# ============================================================================

package require Tcl 8.6

foreach part {numeric complex raw sparam delay pulse compress run} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}
unset part
