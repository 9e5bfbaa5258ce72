# ============================================================================
# sparam_table.tcl    Per-state table of an sparam run
# ============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set band_low    16e9
set band_high   28e9
set gain_freq   22e9
set states      {0 1 2 3 4 5 6 7}
set columns     {state freq_ghz s21_db delay_ps s11_db s22_db}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# Fills data(STATE,COLUMN) with one list a column, frequencies in Hz
proc load_csv {path} {
    global columns
    upvar 1 data data

    if {![file isfile $path]} {
        error "$path does not exist"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set header [split [string trim [lindex $lines 0]] ,]
    if {$header ne $columns} {
        error "$path: header is '[join $header ,]', expected '[join $columns ,]'"
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != [llength $columns]} {
            error "$path, line $number: [llength $fields] fields, expected [llength $columns]"
        }
        set fields [lassign $fields state freq]
        foreach value [list $freq {*}$fields] {
            if {![string is double -strict $value]} {
                error "$path, line $number: '$value' is not a number"
            }
        }
        lappend data($state,freq) [expr {$freq * 1e9}]
        foreach name [lrange $columns 2 end] value $fields {
            lappend data($state,$name) $value
        }
    }
    foreach state [list {*}$::states off] {
        if {![info exists data($state,freq)]} {
            error "$path holds no rows for state $state"
        }
    }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc main {argv} {
    global states band_low band_high gain_freq

    if {[llength $argv] != 1} {
        error "usage: tclsh tcl/sparam_table.tcl RUN_FOLDER"
    }
    set folder [lindex $argv 0]
    load_csv [file join $folder sparam.csv]

    foreach state [list {*}$states off] {
        set freqs $data($state,freq)
        set mean($state) [band::mean $freqs $data($state,delay_ps) $band_low $band_high]
        set s21($state) [band::at $gain_freq $freqs $data($state,s21_db)]
        set s21_max($state) [band::max $freqs $data($state,s21_db) $band_low $band_high]
        set s11($state) [band::max $freqs $data($state,s11_db) $band_low $band_high]
        set s22($state) [band::max $freqs $data($state,s22_db) $band_low $band_high]
    }
    set mean_step [expr {($mean(7) - $mean(0)) / 7.0}]

    set rows {}
    foreach state $states {
        set step "-"
        if {$state < 7} {
            set step [format %.3f [expr {$mean([expr {$state + 1}]) - $mean($state)}]]
        }
        if {$state == 0} {
            set error "-"
            set spread "-"
        } else {
            if {$data($state,freq) ne $data(0,freq)} {
                error "state $state is swept on other frequencies than state 0"
            }
            set relative [lmap a $data($state,delay_ps) b $data(0,delay_ps) {expr {$a - $b}}]
            set error [format %.3f [expr {[band::mean $data(0,freq) $relative $band_low $band_high]
                                          - $state * $mean_step}]]
            set spread [format %.3f [band::pp $data(0,freq) $relative $band_low $band_high]]
        }
        lappend rows [list $state [format %.3f $mean($state)] $step $error $spread \
            [format %.3f $s21($state)] [format %.3f $s11($state)] [format %.3f $s22($state)]]
    }
    lappend rows [list off - - - - [format %.3f $s21_max(off)] \
        [format %.3f $s11(off)] [format %.3f $s22(off)]]

    set format "%-6s %9s %8s %10s %9s %9s %9s %9s"
    puts "S-parameters of $folder, 16 to 28 GHz"
    puts ""
    puts [format $format State Delay Step "Rel. err." "Rel. p-p" "S21" "S11 max" "S22 max"]
    puts [format $format "" (ps) (ps) (ps) (ps) (dB) (dB) (dB)]
    foreach row $rows {
        puts [format $format {*}$row]
    }
    puts ""
    puts [format "Mean step %.3f ps. S21 is taken at 22 GHz, and for all-off it is the\
        highest over the band (isolation)." $mean_step]
}

if {[catch {main $argv} message]} {
    puts stderr "Error: $message"
    exit 1
}
