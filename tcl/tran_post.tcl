# ============================================================================
# tran_post.tcl    Pulse arrival times of the whole-circuit transient
# ============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set states          8
set burst_fraction  0.05
set burst_gap       0.5e-9
set output_tail     0.3e-9

proc main {} {
    global states burst_fraction burst_gap output_tail

    set path [file join [run::dir] tran.raw]
    set plot [raw::find [raw::read $path] "Transient*"]
    set times [raw::vector $plot time]
    set source [raw::vector $plot v(src)]
    set output [raw::vector $plot v(p2)]

    # Bursts of the source, one a state
    set bursts [pulse::bursts $times $source $burst_fraction $burst_gap]
    if {[llength $bursts] != $states} {
        set found [lmap burst $bursts {format "%.3f-%.3f ns" \
            [expr {[lindex $burst 0] * 1e9}] [expr {[lindex $burst 1] * 1e9}]}]
        error "$path: v(src) holds [llength $bursts] bursts, expected $states\
            (found: [join $found {, }])"
    }

    # Arrival: output centroid less source centroid
    if {[catch {pulse::arrivals $times $source $output $states $output_tail} arrivals]} {
        error "$path: $arrivals"
    }
    set arrivals [lmap t $arrivals {expr {$t * 1e12}}]

    set lines {}
    foreach a [lrange $arrivals 0 end-1] b [lrange $arrivals 1 end] {
        lappend lines [format "step_ps = %.4f" [expr {$b - $a}]]
    }
    foreach a $arrivals {
        lappend lines [format "arrival_ps = %.4f" $a]
    }
    puts [join $lines \n]
}

if {[catch main message]} {
    puts stderr "Error: $message"
    exit 1
}
