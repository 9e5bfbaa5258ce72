# ============================================================================
# numeric.tcl    Integration and interpolation on sampled data
# ============================================================================

namespace eval num {}

proc num::CheckPair {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "lists differ in length ([llength $xs] and [llength $ys])"
    }
    if {[llength $xs] < 2} {
        error "at least two points are needed, got [llength $xs]"
    }
}

# Abscissae must not decrease; ngspice may repeat a time point at a breakpoint
proc num::CheckRising {xs {strict 0}} {
    set last [lindex $xs 0]
    foreach x [lrange $xs 1 end] {
        if {$x < $last || ($strict && $x == $last)} {
            error "abscissae must rise, but $x follows $last"
        }
        set last $x
    }
}

# Trapezoidal integral of y over x
proc num::trapz {xs ys} {
    CheckPair $xs $ys
    set sum 0.0
    set x0 [lindex $xs 0]
    set y0 [lindex $ys 0]
    foreach x [lrange $xs 1 end] y [lrange $ys 1 end] {
        set sum [expr {$sum + 0.5 * ($x - $x0) * ($y + $y0)}]
        set x0 $x
        set y0 $y
    }
    return $sum
}

# Linear interpolation at x; fails outside the data
proc num::interp {x xs ys} {
    CheckPair $xs $ys
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$x < $first || $x > $last} {
        error "$x lies outside the data ($first to $last)"
    }
    set index [Bracket $x $xs]
    set x0 [lindex $xs $index]
    set x1 [lindex $xs $index+1]
    set y0 [lindex $ys $index]
    set y1 [lindex $ys $index+1]
    if {$x1 == $x0} {
        return $y0
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Index i with xs(i) <= x <= xs(i+1), by bisection
proc num::Bracket {x xs} {
    set low 0
    set high [expr {[llength $xs] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Samples within [x0, x1], with interpolated end points: {xs ys}. Only the
# samples in the window are checked for order, which keeps many windows on
# one long record cheap.
proc num::window {xs ys x0 x1} {
    CheckPair $xs $ys
    if {$x1 <= $x0} {
        error "window $x0 to $x1 is empty"
    }
    set first [expr {[Bracket $x0 $xs] + 1}]
    set last [Bracket $x1 $xs]
    if {[lindex $xs $last] == $x1} {
        incr last -1
    }
    set inside_xs [list $x0 {*}[lrange $xs $first $last] $x1]
    CheckRising $inside_xs
    set inside_ys [list [interp $x0 $xs $ys] {*}[lrange $ys $first $last] [interp $x1 $xs $ys]]
    return [list $inside_xs $inside_ys]
}
