# ============================================================================
# pulse.test    Burst finder and energy-centroid arrival time
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set sigma 60e-12
set carrier 22e9

# Bursts on a DC offset and a slope, sampled on an uneven 0.5 ps grid
proc waveform {times centres {offset 0.3} {slope 5e7} {amplitude 0.4}} {
    lmap t $times {
        set v [expr {$offset + $slope * $t}]
        foreach centre $centres {
            set v [expr {$v + $amplitude * [burst $t $centre $::sigma $::carrier]}]
        }
        set v
    }
}

set times [uneven_grid 0.0 2e-9 0.5e-12]

# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

test trapz-1.1 {a straight line integrates exactly on an uneven grid} -body {
    set grid [uneven_grid 0.0 3.0 0.1]
    format %.9f [num::trapz $grid [lmap t $grid {expr {2.0 * $t + 1.0}}]]
} -result 12.000000000

test window-1.1 {window ends are interpolated} -body {
    lassign [num::window {0.0 1.0 2.0 3.0} {0.0 10.0 20.0 30.0} 0.5 2.25] xs ys
    list $xs $ys
} -result {{0.5 1.0 2.0 2.25} {5.0 10.0 20.0 22.5}}

# ----------------------------------------------------------------------------
# Centroid
# ----------------------------------------------------------------------------

test centroid-1.1 {burst at 1.000 ns on an offset and slope, off-centre window} -body {
    set values [waveform $times 1.000e-9]
    format %.3f [expr {[pulse::centroid $times $values 0.6e-9 1.6e-9] * 1e12}]
} -result 1000.000

test centroid-1.2 {bursts 5.0 ps apart: the later one is 5.0 ps later} -body {
    set early [pulse::centroid $times [waveform $times 1.000e-9] 0.6e-9 1.6e-9]
    set late [pulse::centroid $times [waveform $times 1.005e-9 0.1 -8e7 0.2] 0.6e-9 1.6e-9]
    format %.3f [expr {($late - $early) * 1e12}]
} -result 5.000

test centroid-1.3 {a burst that comes 5.0 ps earlier reads -5.0 ps} -body {
    set early [pulse::centroid $times [waveform $times 0.995e-9] 0.6e-9 1.6e-9]
    set late [pulse::centroid $times [waveform $times 1.000e-9] 0.6e-9 1.6e-9]
    format %.3f [expr {($early - $late) * 1e12}]
} -result -5.000

test centroid-1.4 {the carrier phase does not move the centroid} -body {
    set values [lmap t $times {burst $t 1.2e-9 $sigma $carrier 1.4}]
    format %.3f [expr {[pulse::centroid $times $values 0.7e-9 1.9e-9] * 1e12}]
} -result 1200.000

test centroid-1.5 {a window outside the record fails} -body {
    pulse::centroid $times [waveform $times 1.0e-9] 1.5e-9 2.5e-9
} -returnCodes error -result {2.5e-9 lies outside the data (0.0 to 2e-9)}

test centroid-1.6 {a straight line holds no burst energy} -body {
    pulse::centroid $times [waveform $times {}] 0.5e-9 1.5e-9
} -returnCodes error -result {no signal energy between 0.5e-9 and 1.5e-9}

test centroid-1.7 {an empty window fails} -body {
    pulse::centroid $times [waveform $times 1.0e-9] 1.2e-9 1.2e-9
} -returnCodes error -result {window 1.2e-9 to 1.2e-9 is empty}

# ----------------------------------------------------------------------------
# Burst finder
# ----------------------------------------------------------------------------

set record [uneven_grid 0.0 8e-9 1e-12]

proc found {segments} {
    lmap segment $segments {
        lmap t $segment {format %.2f [expr {$t * 1e9}]}
    }
}

test bursts-1.1 {three bursts are found in order, each around its centre} -body {
    set values [waveform $record {1e-9 3e-9 6e-9} 0.0 0.0 1.0]
    set result {}
    foreach segment [pulse::bursts $record $values 0.05 0.5e-9] centre {1e-9 3e-9 6e-9} {
        lassign $segment start end
        # a 5% envelope lies 2.45 sigma out; the carrier adds up to half a period
        lappend result [expr {$start > $centre - 150e-12 && $start < $centre - 120e-12
                              && $end < $centre + 150e-12 && $end > $centre + 120e-12}]
    }
    set result
} -result {1 1 1}

test bursts-1.2 {a DC offset on the source leaves the bursts where they were} -body {
    set plain [waveform $record {1e-9 3e-9 6e-9} 0.0 0.0 1.0]
    set offset [waveform $record {1e-9 3e-9 6e-9} 1.2 0.0 1.0]
    list [found [pulse::bursts $record $offset 0.05 0.5e-9]] \
        [expr {[pulse::bursts $record $offset 0.05 0.5e-9] eq [pulse::bursts $record $plain 0.05 0.5e-9]}]
} -result {{{0.87 1.15} {2.87 3.15} {5.87 6.15}} 1}

test bursts-1.3 {bursts closer than the gap merge} -body {
    set values [waveform $record {1e-9 1.4e-9 6e-9} 0.0 0.0 1.0]
    llength [pulse::bursts $record $values 0.05 0.5e-9]
} -result 2

test bursts-1.4 {the same bursts split under a shorter gap} -body {
    set values [waveform $record {1e-9 1.4e-9 6e-9} 0.0 0.0 1.0]
    llength [pulse::bursts $record $values 0.05 0.05e-9]
} -result 3

test bursts-1.5 {a flat waveform has no burst} -body {
    pulse::bursts $record [lmap t $record {expr {0.7}}] 0.05 0.5e-9
} -returnCodes error -result {no burst, the waveform is flat}

test bursts-1.6 {a fraction of one or more fails} -body {
    pulse::bursts $record [waveform $record 1e-9] 1.0 0.5e-9
} -returnCodes error -result {fraction must lie between 0 and 1, got 1.0}

cleanupTests
