# ============================================================================
# datasheet_tables.tcl    Electrical tables of the datasheet from values.csv
# ============================================================================

set corners {tt ss_cold ss_hot ff_hot}

# signoff labels every yamuna figure "schematic", but ttd_core is always its
# extracted layout. The benches that hold the whole macro are marked so here,
# and a bench missing from this list stops the script.
set sources {
    sparam   "extracted core"
    tran     "extracted core"
    power    "extracted core"
    p1db     "extracted core"
    noise    "extracted core"
    tap      schematic
    loop     schematic
    startup  schematic
    window   schematic
    opamp    schematic
    model    model
    logic    "RTL (Icarus)"
    flow     "stock flow"
}

# ----------------------------------------------------------------------------
# Configuration rows
# ----------------------------------------------------------------------------

# Value of one TOML line, strings unquoted, arrays and tables left as text
proc toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"} $text -> string]} {
        return [string map {\\\" \" \\\\ \\} $string]
    }
    regsub {\s+#.*$} $text "" text
    return $text
}

# [[spec]] tables of a configuration and of the files it includes, in order
proc read_rows {path} {
    if {![file isfile $path]} {
        error "$path does not exist"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set rows {}
    set includes {}
    set inside 0
    set row {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend rows $row
            }
            set inside [expr {$line eq "\[\[spec\]\]"}]
            set row {}
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        if {$inside} {
            dict set row $key [toml_value $value]
        } elseif {$key eq "include"} {
            lappend includes [toml_value $value]
        }
    }
    if {$inside} {
        lappend rows $row
    }

    set included {}
    foreach file $includes {
        lappend included {*}[read_rows $file]
    }
    return [concat $included $rows]
}

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

# Fills values(ROW) with {where value} pairs and units(ROW)
proc read_values {path} {
    upvar 1 values values units units
    if {![file isfile $path]} {
        error "$path does not exist"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: header is '[lindex $lines 0]', expected 'row,where,value,unit,netlist'"
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path, line $number: [llength $fields] fields, expected 5"
        }
        lassign $fields row where value unit
        if {![string is double -strict $value]} {
            error "$path, line $number: '$value' is not a number"
        }
        lappend values($row) $where $value
        set units($row) $unit
    }
    if {$number < 2} {
        error "$path holds no values"
    }
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

proc number {value} {
    format %.4g $value
}

proc spread {list} {
    if {[llength $list] == 0} {
        return "-"
    }
    set low [tcl::mathfunc::min {*}$list]
    set high [tcl::mathfunc::max {*}$list]
    if {$low == $high} {
        return [number $low]
    }
    return "[number $low] to [number $high]"
}

proc limit {row} {
    set text ""
    if {[dict exists $row min] && [dict exists $row max]} {
        set text "[dict get $row min] to [dict get $row max]"
    } elseif {[dict exists $row min]} {
        set text "at least [dict get $row min]"
    } elseif {[dict exists $row max]} {
        set text "at most [dict get $row max]"
    }
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        append text " (stretch)"
    }
    return $text
}

proc conditions {row} {
    if {[dict exists $row corners]} {
        set text [join [regexp -all -inline {[A-Za-z_0-9]+} [dict get $row corners]] ", "]
        if {![dict exists $row at]} {
            append text " only"
        }
    } else {
        set text "every corner"
    }
    if {[dict exists $row at]} {
        set at [dict get $row at]
        if {[regexp {temp\s*=\s*([-+0-9.]+)} $at -> temp]} {
            append text " at $temp C"
        }
        if {[regexp {vdd\s*=\s*([-+0-9.]+)} $at -> vdd]} {
            append text " at $vdd V"
        }
    }
    return $text
}

proc source_of {row} {
    set bench [lindex [split [dict get $row figure] .] 0]
    if {![dict exists $::sources $bench]} {
        error "row [dict get $row name]: bench $bench has no source in this script"
    }
    dict get $::sources $bench
}

# ----------------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------------

