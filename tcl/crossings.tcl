# ============================================================================
# crossings.tcl    Runs each block's shortest bench at the crossings
# ============================================================================

package require Tcl 8.6

set config  crossings/crossings.toml
set logs    build/crossings
set output  doc/crossings.rst
set signoff [expr {[info exists ::env(SIGNOFF)] ? $::env(SIGNOFF) : "signoff"}]

# With -report the document is rebuilt from the logs of the last run
set report_only [expr {"-report" in $argv}]

# ----------------------------------------------------------------------------
# Corners and benches
# ----------------------------------------------------------------------------

set corners {
    ss_cold_high    {ss transistors and HBT, wcs passives, -40 C, 1.32 V}
    ff_hot_low      {ff transistors and HBT, bcs passives, 105 C, 1.14 V}
    ss_bcs          {ss transistors and HBT, bcs passives, 27 C, 1.2 V}
    ff_wcs          {ff transistors and HBT, wcs passives, 27 C, 1.2 V}
    res_wcs_cap_bcs {typical transistors, wcs resistors, bcs capacitors, 27 C, 1.2 V}
    res_bcs_cap_wcs {typical transistors, bcs resistors, wcs capacitors, 27 C, 1.2 V}
}

set benches {
    tap     {taps ttd_tap4 and ttd_tap5}
    opamp   {opamp}
    window  {window}
    startup {ptat_bias}
    loop    {ptat_bias}
    sparam  {whole macro}
}

# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

# Returns the status, the bench's figure lines and signoff's row lines.
# Two cores at most, because signoff starts one ngspice for every
# temperature that a bench's rows name (sparam also runs at -40 C).
proc run_bench {bench corner} {
    global config logs signoff report_only
    set log [file join $logs $bench.$corner.log]
    set failed 0
    if {!$report_only} {
        set failed [catch {exec $signoff sim $config $bench --corner $corner \
                --samples 0 -j 2 --out [file join $logs $bench.$corner] >& $log}]
    }
    set text ""
    if {[file exists $log]} {
        set channel [open $log]
        set text [read $channel]
        close $channel
    }
    set figures {}
    set rows {}
    foreach line [split $text \n] {
        if {[regexp "^$bench ${corner}( temp=\\S+)?: (.*)\$" $line -> at values]} {
            if {$at ne ""} {
                set values "at [string trim $at]: $values"
            }
            lappend figures $values
        } elseif {[regexp {^row (\S+), (met|missed)[^:]*: (.*)$} $line -> row verdict detail]} {
            set detail [lindex [split $detail ";"] 0]
            set detail [regsub " at ${corner}\$" $detail ""]
            set detail [regsub " at ${corner} temp=(\\S+)\$" $detail { at \1 C}]
            lappend rows [list $row $verdict $detail]
        }
    }
    # signoff exits non-zero on a missed row as well as on a failed run
    set status ran
    if {$figures eq ""} {
        set status "failed, no figures"
    } elseif {$failed && [lsearch -index 1 $rows missed] < 0} {
        set status "failed"
    }
    return [list $status $figures $rows]
}

# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

proc rst_table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set lead "   * - "
        foreach cell $row {
            set parts [split $cell \n]
            if {[llength $parts] == 1} {
                lappend lines "$lead$cell"
            } else {
                lappend lines "$lead| [lindex $parts 0]"
                foreach part [lrange $parts 1 end] {
                    lappend lines "       | $part"
                }
            }
            set lead "     - "
        }
    }
    return [join $lines \n]
}

proc number_word {count} {
    set words {zero one two three four five six seven eight nine ten}
    return [expr {$count < [llength $words] ? [lindex $words $count] : $count}]
}

proc title {text mark} {
    return "$text\n[string repeat $mark [string length $text]]"
}

proc main {} {
    global corners benches logs output config

    file mkdir $logs
    set corner_rows {}
    foreach {corner words} $corners {
        lappend corner_rows [list $corner $words]
    }

    set sections {}
    set dates {}
    set failed_runs {}
    set number 2
    set missed {}
    foreach {bench block} $benches {
        set table {}
        foreach {corner words} $corners {
            puts "crossings: $bench at $corner"
            set log [file join $logs $bench.$corner.log]
            lassign [run_bench $bench $corner] status figures rows
            if {[file exists $log]} {
                lappend dates [clock format [file mtime $log] -format %Y-%m-%d -gmt 1]
            }
            set row_text [lmap r $rows {
                lassign $r name verdict detail
                if {$verdict eq "missed"} {
                    lappend missed [list $bench $corner $name $detail]
                }
                string cat "$name $verdict at $detail"
            }]
            if {$status ne "ran"} {
                lappend failed_runs "$bench at $corner"
            }
            lappend table [list $corner $status \
                [join [lmap f $figures {string map {", " " "} $f}] \n] \
                [expr {$row_text eq "" ? "none" : [join $row_text \n]}]]
        }
        lappend sections [join [list \
            [title "$number. [string totitle $bench] bench" =] "" \
            "The $bench bench holds the $block. Its figures and rows at each crossing are given in the following table." \
            "" [rst_table {Corner Run Figures Rows} $table]] \n]
        incr number
    }

    if {$failed_runs eq ""} {
        set summary "Every bench ran at every crossing."
    } else {
        set summary "These runs failed and gave no figure: [join $failed_runs {, }]."
    }
    if {$missed eq ""} {
        append summary " Every row was met."
    } else {
        append summary " The rows missed at the crossings are given in the following table.\n\n"
        append summary [rst_table {Bench Corner Row Figure} $missed]
    }

    set dates [lsort -unique $dates]
    set when [expr {[llength $dates] > 1 ? "[lindex $dates 0] to [lindex $dates end]" : [lindex $dates 0]}]

    set channel [open $output w]
    puts $channel [join [list \
        "=================================" \
        "Yamuna-Delay crossing corner runs" \
        "=================================" "" \
        "This file is generated by \"make crossings\" (tcl/crossings.tcl) and is not edited by hand." "" \
        "Each block's shortest bench was run once at [number_word [expr {[llength $corners] / 2}]] crossings that the locked corners do not reach, with \"signoff sim $config BENCH --corner CORNER --samples 0 -j 2\" on $when. The rows are those of the sign-off configuration, judged by signoff at each crossing, and the logs are kept under $logs. The sparam bench holds the core extracted from its layout and every other block on the schematic, and the other benches are schematic. The sparam bench also runs each crossing at -40 C, because two of its rows name that temperature." "" \
        [title "1. Crossings" =] "" \
        "The crossings are given in the following table." "" \
        [rst_table {Corner Conditions} $corner_rows] "" \
        [join $sections "\n\n"] "" \
        [title "$number. Summary" =] "" \
        $summary] \n]
    close $channel
}

main
