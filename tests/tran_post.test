# ============================================================================
# tran_post.test    Post script of the tran bench on known data
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set sigma    60e-12
set carrier  22e9
set centres  {}
set delays   {}
foreach k {0 1 2 3 4 5 6 7} {
    lappend centres [expr {(10.0 + 20.0 * $k) * 1e-9}]
    lappend delays [expr {80.0 + 5.0 * $k + 0.05 * $k * $k}]
}

# Coarse 50 ps steps, uneven 0.5 ps steps from 0.5 ns before to 1.5 ns
# after each burst centre
proc tran_grid {centres stop} {
    set times {}
    set t 0.0
    foreach centre $centres {
        foreach t [lrange [uneven_grid $t [expr {$centre - 0.5e-9}] 50e-12] 0 end-1] {
            lappend times $t
        }
        set t [expr {$centre + 1.5e-9}]
        lappend times {*}[lrange [uneven_grid [expr {$centre - 0.5e-9}] $t 0.5e-12] 0 end-1]
    }
    lappend times {*}[uneven_grid $t [expr {max($stop, $t + 1e-9)}] 50e-12]
    set kept [lmap t $times {expr {$t < $stop ? $t : [continue]}}]
    lappend kept $stop
    return $kept
}

# Clean source bursts; the output carries each one late by its delay, on a
# DC level with a slow drift
proc write_run {dir centres delays {stop 170e-9} {names {time v(src) v(p2)}}} {
    set times [tran_grid $centres $stop]
    set source {}
    set output {}
    set nearest 0
    set last [expr {[llength $centres] - 1}]
    foreach t $times {
        while {$nearest < $last
               && abs($t - [lindex $centres $nearest+1]) < abs($t - [lindex $centres $nearest])} {
            incr nearest
        }
        set centre [lindex $centres $nearest]
        set delay [expr {[lindex $delays $nearest] * 1e-12}]
        lappend source [expr {0.2 * [burst $t $centre $::sigma $::carrier]}]
        lappend output [expr {0.6 + 3e6 * $t
                              + 0.14 * [burst $t [expr {$centre + $delay}] $::sigma $::carrier]}]
    }
    write_raw [file join $dir tran.raw] binary [list [dict create plotname "Transient Analysis" \
        complex 0 names $names columns [list $times $source $output]]]
    return $dir
}

# The eight-state run that most tests read, written once
proc standard_run {} {
    if {![info exists ::standard_dir]} {
        set ::standard_dir [write_run [scratch_dir tran] $::centres $::delays]
    }
    return $::standard_dir
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test tran_post-1.1 {arrival of each state, output less source} -body {
    lassign [run_post tran_post.tcl [standard_run]] code output errors
    list $code $errors [misses [figures $output arrival_ps] $delays 0.01]
} -result {0 {} {}}

test tran_post-1.2 {steps between adjacent states, later minus earlier, printed first} -body {
    lassign [run_post tran_post.tcl [standard_run]] code output errors
    set steps [lmap a [lrange $delays 0 end-1] b [lrange $delays 1 end] {expr {$b - $a}}]
    list [misses [figures $output step_ps] $steps 0.01] \
         [lsort -unique [lmap line [lrange [split $output \n] 0 6] {lindex $line 0}]]
} -result {{} step_ps}

test tran_post-1.3 {falling delays give negative steps} -body {
    set falling [lreverse $delays]
    lassign [run_post tran_post.tcl [write_run [scratch_dir tran] $centres $falling]] \
        code output errors
    set steps [lmap a [lrange $falling 0 end-1] b [lrange $falling 1 end] {expr {$b - $a}}]
    misses [figures $output step_ps] $steps 0.01
} -result {}

# Hann bursts through ideal lines in ngspice; the line's own interpolation
# between time steps leaves about 0.01 ps at a 1 ps step
test tran_post-1.4 {ngspice run: arrivals of 80 ps plus 5.2 ps a state} -body {
    set dir [ngspice bursts.sp]
    lassign [run_post tran_post.tcl $dir] code output errors
    set arrivals [lmap k {0 1 2 3 4 5 6 7} {expr {80.0 + 5.2 * $k}}]
    list $code $errors [misses [figures $output arrival_ps] $arrivals 0.02] \
        [misses [figures $output step_ps] [lrepeat 7 5.2] 0.03]
} -result {0 {} {} {}}

# Test-mode timing of the bench: a burst 70 ns into each 100 ns state,
# then 1.2 us without a burst while TDO shifts out
test tran_post-1.5 {bursts 100 ns apart and a long quiet tail} -body {
    set spaced [lmap k {0 1 2 3 4 5 6 7} {expr {(190.0 + 100.0 * $k) * 1e-9}}]
    set dir [write_run [scratch_dir tran] $spaced $delays 2100e-9]
    lassign [run_post tran_post.tcl $dir] code output errors
    list $code $errors [misses [figures $output arrival_ps] $delays 0.01]
} -result {0 {} {}}

# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

test tran_post-2.1 {seven bursts fail} -body {
    set dir [write_run [scratch_dir tran] [lrange $centres 0 6] [lrange $delays 0 6]]
    lassign [run_post tran_post.tcl $dir] code output errors
    list $code $output $errors
} -match glob -result {1 {} {Error: */tran.raw: v(src) holds 7 bursts, expected 8 (found: 9.8*-10.1* ns, *)}}

test tran_post-2.2 {a record that stops before the last output has passed fails} -body {
    set dir [write_run [scratch_dir tran] $centres $delays 150.35e-9]
    lassign [run_post tran_post.tcl $dir] code output errors
    list $code $errors
} -match glob -result {1 {Error: */tran.raw: the record ends 0.2* ns after a burst, 0.3 ns are needed}}

test tran_post-2.3 {a run without the output node fails} -body {
    set dir [write_run [scratch_dir tran] $centres $delays 170e-9 {time v(src) v(out)}]
    lassign [run_post tran_post.tcl $dir] code output errors
    list $code $errors
} -result {1 {Error: plot 'Transient Analysis' holds no vector v(p2) (it holds time, v(src), v(out))}}

test tran_post-2.4 {a missing run fails} -body {
    lassign [run_post tran_post.tcl [scratch_dir tran]] code output errors
    list $code $errors
} -match glob -result {1 {Error: raw file */tran.raw does not exist}}

cleanupTests
