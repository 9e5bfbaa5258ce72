# ============================================================================
# common.tcl    Shared set-up and helpers of the measurement tests
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set ::root [file dirname [file dirname [file normalize [info script]]]]
source [file join $::root tcl measure.tcl]

# ----------------------------------------------------------------------------
# Scratch folders
# ----------------------------------------------------------------------------

set ::scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    yamuna-tcl-[pid]]
file mkdir $::scratch

proc scratch_dir {name} {
    set dir [file join $::scratch $name-[incr ::scratch_count]]
    file mkdir $dir
    return $dir
}

# Runs at the end of each test file
proc ::tcltest::cleanupTestsHook {} {
    file delete -force $::scratch
}

# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

# Runs a deck of tests/cases in a fresh folder, once per process, and
# returns the folder. Options: -ascii writes raw files as text, -raw FILE
# runs in batch mode with a raw file of every analysis.
proc ngspice {deck args} {
    set key [list $deck {*}$args]
    if {[info exists ::ngspice_runs($key)]} {
        return $::ngspice_runs($key)
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed, so this test can't run"
    }
    set dir [scratch_dir [file rootname $deck]]
    file copy [file join $::root tests cases $deck] $dir
    set command [list ngspice -b]
    while {[llength $args] > 0} {
        set args [lassign $args option]
        switch -- $option {
            -ascii {
                spit [file join $dir .spiceinit] "set filetype=ascii\n"
            }
            -raw {
                set args [lassign $args file]
                lappend command -r $file
            }
            default {
                error "unknown option $option"
            }
        }
    }
    lappend command $deck

    set here [pwd]
    cd $dir
    set failed [catch {exec {*}$command >& ngspice.log} message]
    cd $here
    set log [file join $dir ngspice.log]
    if {$failed} {
        error "ngspice failed on $deck ($message), see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\s*(Error|Fatal).*$} $text line]} {
        error "ngspice reported '$line' on $deck, see $log"
    }
    set ::ngspice_runs($key) $dir
    return $dir
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc slurp {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

proc spit {path bytes} {
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
}

# Writes plots in ngspice's raw format, ascii or binary. A plot is a dict of
# plotname, complex, names and columns (one list a name, in order).
proc write_raw {path format plots} {
    set bytes ""
    foreach plot $plots {
        set complex [dict get $plot complex]
        set names [dict get $plot names]
        set columns [dict get $plot columns]
        set points [llength [lindex $columns 0]]
        append bytes "Title: synthetic test data\n"
        append bytes "Date: none\n"
        append bytes "Plotname: [dict get $plot plotname]\n"
        append bytes "Flags: [expr {$complex ? {complex} : {real}}]\n"
        append bytes "No. Variables: [llength $names]\n"
        append bytes "No. Points: $points\n"
        append bytes "Variables:\n"
        set index 0
        foreach name $names {
            append bytes "\t$index\t$name\t[expr {$index == 0 ? {time} : {voltage}}]\n"
            incr index
        }
        if {$format eq "binary"} {
            append bytes "Binary:\n"
            set flat {}
            for {set point 0} {$point < $points} {incr point} {
                foreach column $columns {
                    if {$complex} {
                        lappend flat {*}[lindex $column $point]
                    } else {
                        lappend flat [lindex $column $point]
                    }
                }
            }
            append bytes [binary format q* $flat]
        } else {
            append bytes "Values:\n"
            for {set point 0} {$point < $points} {incr point} {
                append bytes " $point"
                foreach column $columns {
                    set value [lindex $column $point]
                    if {$complex} {
                        append bytes [format "\t%.15e,%.15e\n" {*}$value]
                    } else {
                        append bytes [format "\t%.15e\n" $value]
                    }
                }
                append bytes "\n"
            }
        }
    }
    spit $path $bytes
}

# ----------------------------------------------------------------------------
# Post scripts
# ----------------------------------------------------------------------------

# Runs tcl/NAME from the project root with SIGNOFF_DIR set: {code stdout stderr}
proc run_post {name dir args} {
    set capture [scratch_dir capture]
    set output [file join $capture stdout]
    set errors [file join $capture stderr]
    set here [pwd]
    cd $::root
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $dir
    set code [catch {exec [info nameofexecutable] [file join tcl $name] {*}$args > $output 2> $errors}]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    cd $here
    return [list $code [string trim [slurp $output]] [string trim [slurp $errors]]]
}

# Values printed under one name
proc figures {output name} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp "^$name = (\\S+)$" $line -> value]} {
            lappend values $value
        }
    }
    return $values
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

# Each value within tolerance of the expected one; returns the misses
proc misses {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return "[llength $values] values, expected [llength $expected]"
    }
    set result {}
    foreach value $values want $expected {
        if {abs($value - $want) > $tolerance} {
            lappend result "$value (expected $want)"
        }
    }
    return $result
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------

# Grid from t0 to t1 whose steps cycle through 0.6 to 1.4 times step
proc uneven_grid {t0 t1 step} {
    set factors {0.6 1.0 1.4 0.8 1.2 0.9 1.1}
    set times {}
    set t $t0
    set index 0
    while {$t < $t1} {
        lappend times $t
        set t [expr {$t + $step * [lindex $factors [expr {$index % 7}]]}]
        incr index
    }
    lappend times $t1
    return $times
}

# Gaussian-envelope carrier centred on centre; a delay shifts both
proc burst {t centre sigma freq {phase 0.3}} {
    set x [expr {$t - $centre}]
    expr {exp(-$x * $x / (2.0 * $sigma * $sigma))
          * sin(2.0 * $cx::pi * $freq * $x + $phase)}
}
