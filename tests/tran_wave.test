# ============================================================================
# tran_wave.test    Burst waveform export on known data
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc run_wave {args} {
    set capture [scratch_dir capture]
    set errors [file join $capture stderr]
    set code [catch {exec [info nameofexecutable] [file join $::root tcl tran_wave.tcl] \
        {*}$args 2> $errors}]
    return [list $code [string trim [slurp $errors]]]
}

proc read_csv {path} {
    set lines [split [string trim [slurp $path]] \n]
    set header [split [lindex $lines 0] ,]
    set columns [dict create]
    foreach name $header {
        dict set columns $name {}
    }
    foreach line [lrange $lines 1 end] {
        foreach name $header value [split $line ,] {
            dict lappend columns $name $value
        }
    }
    return [list $header $columns]
}

# Centroid of the squared column over the time axis
proc column_centroid {times values} {
    set energy 0.0
    set moment 0.0
    foreach t $times v $values {
        set energy [expr {$energy + $v * $v}]
        set moment [expr {$moment + $t * $v * $v}]
    }
    expr {$moment / $energy}
}

# Hann bursts through ideal lines, written once
proc ideal_csv {} {
    if {![info exists ::ideal_csv]} {
        set dir [ngspice bursts.sp]
        set ::ideal_csv [file join $dir bursts.csv]
        lassign [run_wave [file join $dir tran.raw] $::ideal_csv] code errors
        if {$code} {
            error $errors
        }
    }
    return $::ideal_csv
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test tran_wave-1.1 {header names every column, 2 ps rows over +-0.4 ns} -body {
    lassign [read_csv [ideal_csv]] header columns
    set times [dict get $columns time_ps]
    list [llength $header] [lrange $header 0 4] [lindex $header end] \
        [llength $times] [lindex $times 0] [lindex $times end]
} -result {33 {time_ps source_mv_0 output_mv_0 source_envelope_mv_0 output_envelope_mv_0}\
    output_envelope_mv_7 401 -400.0 400.0}

test tran_wave-1.2 {source envelope centred, output envelope late by each line delay} -body {
    lassign [read_csv [ideal_csv]] header columns
    set times [dict get $columns time_ps]
    set sources {}
    set outputs {}
    foreach state {0 1 2 3 4 5 6 7} {
        lappend sources [column_centroid $times [dict get $columns source_envelope_mv_$state]]
        lappend outputs [column_centroid $times [dict get $columns output_envelope_mv_$state]]
    }
    set delays [lmap k {0 1 2 3 4 5 6 7} {expr {80.0 + 5.2 * $k}}]
    list [misses $sources [lrepeat 8 0.0] 0.05] [misses $outputs $delays 0.05]
} -result {{} {}}

test tran_wave-1.3 {envelope peaks of 20 mV at the source and 10 mV at the matched load} -body {
    lassign [read_csv [ideal_csv]] header columns
    set peaks {}
    foreach state {0 7} {
        lappend peaks [tcl::mathfunc::max {*}[dict get $columns source_envelope_mv_$state]] \
            [tcl::mathfunc::max {*}[dict get $columns output_envelope_mv_$state]]
    }
    misses $peaks {20.0 10.0 20.0 10.0} 0.3
} -result {}

# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

test tran_wave-2.1 {a missing argument fails} -body {
    run_wave [file join [scratch_dir tran] tran.raw]
} -result {1 {Error: usage: tclsh tran_wave.tcl RAW CSV}}

test tran_wave-2.2 {two bursts fail} -body {
    set dir [scratch_dir tran]
    set times [uneven_grid 0.0 4e-9 1e-12]
    set source [lmap t $times {expr {0.02 * ([burst $t 1e-9 60e-12 22e9] + [burst $t 3e-9 60e-12 22e9])}}]
    write_raw [file join $dir tran.raw] binary [list [dict create plotname "Transient Analysis" \
        complex 0 names {time v(src) v(p2)} columns [list $times $source $source]]]
    run_wave [file join $dir tran.raw] [file join $dir tran.csv]
} -match glob -result {1 {Error: */tran.raw: v(src) holds 2 bursts, expected 8}}

cleanupTests
