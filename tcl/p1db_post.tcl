# ============================================================================
# p1db_post.tcl    Input 1 dB compression point at 22 GHz
# ============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set freq        22e9
set periods     20
set impedance   50.0
set least_runs  5

# Indices of the p1db_<i>.raw files, which must run 0, 1, 2 ... without a gap
proc levels {dir} {
    set indices {}
    foreach path [glob -nocomplain -directory $dir p1db_*.raw] {
        if {![regexp {^p1db_([0-9]+)\.raw$} [file tail $path] -> index]} {
            error "unexpected file [file tail $path]"
        }
        lappend indices [scan $index %d]
    }
    set indices [lsort -integer $indices]
    set expected 0
    foreach index $indices {
        if {$index != $expected} {
            error "the levels p1db_<i>.raw run [join $indices {, }], not 0 upwards without a gap"
        }
        incr expected
    }
    if {[llength $indices] < $::least_runs} {
        error "[llength $indices] levels p1db_<i>.raw in $dir, at least $::least_runs are needed"
    }
    return $indices
}

proc main {} {
    global freq periods impedance

    set dir [run::dir]

    set inputs {}
    set outputs {}
    foreach index [levels $dir] {
        set path [file join $dir p1db_$index.raw]
        set plot [raw::find [raw::read $path] "Transient*"]
        set times [raw::vector $plot time]
        if {[catch {
            set source [compress::fundamental $times [raw::vector $plot v(src)] $freq $periods]
            set output [compress::fundamental $times [raw::vector $plot v(p2)] $freq $periods]
        } message]} {
            error "$path: $message"
        }

        # Available power of the source behind 50 ohm, and power into the 50 ohm load
        lappend inputs [compress::dbm [expr {($source / 2.0) ** 2 / (2.0 * $impedance)}]]
        lappend outputs [compress::dbm [expr {$output ** 2 / (2.0 * $impedance)}]]
    }

    set lines [list [format "p1db_dbm = %.4f" [compress::p1db $inputs $outputs]]]
    foreach gain [compress::gains $inputs $outputs] {
        lappend lines [format "gain_db = %.4f" $gain]
    }
    puts [join $lines \n]
}

if {[catch main message]} {
    puts stderr "Error: $message"
    exit 1
}
