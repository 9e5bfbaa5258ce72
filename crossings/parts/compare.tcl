# ============================================================================
# compare.tcl    Change of the relative-delay curves between two runs
# ============================================================================

# Usage: tclsh crossings/parts/compare.tcl BASE.csv PART.csv [STATE]
# Both files are the sparam.csv tables that tcl/sparam_post.tcl writes.
# STATE defaults to the worst state of the base run.

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl measure.tcl]

set band_low  16.0
set band_high 28.0
set marks     {16 19 22 25 28}

proc read_delays {path} {
    global band_low band_high
    set handle [open $path]
    gets $handle header
    if {$header ne "state,freq_ghz,s21_db,delay_ps,s11_db,s22_db"} {
        error "$path is not a sparam.csv table"
    }
    set table {}
    while {[gets $handle line] >= 0} {
        lassign [split $line ,] state freq s21 delay
        if {$freq >= $band_low - 1e-6 && $freq <= $band_high + 1e-6} {
            dict lappend table $state [list $freq $delay]
        }
    }
    close $handle
    return $table
}

proc relative {table state} {
    lmap point [dict get $table $state] zero [dict get $table 0] {
        list [lindex $point 0] [expr {[lindex $point 1] - [lindex $zero 1]}]
    }
}

proc spread {curve} {
    global band_low band_high
    band::pp [lmap point $curve {lindex $point 0}] [lmap point $curve {lindex $point 1}] \
        $band_low $band_high
}

# Least-squares slope in ps/GHz
proc slope {curve} {
    set n [llength $curve]
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach point $curve {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}
}

proc extreme {curve which} {
    set best [lindex $curve 0]
    foreach point $curve {
        if {($which eq "max" && [lindex $point 1] > [lindex $best 1])
                || ($which eq "min" && [lindex $point 1] < [lindex $best 1])} {
            set best $point
        }
    }
    return $best
}

proc value_at {curve freq} {
    band::at $freq [lmap point $curve {lindex $point 0}] [lmap point $curve {lindex $point 1}]
}

lassign $argv base_path part_path chosen
set base [read_delays $base_path]
set part [read_delays $part_path]

# Worst state of the base run
set worst 1
set worst_pp -1
foreach state {1 2 3 4 5 6 7} {
    set pp [spread [relative $base $state]]
    if {$pp > $worst_pp} {
        set worst $state
        set worst_pp $pp
    }
}
if {$chosen eq ""} {
    set chosen $worst
}

puts [format "relative delay pp (ps), base then part, states 1 to 7"]
foreach state {1 2 3 4 5 6 7} {
    puts [format "  state %d  %6.3f  %6.3f" $state \
        [spread [relative $base $state]] [spread [relative $part $state]]]
}
set part_pp [tcl::mathfunc::max {*}[lmap state {1 2 3 4 5 6 7} {
    spread [relative $part $state]}]]
puts [format "worst: base %.3f (state %d), part %.3f" $worst_pp $worst $part_pp]

set before [relative $base $chosen]
set after [relative $part $chosen]
set change [lmap b $before a $after {
    list [lindex $b 0] [expr {[lindex $a 1] - [lindex $b 1]}]
}]
lassign [extreme $change max] max_f max_v
lassign [extreme $change min] min_f min_v
puts [format "state %d change: pp %.3f ps, highest %+.3f at %.1f GHz, lowest %+.3f at %.1f GHz" \
    $chosen [spread $change] $max_v $max_f $min_v $min_f]
puts [format "state %d change at %s GHz: %s" $chosen [join $marks ", "] \
    [join [lmap f $marks {format %+.3f [value_at $change $f]}] ", "]]

set zero_base [dict get $base 0]
set zero_part [dict get $part 0]
puts [format "state 0 delay: slope %.4f -> %.4f ps/GHz, pp %.3f -> %.3f ps" \
    [slope $zero_base] [slope $zero_part] [spread $zero_base] [spread $zero_part]]
set state_base [dict get $base $chosen]
set state_part [dict get $part $chosen]
puts [format "state %d delay: slope %.4f -> %.4f ps/GHz, pp %.3f -> %.3f ps" \
    $chosen [slope $state_base] [slope $state_part] [spread $state_base] [spread $state_part]]
