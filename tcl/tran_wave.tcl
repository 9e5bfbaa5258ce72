# ============================================================================
# tran_wave.tcl    Burst waveforms of the transient as CSV
# ============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set states          8
set burst_fraction  0.05
set burst_gap       0.5e-9
set half_width      0.4e-9
set time_step       2e-12
set carrier         22e9

# Envelope by mixing down with the carrier under a Hann window of two
# periods. A plain average over one period, like a sliding RMS, passes the
# rise of a burst in half-period stairs. The signal is resampled evenly.
proc envelope {times signal t period} {
    set count 64
    set span [expr {2.0 * $period}]
    set in_phase 0.0
    set quadrature 0.0
    set weights 0.0
    for {set k 0} {$k < $count} {incr k} {
        set fraction [expr {($k + 0.5) / $count}]
        set s [expr {$t + ($fraction - 0.5) * $span}]
        set weight [expr {1.0 - cos(2.0 * $cx::pi * $fraction)}]
        set u [expr {$weight * [num::interp $s $times $signal]}]
        set phase [expr {2.0 * $cx::pi * $s / $period}]
        set in_phase [expr {$in_phase + $u * cos($phase)}]
        set quadrature [expr {$quadrature + $u * sin($phase)}]
        set weights [expr {$weights + $weight}]
    }
    expr {2.0 * hypot($in_phase, $quadrature) / $weights}
}

# Samples in the window less their fitted baseline: {times signal}
proc detrend {times values t0 t1} {
    lassign [num::window $times $values $t0 $t1] window_times window_values
    lassign [pulse::baseline $window_times $window_values] middle offset slope
    set signal [lmap t $window_times v $window_values {
        expr {$v - $offset - $slope * ($t - $middle)}
    }]
    return [list $window_times $signal]
}

proc main {arguments} {
    global states burst_fraction burst_gap half_width time_step carrier

    if {[llength $arguments] != 2} {
        error "usage: tclsh tran_wave.tcl RAW CSV"
    }
    lassign $arguments path csv
    set plot [raw::find [raw::read $path] "Transient*"]
    set times [raw::vector $plot time]
    set source [raw::vector $plot v(src)]
    set output [raw::vector $plot v(p2)]

    set bursts [pulse::bursts $times $source $burst_fraction $burst_gap]
    if {[llength $bursts] != $states} {
        error "$path: v(src) holds [llength $bursts] bursts, expected $states"
    }

    # Columns per state, on a common time axis about the source centroid
    set period [expr {1.0 / $carrier}]
    set points [expr {int(round(2.0 * $half_width / $time_step))}]
    set columns {}
    foreach burst $bursts {
        lassign $burst start end
        set half [expr {0.5 * ($end - $start)}]
        set before [expr {max([lindex $times 0], $start - $half)}]
        set centre [pulse::centroid $times $source $before [expr {$end + $half}]]

        set t0 [expr {$centre - $half_width - $period}]
        set t1 [expr {$centre + $half_width + $period}]
        lassign [detrend $times $source $t0 $t1] window_times source_signal
        lassign [detrend $times $output $t0 $t1] window_times output_signal

        set source_wave {}
        set output_wave {}
        set source_envelope {}
        set output_envelope {}
        for {set i 0} {$i <= $points} {incr i} {
            set t [expr {$centre - $half_width + $i * $time_step}]
            lappend source_wave [num::interp $t $window_times $source_signal]
            lappend output_wave [num::interp $t $window_times $output_signal]
            lappend source_envelope [envelope $window_times $source_signal $t $period]
            lappend output_envelope [envelope $window_times $output_signal $t $period]
        }
        lappend columns $source_wave $output_wave $source_envelope $output_envelope
    }

    set header time_ps
    for {set state 0} {$state < $states} {incr state} {
        lappend header source_mv_$state output_mv_$state \
            source_envelope_mv_$state output_envelope_mv_$state
    }
    set channel [open $csv w]
    puts $channel [join $header ,]
    for {set i 0} {$i <= $points} {incr i} {
        set row [list [format %.1f [expr {(-$half_width + $i * $time_step) * 1e12}]]]
        foreach column $columns {
            lappend row [format %.4f [expr {[lindex $column $i] * 1e3}]]
        }
        puts $channel [join $row ,]
    }
    close $channel
}

if {[catch {main $argv} message]} {
    puts stderr "Error: $message"
    exit 1
}
