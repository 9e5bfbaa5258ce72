# ============================================================================
# tran_arrivals.tcl    Burst envelopes of a tran run for the plots
# ============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set states      8
set carrier     22e9
set step        0.5e-12
set before      300e-12
set after       400e-12

# ----------------------------------------------------------------------------
# Envelope
# ----------------------------------------------------------------------------

# Samples of a record on a uniform grid from t0 to t1
proc resample {times values t0 t1} {
    set result {}
    set count [expr {int(round(($t1 - $t0) / $::step))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend result [num::interp [expr {$t0 + $i * $::step}] $times $values]
    }
    return $result
}

# Centred running mean over 2 half + 1 samples, shortened at the ends
proc running_mean {values half} {
    set last [expr {[llength $values] - 1}]
    set sums [list 0.0]
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + $v}]
        lappend sums $sum
    }
    set result {}
    for {set i 0} {$i <= $last} {incr i} {
        set low [expr {max(0, $i - $half)}]
        set high [expr {min($last, $i + $half)}]
        lappend result [expr {([lindex $sums $high+1] - [lindex $sums $low]) / ($high - $low + 1)}]
    }
    return $result
}

# Peak amplitude from the mean square over one carrier period, taken twice.
# A single period leaves a ripple at twice the carrier wherever the
# amplitude slopes, and the second pass removes it.
proc envelope {samples} {
    set half [expr {int(round(0.5 / ($::carrier * $::step)))}]
    set power [running_mean [running_mean [lmap v $samples {expr {$v * $v}}] $half] $half]
    lmap p $power {expr {sqrt(2.0 * $p)}}
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc main {argv} {
    global states before after

    if {[llength $argv] != 2} {
        error "usage: tclsh tcl/tran_arrivals.tcl TRAN_RAW OUTPUT_CSV"
    }
    lassign $argv path output
    set plot [raw::find [raw::read $path] "Transient*"]
    set times [raw::vector $plot time]
    set source [raw::vector $plot v(src)]
    set load [raw::vector $plot v(p2)]

    set bursts [pulse::bursts $times $source 0.05 0.5e-9]
    if {[llength $bursts] != $states} {
        error "$path: v(src) holds [llength $bursts] bursts, expected $states"
    }

    # Time zero of each burst is the centroid of its source, and the source
    # is halved to the wave incident on a matched port.
    set rows [list "state,time_ps,incident_v,output_v"]
    set state 0
    foreach burst $bursts {
        lassign $burst start end
        set half [expr {0.5 * ($end - $start)}]
        set centre [pulse::centroid $times $source [expr {$start - $half}] [expr {$end + $half}]]
        set t0 [expr {$centre - $before}]
        set t1 [expr {$centre + $after}]
        set incident [envelope [lmap v [resample $times $source $t0 $t1] {expr {0.5 * $v}}]]
        set arriving [envelope [resample $times $load $t0 $t1]]
        set i 0
        foreach a $incident b $arriving {
            lappend rows [format "%d,%.2f,%.6e,%.6e" $state \
                [expr {($i * $::step - $before) * 1e12}] $a $b]
            incr i
        }
        incr state
    }

    file mkdir [file dirname $output]
    set channel [open $output w]
    puts $channel [join $rows \n]
    close $channel
}

if {[catch {main $argv} message]} {
    puts stderr "Error: $message"
    exit 1
}