proc cell {text} {
    if {$text eq ""} {
        return "-"
    }
    return $text
}

proc wrap {text {width 78}} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    lappend lines $line
    return [join $lines \n]
}

proc list_table {caption header widths rows} {
    set lines [list ".. list-table:: $caption" "   :header-rows: 1" \
        "   :widths: [join $widths { }]" ""]
    foreach row [list $header {*}$rows] {
        set first 1
        foreach value $row {
            lappend lines [expr {$first ? "   * - " : "     - "}][cell $value]
            set first 0
        }
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc main {argv} {
    global corners

    if {[llength $argv] != 4} {
        error "usage: tclsh tcl/datasheet_tables.tcl CONFIG VALUES_CSV RUN_LABEL OUTPUT"
    }
    lassign $argv config csv label output
    if {[string trim $label] eq ""} {
        error "the run label is empty"
    }
    set rows [read_rows $config]
    read_values $csv

    # tt values of each figure, for the typical column of the sample table
    foreach row $rows {
        set name [dict get $row name]
        if {[dict exists $row samples] || ![info exists values($name)]} {
            continue
        }
        foreach {where value} $values($name) {
            if {$where eq "tt"} {
                lappend nominal([dict get $row figure]) $value
            }
        }
    }

    set corner_rows {}
    set sample_rows {}
    foreach row $rows {
        set name [dict get $row name]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set all {}
        set typical {}
        if {[info exists values($name)]} {
            foreach {where value} $values($name) {
                lappend all $value
                if {$where eq "tt"} {
                    lappend typical $value
                }
            }
        }
        if {[llength $all] == 0} {
            set low "not measured"
            set high "not measured"
        } else {
            set low [number [tcl::mathfunc::min {*}$all]]
            set high [number [tcl::mathfunc::max {*}$all]]
        }
        set about [dict get $row about]
        if {[dict exists $row samples]} {
            set figure [dict get $row figure]
            set nominal_values [expr {[info exists nominal($figure)] ? $nominal($figure) : {}}]
            lappend sample_rows [list ``$name`` $about $low [spread $nominal_values] $high \
                $unit [limit $row] [dict get $row samples] [source_of $row]]
        } else {
            lappend corner_rows [list ``$name`` $about $low [spread $typical] $high \
                $unit [limit $row] [conditions $row] [source_of $row]]
        }
    }

    set text {}
    lappend text ".. Generated by make datasheet-tables (tcl/datasheet_tables.tcl) from\
        $csv, $label. Do not edit by hand."
    lappend text ""
    lappend text [wrap "The tables below give the least and the greatest value that the run printed for\
        each row of the configuration, over every state, frequency point and condition\
        that the row holds. The typical column gives the values at tt. Every figure of the extracted\
        core comes from a simulation of the whole macro with ttd_core taken from its\
        extracted layout and the bias, op-amps and window comparator as schematic\
        transistors. Rows marked schematic come from block testbenches on schematic\
        transistors."]
    lappend text ""
    lappend text [wrap "Table 1 gives each row over the corners tt, ss_cold, ss_hot and ff_hot,\
        or over the conditions named in the row."]
    lappend text ""
    lappend text [list_table "Electrical characteristics over the corners" \
        {Row Parameter Min Typical Max Unit Limit Conditions Source} \
        {14 34 8 12 8 5 10 12 10} $corner_rows]
    lappend text ""
    lappend text [wrap "Table 2 gives the rows held over the fixed-seed mismatch samples at tt.\
        Its typical column is the nominal tt run of the same figure."]
    lappend text ""
    lappend text [list_table "Electrical characteristics over the mismatch samples" \
        {Row Parameter Min Typical Max Unit Limit Samples Source} \
        {14 34 8 12 8 5 10 8 10} $sample_rows]

    set channel [open $output w]
    puts $channel [join $text \n]
    close $channel
}

if {[catch {main $argv} message]} {
    puts stderr "Error: $message"
    exit 1
}
