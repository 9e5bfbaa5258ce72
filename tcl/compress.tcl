# ============================================================================
# compress.tcl    Fundamental amplitude and 1 dB compression point
# ============================================================================

namespace eval compress {}

# ----------------------------------------------------------------------------
# Fundamental
# ----------------------------------------------------------------------------

# Peak amplitude at freq over the last periods of the record, as one DFT bin
# on the sampled grid: A = (2/T) |integral(v exp(-j w t))|, trapezoidal
proc compress::fundamental {times values freq periods} {
    if {$freq <= 0.0} {
        error "frequency must be positive, got $freq"
    }
    if {![string is integer -strict $periods] || $periods < 1} {
        error "periods must be a positive whole number, got '$periods'"
    }
    set t1 [lindex $times end]
    set span [expr {$periods / double($freq)}]
    set t0 [expr {$t1 - $span}]
    if {$t0 < [lindex $times 0]} {
        error "the record ([lindex $times 0] to $t1) is shorter than $periods\
            periods of $freq Hz"
    }
    lassign [num::window $times $values $t0 $t1] window_times window_values

    # Remove the mean first. On an uneven grid a DC level of many times the
    # signal (an output node near VDD) leaks into the bin.
    set mean [expr {[num::trapz $window_times $window_values] / $span}]
    set omega [expr {2.0 * $cx::pi * $freq}]
    set cosine {}
    set sine {}
    foreach t $window_times v $window_values {
        set phase [expr {$omega * ($t - $t0)}]
        lappend cosine [expr {($v - $mean) * cos($phase)}]
        lappend sine [expr {($v - $mean) * sin($phase)}]
    }
    set re [num::trapz $window_times $cosine]
    set im [num::trapz $window_times $sine]
    expr {2.0 / $span * hypot($re, $im)}
}

# ----------------------------------------------------------------------------
# Power and compression
# ----------------------------------------------------------------------------

proc compress::dbm {watts} {
    if {$watts <= 0.0} {
        error "power must be positive, got $watts W"
    }
    expr {10.0 * log10($watts / 1e-3)}
}

proc compress::gains {inputs outputs} {
    num::CheckPair $inputs $outputs
    set result {}
    foreach pin $inputs pout $outputs {
        lappend result [expr {$pout - $pin}]
    }
    return $result
}

# Input power where the gain first falls 1 dB below its value at the lowest
# input, interpolated linearly between levels (powers in dBm)
proc compress::p1db {inputs outputs} {
    num::CheckPair $inputs $outputs
    set levels {}
    foreach pin $inputs gain [gains $inputs $outputs] {
        lappend levels [list $pin $gain]
    }
    set levels [lsort -real -index 0 $levels]
    num::CheckRising [lmap level $levels {lindex $level 0}] 1

    set small [lindex $levels 0 1]
    set target [expr {$small - 1.0}]
    lassign [lindex $levels 0] pin_before gain_before
    foreach level [lrange $levels 1 end] {
        lassign $level pin gain
        if {$gain <= $target} {
            return [expr {$pin_before + ($pin - $pin_before)
                          * ($gain_before - $target) / ($gain_before - $gain)}]
        }
        set pin_before $pin
        set gain_before $gain
    }
    set lowest [tcl::mathfunc::min {*}[lmap level $levels {lindex $level 1}]]
    error [format "gain never falls 1 dB below its small-signal %.3f dB\
        (lowest %.3f dB, inputs up to %.3f dBm)" $small $lowest $pin]
}
