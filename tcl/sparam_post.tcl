# ============================================================================
# sparam_post.tcl    Delay, gain and match figures of the sparam bench
# ============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set band_low    16e9
set band_high   28e9
set gain_freq   22e9
set states      {0 1 2 3 4 5 6 7 off}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

proc load_drive {state port} {
    set path [file join [run::dir] ac_${state}_${port}.raw]
    set plots [raw::read $path]
    if {[llength $plots] != 1} {
        error "$path holds [llength $plots] plots, expected one AC plot"
    }
    if {[catch {sparam::of_plot [lindex $plots 0] $port} result]} {
        error "$path: $result"
    }
    return $result
}

# Every file must share the first one's sweep, so delays subtract point by point
proc same_sweep {reference freqs what} {
    if {[llength $freqs] != [llength $reference]} {
        error "$what has [llength $freqs] frequencies, ac_0_1.raw has [llength $reference]"
    }
    foreach f $freqs r $reference {
        if {abs($f - $r) > 1e-9 * abs($r)} {
            error "$what is swept at $f Hz where ac_0_1.raw has $r Hz"
        }
    }
}

proc ps {seconds} {
    lmap t $seconds {expr {$t * 1e12}}
}

proc figure {name value} {
    lappend ::figures [format "%s = %.4f" $name $value]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Reads the drives of the given states and ports into the array named by
# sname, and returns the shared sweep
proc read_drives {states ports sname} {
    upvar $sname s
    set freqs ""
    foreach state $states {
        foreach port $ports {
            set drive [load_drive $state $port]
            if {$freqs eq ""} {
                set freqs [dict get $drive freq]
            }
            same_sweep $freqs [dict get $drive freq] ac_${state}_${port}.raw
            dict for {name values} $drive {
                if {$name ne "freq"} {
                    set s($state,$name) $values
                }
            }
        }
    }
    return $freqs
}

# Adjacent-state steps of the band-mean group delay
proc step_figures {freqs tauname} {
    global band_low band_high
    upvar $tauname tau
    foreach k {0 1 2 3 4 5 6} {
        set next [expr {$k + 1}]
        figure step_ps [expr {[band::mean $freqs $tau($next) $band_low $band_high]
                              - [band::mean $freqs $tau($k) $band_low $band_high]}]
    }
}

# The core configuration judges the steps alone, from port 1 of the eight
# states.
proc steps_only {} {
    set on {0 1 2 3 4 5 6 7}
    set freqs [read_drives $on 1 s]
    foreach state $on {
        set tau($state) [ps [delay::group $freqs $s($state,S21)]]
    }
    set ::figures {}
    step_figures $freqs tau
    puts [join $::figures \n]
}

proc main {} {
    global states band_low band_high gain_freq

    set freqs [read_drives $states {1 2} s]
    foreach state $states {
        set s21_db($state) [sparam::db $s($state,S21)]
        set s11_db($state) [sparam::db $s($state,S11)]
        set s22_db($state) [sparam::db $s($state,S22)]
        set tau($state) [ps [delay::group $freqs $s($state,S21)]]
    }

    set ::figures {}
    step_figures $freqs tau
    foreach k {1 2 3 4 5 6 7} {
        set relative [lmap a $tau($k) b $tau(0) {expr {$a - $b}}]
        figure rel_delay_pp_ps [band::pp $freqs $relative $band_low $band_high]
    }
    foreach k {0 1 2 3 4 5 6 7} {
        figure s21_22g_db [band::at $gain_freq $freqs $s21_db($k)]
    }
    foreach state $states {
        figure s11_max_db [band::max $freqs $s11_db($state) $band_low $band_high]
    }
    foreach state $states {
        figure s22_max_db [band::max $freqs $s22_db($state) $band_low $band_high]
    }
    figure off_s21_max_db [band::max $freqs $s21_db(off) $band_low $band_high]

    # Table for the datasheet plots
    set rows [list "state,freq_ghz,s21_db,delay_ps,s11_db,s22_db"]
    foreach state $states {
        foreach f $freqs s21 $s21_db($state) t $tau($state) s11 $s11_db($state) \
                s22 $s22_db($state) {
            lappend rows [format "%s,%.6f,%.4f,%.4f,%.4f,%.4f" \
                $state [expr {$f * 1e-9}] $s21 $t $s11 $s22]
        }
    }
    run::spit [file join [run::dir] sparam.csv] [join $rows \n]\n

    puts [join $::figures \n]
}

switch -- $argv {
    ""      { set entry main }
    "steps" { set entry steps_only }
    default {
        puts stderr "Error: unknown mode '$argv', expected none or steps"
        exit 1
    }
}
if {[catch $entry message]} {
    puts stderr "Error: $message"
    exit 1
}
