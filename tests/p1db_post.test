# ============================================================================
# p1db_post.test    Post script of the p1db bench on known data
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set carrier 22e9
set period [expr {1.0 / $carrier}]
set levels {-40.0 -35.0 -30.0 -25.0 -20.0 -15.0 -10.0}

# Flat 3 dB up to -30 dBm, then 0.5 dB less per dB, so the gain is 1 dB
# down at -28 dBm and straight between levels
proc compressing {pin} {
    expr {3.0 - ($pin > -30.0 ? 0.5 * ($pin + 30.0) : 0.0)}
}

proc flat {pin} {
    return 3.0
}

# One level: 30 periods, a source of available power pin behind 50 ohm and
# an output with a DC level, a third harmonic and a start-up transient
# confined to the first periods, which the last 20 periods leave out
proc write_level {dir index pin gain {periods 30}} {
    set times [uneven_grid 0.0 [expr {$periods * $::period}] 1e-12]
    set source_amplitude [expr {2.0 * sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** ($pin / 10.0))}]
    set pout [expr {$pin + [$gain $pin]}]
    set output_amplitude [expr {sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** ($pout / 10.0))}]
    set w [expr {2.0 * $cx::pi * $::carrier}]
    set source [lmap t $times {expr {$source_amplitude * sin($w * $t)}}]
    set output [lmap t $times {
        expr {0.9 + $output_amplitude * (sin($w * $t + 1.0) + 0.1 * sin(3.0 * $w * $t)
                                         + 2.0 * exp(-$t / $::period))}
    }]
    write_raw [file join $dir p1db_$index.raw] [expr {$index % 2 ? "ascii" : "binary"}] \
        [list [dict create plotname "Transient Analysis" complex 0 \
            names {time v(src) v(p2)} columns [list $times $source $output]]]
}

proc write_levels {dir gain {levels ""}} {
    if {$levels eq ""} {
        set levels $::levels
    }
    set index 0
    foreach pin $levels {
        write_level $dir $index $pin $gain
        incr index
    }
    return $dir
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test p1db_post-1.1 {compression point and the gain of every level} -body {
    set dir [write_levels [scratch_dir p1db] compressing]
    lassign [run_post p1db_post.tcl $dir] code output errors
    list $code $errors [lindex [split $output \n] 0 0] \
        [misses [figures $output p1db_dbm] -28.0 0.002] \
        [misses [figures $output gain_db] [lmap pin $levels {compressing $pin}] 0.002]
} -result {0 {} p1db_dbm {} {}}

test p1db_post-1.2 {levels written from the top down: same point, gains in file order} -body {
    set down [lreverse $levels]
    set dir [write_levels [scratch_dir p1db] compressing $down]
    lassign [run_post p1db_post.tcl $dir] code output errors
    list [misses [figures $output p1db_dbm] -28.0 0.002] \
        [misses [figures $output gain_db] [lmap pin $down {compressing $pin}] 0.002]
} -result {{} {}}

test p1db_post-1.3 {ngspice run through a linear pad: gain 20 log10(2/7), never compressing} -body {
    lassign [run_post p1db_post.tcl [ngspice levels.sp]] code output errors
    list $code $output $errors
} -result {1 {} {Error: gain never falls 1 dB below its small-signal -10.881 dB (lowest -10.881 dB, inputs up to 10.000 dBm)}}

# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

test p1db_post-2.1 {an output that never compresses fails} -body {
    lassign [run_post p1db_post.tcl [write_levels [scratch_dir p1db] flat]] code output errors
    list $code $output $errors
} -result {1 {} {Error: gain never falls 1 dB below its small-signal 3.000 dB (lowest 3.000 dB, inputs up to -10.000 dBm)}}

test p1db_post-2.2 {four levels are too few} -body {
    set dir [write_levels [scratch_dir p1db] compressing {-40.0 -30.0 -20.0 -10.0}]
    lassign [run_post p1db_post.tcl $dir] code output errors
    list $code $errors
} -match glob -result {1 {Error: 4 levels p1db_<i>.raw in *, at least 5 are needed}}

test p1db_post-2.3 {a gap in the levels fails} -body {
    set dir [write_levels [scratch_dir p1db] compressing]
    file delete [file join $dir p1db_3.raw]
    lassign [run_post p1db_post.tcl $dir] code output errors
    list $code $errors
} -result {1 {Error: the levels p1db_<i>.raw run 0, 1, 2, 4, 5, 6, not 0 upwards without a gap}}

test p1db_post-2.4 {a level shorter than 20 periods fails} -body {
    set dir [write_levels [scratch_dir p1db] compressing]
    write_level $dir 2 -30.0 compressing 19
    lassign [run_post p1db_post.tcl $dir] code output errors
    list $code $errors
} -match glob -result {1 {Error: */p1db_2.raw: the record (0.0 to *) is shorter than 20 periods of 22e9 Hz}}

test p1db_post-2.5 {no levels at all fail} -body {
    lassign [run_post p1db_post.tcl [scratch_dir p1db]] code output errors
    list $code $errors
} -match glob -result {1 {Error: 0 levels p1db_<i>.raw in *, at least 5 are needed}}

cleanupTests
