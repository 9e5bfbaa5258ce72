# ============================================================================
# sparam.tcl    Two-port S-parameters from port node voltages
# ============================================================================

namespace eval sparam {}

# With port k driven by Vs behind 50 ohm, the other port loaded by 50 ohm and
# the reference plane at the port nodes: S_kk = 2 V_k / Vs - 1, S_jk = 2 V_j / Vs
proc sparam::reflection {voltages {source 1.0}} {
    set result {}
    foreach v $voltages {
        lappend result [cx::sub [cx::scale $v [expr {2.0 / $source}]] {1.0 0.0}]
    }
    return $result
}

proc sparam::transmission {voltages {source 1.0}} {
    set result {}
    foreach v $voltages {
        lappend result [cx::scale $v [expr {2.0 / $source}]]
    }
    return $result
}

# AC plot with frequency, v(p1) and v(p2), driven at port 1 or 2:
# a dict of freq and the two S-parameters of that drive (S11 S21 or S22 S12)
proc sparam::of_plot {plot port {source 1.0}} {
    if {![dict get $plot complex]} {
        error "plot '[dict get $plot plotname]' is real, an AC plot is complex"
    }
    set v1 [raw::vector $plot v(p1)]
    set v2 [raw::vector $plot v(p2)]
    set result [dict create freq [raw::real $plot frequency]]
    switch -- $port {
        1 {
            dict set result S11 [reflection $v1 $source]
            dict set result S21 [transmission $v2 $source]
        }
        2 {
            dict set result S22 [reflection $v2 $source]
            dict set result S12 [transmission $v1 $source]
        }
        default {
            error "port must be 1 or 2, got '$port'"
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Magnitude and phase of lists
# ----------------------------------------------------------------------------

proc sparam::db {values} {
    set result {}
    foreach z $values {
        lappend result [cx::db $z]
    }
    return $result
}

proc sparam::phase {values} {
    set result {}
    foreach z $values {
        lappend result [cx::arg $z]
    }
    return $result
}

# Adds whole turns so that no step between neighbours exceeds half a turn
proc sparam::unwrap {phases} {
    set pi $cx::pi
    set result {}
    set turns 0.0
    set last ""
    foreach phase $phases {
        if {$last ne ""} {
            set step [expr {$phase + $turns - $last}]
            set turns [expr {$turns - 2.0 * $pi * round($step / (2.0 * $pi))}]
        }
        set last [expr {$phase + $turns}]
        lappend result $last
    }
    return $result
}

proc sparam::degrees {radians} {
    set result {}
    foreach angle $radians {
        lappend result [expr {$angle * 180.0 / $cx::pi}]
    }
    return $result
}
