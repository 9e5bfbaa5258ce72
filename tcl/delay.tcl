# ============================================================================
# delay.tcl    Group delay and figures over a frequency band
# ============================================================================

namespace eval delay {}
namespace eval band {}

# ----------------------------------------------------------------------------
# Group delay
# ----------------------------------------------------------------------------

# tau = -dphi/domega of a complex transfer, in seconds. Central differences
# inside the sweep, one-sided at its ends.
proc delay::group {freqs transfer} {
    num::CheckPair $freqs $transfer
    num::CheckRising $freqs 1
    set phi [sparam::unwrap [sparam::phase $transfer]]
    set omega {}
    foreach f $freqs {
        lappend omega [expr {2.0 * $cx::pi * $f}]
    }

    set last [expr {[llength $freqs] - 1}]
    set tau {}
    for {set i 0} {$i <= $last} {incr i} {
        set before [expr {$i == 0 ? 0 : $i - 1}]
        set after [expr {$i == $last ? $last : $i + 1}]
        lappend tau [expr {-([lindex $phi $after] - [lindex $phi $before])
                           / ([lindex $omega $after] - [lindex $omega $before])}]
    }
    return $tau
}

# ----------------------------------------------------------------------------
# Band figures
# ----------------------------------------------------------------------------

# Points of the sweep within [low, high]: {xs ys}. The sweep must span the
# band; a small relative tolerance keeps printed end frequencies inside.
proc band::pick {xs ys low high} {
    num::CheckPair $xs $ys
    num::CheckRising $xs 1
    if {$high <= $low} {
        error "band $low to $high is empty"
    }
    set slack [expr {1e-9 * ($high - $low)}]
    if {[lindex $xs 0] > $low + $slack || [lindex $xs end] < $high - $slack} {
        error "the sweep from [lindex $xs 0] to [lindex $xs end] does not span\
            the band $low to $high"
    }
    set inside_xs {}
    set inside_ys {}
    foreach x $xs y $ys {
        if {$x >= $low - $slack && $x <= $high + $slack} {
            lappend inside_xs $x
            lappend inside_ys $y
        }
    }
    if {[llength $inside_xs] < 2} {
        error "fewer than two points of the sweep lie within $low to $high"
    }
    return [list $inside_xs $inside_ys]
}

# Trapezoidal mean over the points in the band, so an uneven sweep is
# weighted by the frequency span of each point
proc band::mean {xs ys low high} {
    lassign [pick $xs $ys $low $high] inside_xs inside_ys
    set span [expr {[lindex $inside_xs end] - [lindex $inside_xs 0]}]
    expr {[num::trapz $inside_xs $inside_ys] / $span}
}

proc band::max {xs ys low high} {
    lassign [pick $xs $ys $low $high] inside_xs inside_ys
    tcl::mathfunc::max {*}$inside_ys
}

proc band::min {xs ys low high} {
    lassign [pick $xs $ys $low $high] inside_xs inside_ys
    tcl::mathfunc::min {*}$inside_ys
}

proc band::pp {xs ys low high} {
    lassign [pick $xs $ys $low $high] inside_xs inside_ys
    expr {[tcl::mathfunc::max {*}$inside_ys] - [tcl::mathfunc::min {*}$inside_ys]}
}

# Value at one frequency, by linear interpolation
proc band::at {x xs ys} {
    num::CheckRising $xs 1
    num::interp $x $xs $ys
}
