# ============================================================================
# crossings.tcl    Runs each block's shortest bench at the crossings
# ============================================================================

package require Tcl 8.6

set config  crossings/crossings.toml
set logs    build/crossings
set output  doc/crossings.rst
set signoff [expr {[info exists ::env(SIGNOFF)] ? $::env(SIGNOFF) : "signoff"}]

# ----------------------------------------------------------------------------
# Corners and benches
# ----------------------------------------------------------------------------

set corners {
    ss_cold_high {ss transistors and HBT, wcs passives, -40 C, 1.32 V}
    ff_hot_low   {ff transistors and HBT, bcs passives, 105 C, 1.14 V}
    ss_bcs       {ss transistors and HBT, bcs passives, 27 C, 1.2 V}
    ff_wcs       {ff transistors and HBT, wcs passives, 27 C, 1.2 V}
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
    global config logs signoff
    set log [file join $logs $bench.$corner.log]
    set failed [catch {exec $signoff sim $config $bench --corner $corner --samples 0 \
            -j 2 --out [file join $logs $bench.$corner] >& $log}]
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
            lappend rows [list $row $verdict [lindex [split $detail ";"] 0]]
        }
    }
    # signoff exits non-zero on a missed row as well as on a failed run
    set status ran
    if {$figures eq ""} {
        set status "failed, no figures"
    } elseif {$failed && $rows eq ""} {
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
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $lines \n]
}

proc title {text mark} {
    return "$text\n[string repeat $mark [string length $text]]"
}

proc main {} {
    global corners benches logs output config

    file mkdir $logs
    set started [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set corner_rows {}
    foreach {corner words} $corners {
        lappend corner_rows [list $corner $words]
    }

    set sections {}
    set number 2
    set missed {}
    foreach {bench block} $benches {
        set table {}
        foreach {corner words} $corners {
            puts "crossings: $bench at $corner"
            lassign [run_bench $bench $corner] status figures rows
            set row_text [lmap r $rows {
                lassign $r name verdict detail
                if {$verdict eq "missed"} {
                    lappend missed "$bench at $corner: $name $detail"
                }
                string cat "$name $verdict ($detail)"
            }]
            if {$status ne "ok"} {
                lappend missed "$bench at $corner: $status"
            }
            lappend table [list $corner $status \
                [join [string map {", " " "} $figures] " "] \
                [expr {$row_text eq "" ? "none" : [join $row_text ", "]}]]
        }
        lappend sections [join [list \
            [title "$number Bench $bench" =] "" \
            "The $bench bench holds the $block. Its figures and rows at each crossing are given in the following table." \
            "" [rst_table {Corner Run Figures Rows} $table]] \n]
        incr number
    }

    set summary "Every row was met at every crossing."
    if {$missed ne ""} {
        set summary "The following rows were missed or runs failed at the crossings:\n"
        foreach item $missed {
            append summary "\n- $item"
        }
    }

    set channel [open $output w]
    puts $channel [join [list \
        "=================================" \
        "Yamuna-Delay crossing corner runs" \
        "=================================" "" \
        ".. This file is generated by \"make crossings\" (tcl/crossings.tcl). Do not edit it." "" \
        "Each block's shortest bench was run once on the schematic at four crossings that the locked corners do not reach, with \"signoff sim $config BENCH --corner CORNER --samples 0\" on $started. The rows are those of the sign-off configuration, judged by signoff at each crossing, and the logs are kept under $logs." "" \
        [title "1 Crossings" =] "" \
        "The crossings are given in the following table." "" \
        [rst_table {Corner Conditions} $corner_rows] "" \
        [join $sections "\n\n"] "" \
        [title "$number Summary" =] "" \
        $summary] \n]
    close $channel
}

main
