# ============================================================================
# pulse.tcl    Burst finding and energy-centroid arrival time
# ============================================================================

namespace eval pulse {}

# ----------------------------------------------------------------------------
# Baseline
# ----------------------------------------------------------------------------

# Straight line a + b (t - t_mid) fitted by least squares over the window,
# each sample weighted by its trapezoid width so a dense patch of the grid
# does not pull the fit: {t_mid a b}
proc pulse::baseline {times values} {
    num::CheckPair $times $values
    set middle [expr {0.5 * ([lindex $times 0] + [lindex $times end])}]
    set last [expr {[llength $times] - 1}]
    set s0 0.0; set s1 0.0; set s2 0.0; set sv 0.0; set stv 0.0
    for {set i 0} {$i <= $last} {incr i} {
        set before [lindex $times [expr {$i == 0 ? 0 : $i - 1}]]
        set after [lindex $times [expr {$i == $last ? $last : $i + 1}]]
        set weight [expr {0.5 * ($after - $before)}]
        set t [expr {[lindex $times $i] - $middle}]
        set v [lindex $values $i]
        set s0 [expr {$s0 + $weight}]
        set s1 [expr {$s1 + $weight * $t}]
        set s2 [expr {$s2 + $weight * $t * $t}]
        set sv [expr {$sv + $weight * $v}]
        set stv [expr {$stv + $weight * $t * $v}]
    }
    set determinant [expr {$s0 * $s2 - $s1 * $s1}]
    if {$s0 <= 0.0 || $determinant <= 0.0} {
        error "window too short to fit a baseline"
    }
    set slope [expr {($s0 * $stv - $s1 * $sv) / $determinant}]
    set offset [expr {($sv - $slope * $s1) / $s0}]
    return [list $middle $offset $slope]
}

# ----------------------------------------------------------------------------
# Energy centroid
# ----------------------------------------------------------------------------

# t_c = integral(t v^2) / integral(v^2) over [t0, t1], trapezoidal, after
# the baseline is removed
proc pulse::centroid {times values t0 t1} {
    lassign [num::window $times $values $t0 $t1] window_times window_values
    lassign [baseline $window_times $window_values] middle offset slope

    set shifted {}
    set energy {}
    set moment {}
    foreach t $window_times v $window_values {
        set t [expr {$t - $middle}]
        set u [expr {$v - $offset - $slope * $t}]
        lappend shifted $t
        lappend energy [expr {$u * $u}]
        lappend moment [expr {$t * $u * $u}]
    }
    # A bare line leaves only rounding once fitted, so energy is judged against the signal size
    set total [num::trapz $shifted $energy]
    set peak [tcl::mathfunc::max {*}[lmap v $window_values {expr {abs($v)}}]]
    if {$total <= 1e-18 * ($t1 - $t0) * $peak * $peak} {
        error "no signal energy between $t0 and $t1"
    }
    expr {$middle + [num::trapz $shifted $moment] / $total}
}

# ----------------------------------------------------------------------------
# Bursts
# ----------------------------------------------------------------------------

# Segments {start end} where |v - v_quiet| exceeds fraction times its peak,
# merged across gaps shorter than gap. The quiet level is the median, which
# is zero for a source without offset.
proc pulse::bursts {times values fraction gap} {
    num::CheckPair $times $values
    num::CheckRising $times
    if {$fraction <= 0.0 || $fraction >= 1.0} {
        error "fraction must lie between 0 and 1, got $fraction"
    }
    if {$gap <= 0.0} {
        error "merging gap must be positive, got $gap"
    }

    set sorted [lsort -real $values]
    set quiet [lindex $sorted [expr {[llength $sorted] / 2}]]
    set deviations [lmap v $values {expr {$v > $quiet ? $v - $quiet : $quiet - $v}}]
    set peak [tcl::mathfunc::max {*}$deviations]
    if {$peak == 0.0} {
        error "no burst, the waveform is flat"
    }
    set threshold [expr {$fraction * $peak}]

    set segments {}
    set start ""
    foreach t $times deviation $deviations {
        if {$deviation <= $threshold} {
            continue
        }
        if {$start eq ""} {
            set start $t
        } elseif {$t - $end >= $gap} {
            lappend segments [list $start $end]
            set start $t
        }
        set end $t
    }
    lappend segments [list $start $end]
    return $segments
}

# ----------------------------------------------------------------------------
# Arrival
# ----------------------------------------------------------------------------

# Output centroid less source centroid for each burst of the source, in
# seconds. The source window reaches half a burst beyond each end and the
# output window a tail beyond the burst's end.
#
# A tail of 0.3 ns holds the slowest state's delay and the far-end echo. A
# longer one runs past the benches' 2 ps grid into coarse steps where the
# output wanders slowly, and the centroid counts the wander (2 ps late at
# ss_hot with 1 ns).
proc pulse::arrivals {times source output count tail} {
    set bursts [pulse::bursts $times $source 0.05 0.5e-9]
    if {[llength $bursts] != $count} {
        error "the source holds [llength $bursts] bursts, expected $count"
    }
    set result {}
    foreach burst $bursts next [lrange $bursts 1 end] {
        lassign $burst start end
        set stop [expr {$end + $tail}]
        if {$stop > [lindex $times end]} {
            error [format "the record ends %.3f ns after a burst, %.1f ns are needed" \
                [expr {([lindex $times end] - $end) * 1e9}] [expr {$tail * 1e9}]]
        }
        if {$next ne "" && $stop >= [lindex $next 0]} {
            error [format "the burst at %.3f ns starts inside the tail of the one before" \
                [expr {[lindex $next 0] * 1e9}]]
        }
        set half [expr {0.5 * ($end - $start)}]
        set before [expr {max([lindex $times 0], $start - $half)}]
        set leave [pulse::centroid $times $source $before [expr {$end + $half}]]
        set arrive [pulse::centroid $times $output $start $stop]
        lappend result [expr {$arrive - $leave}]
    }
    return $result
}
