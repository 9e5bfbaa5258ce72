# ============================================================================
# sparam_table.test    Per-state table of an sparam run on known data
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ----------------------------------------------------------------------------
# Case and runner
# ----------------------------------------------------------------------------

# State k of the case has delay 10 + 5 k + e_k + a_k (f - 22 GHz) / 6 GHz,
# S21 g_k at 22 GHz, an S11 that rises and an S22 that falls across the band.
# The rows at 15 and 29 GHz hold values far out that must not count.
proc case_dir {} {
    set dir [scratch_dir sparam_table]
    file copy [file join $::root tests cases sparam_table.csv] [file join $dir sparam.csv]
    return $dir
}

proc run_table {args} {
    set script [file join $::root tcl sparam_table.tcl]
    set code [catch {exec [info nameofexecutable] $script {*}$args} output]
    return [list $code $output]
}

# Row of the printed table that starts with one state
proc table_row {output state} {
    foreach line [split $output \n] {
        if {[lindex $line 0] eq $state} {
            return [lrange $line 1 end]
        }
    }
    return "no row for state $state"
}

proc column {output index} {
    lmap state {0 1 2 3 4 5 6 7} {lindex [table_row $output $state] $index}
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test sparam_table-1.1 {mean delay and step of each state, later minus earlier} -body {
    lassign [run_table [case_dir]] code output
    list $code [misses [column $output 0] {10.0 15.2 19.9 25.3 30.0 34.8 40.1 45.0} 1e-3] \
        [column $output 1]
} -result {0 {} {5.200 4.700 5.400 4.700 4.800 5.300 4.900 -}}

test sparam_table-1.2 {relative error and spread against state 0} -body {
    lassign [run_table [case_dir]] code output
    list [column $output 2] [column $output 3]
} -result {{- 0.200 -0.100 0.300 0.000 -0.200 0.100 0.000} {- 0.600 0.000 0.600 1.000 0.000 0.500 0.200}}

test sparam_table-1.3 {S21 at 22 GHz, S11 maxima on the upper edge, S22 on the lower} -body {
    lassign [run_table [case_dir]] code output
    list [column $output 4] [column $output 5] [column $output 6]
} -result {{-2.000 -2.500 -1.500 -3.000 -2.200 -1.000 -2.800 -1.900} {-13.000 -14.000 -12.000 -15.000 -11.000 -16.000 -13.500 -12.500} {-15.000 -12.000 -14.000 -13.000 -16.000 -11.000 -14.500 -13.500}}

test sparam_table-1.4 {all-off row holds the highest S21 over the band} -body {
    lassign [run_table [case_dir]] code output
    table_row $output off
} -result {- - - - -39.000 -10.000 -8.000}

# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

test sparam_table-2.1 {a missing file fails} -body {
    set dir [case_dir]
    file delete [file join $dir sparam.csv]
    run_table $dir
} -match glob -result {1 {Error: */sparam.csv does not exist}}

test sparam_table-2.2 {a missing state fails} -body {
    set dir [case_dir]
    set path [file join $dir sparam.csv]
    spit $path [join [lsearch -all -inline -not [split [slurp $path] \n] "5,*"] \n]
    run_table $dir
} -match glob -result {1 {Error: */sparam.csv holds no rows for state 5}}

test sparam_table-2.3 {a garbled value fails} -body {
    set dir [case_dir]
    set path [file join $dir sparam.csv]
    spit $path [string map {3,22.000000,-3.0000 3,22.000000,-3.0x00} [slurp $path]]
    run_table $dir
} -match glob -result {1 {Error: */sparam.csv, line 26: '-3.0x00' is not a number}}

test sparam_table-2.4 {a file with other columns fails} -body {
    set dir [case_dir]
    set path [file join $dir sparam.csv]
    spit $path [string map {s11_db,s22_db s22_db,s11_db} [slurp $path]]
    lindex [run_table $dir] 0
} -result 1

test sparam_table-2.5 {no run folder fails} -body {
    run_table
} -result {1 {Error: usage: tclsh tcl/sparam_table.tcl RUN_FOLDER}}

cleanupTests
