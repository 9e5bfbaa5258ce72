# ============================================================================
# model_sweep.tcl    Delay-code sweep of the model against S-parameters
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here model.tcl]

set root    [file dirname $here]
set corner  tt
set out     [file join $root build model_sweep]
set record  [file join $root doc model_sweep.rst]
set carrier 22e9
set sigma   50e-12
set limit   1.5

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc signoff_sim {bench} {
    global root corner out
    set signoff [expr {[info exists ::env(SIGNOFF)] ? $::env(SIGNOFF) : "signoff"}]
    set log [file join $out $bench.log]
    set failed [catch {exec $signoff sim [file join $root signoff yamuna.toml] $bench \
        --corner $corner --samples 0 --out [file join $out $bench] > $log 2>@1}]
    set dir [file join $out $bench spec $bench $corner]
    return [list $failed $dir $log]
}

# S-parameter delay of each state from the sparam bench's table: the band
# mean, and the group delay weighted by the sweep pulse's spectrum and |S21|^2
proc sparam_delays {csv} {
    global carrier sigma
    set rows [lrange [split [string trim [run::slurp $csv]] \n] 1 end]
    foreach row $rows {
        lassign [split $row ,] state freq_ghz s21_db delay_ps
        dict lappend freqs $state [expr {$freq_ghz * 1e9}]
        dict lappend gains $state [expr {10.0 ** ($s21_db / 20.0)}]
        dict lappend delays $state $delay_ps
    }
    set result [dict create]
    foreach state {0 1 2 3 4 5 6 7} {
        set f [dict get $freqs $state]
        set spectrum [lmap x $f {expr {exp(-(2.0 * $cx::pi * $sigma * ($x - $carrier)) ** 2)}}]
        dict set result $state mean [band::mean $f [dict get $delays $state] 16e9 28e9]
        dict set result $state pulse [model::energy_weighted $f [dict get $gains $state] \
            [dict get $delays $state] $spectrum]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

proc write_record {lines} {
    global record
    set channel [open $record w]
    puts $channel [join $lines \n]
    close $channel
}

proc main {} {
    global root out corner limit record
    file delete -force $out
    file mkdir $out
    set failures {}
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]

    # signoff sim exits 1 when a row misses, as the sparam crossing rows at
    # -40 C do, so a run counts as failed only when its file is missing.
    lassign [signoff_sim sparam] sparam_failed sparam_dir sparam_log
    lassign [signoff_sim model] model_failed model_dir model_log
    set parameters [file join $model_dir ttd_model.par]
    set csv [file join $sparam_dir sparam.csv]
    if {![file exists $csv]} {
        lappend failures "the sparam bench wrote no sparam.csv (see $sparam_log)"
    }
    if {![file exists $parameters]} {
        lappend failures "the model bench wrote no parameter file (see $model_log)"
    }

    set arrivals [dict create]
    if {[llength $failures] == 0} {
        set vvp [file join $out sweep.vvp]
        set log [file join $out sweep.log]
        exec iverilog -g2012 -o $vvp [file join $root benches ttd_model_sweep_tb.sv] \
            [file join $root rtl ttd_model.sv] [file join $root rtl ttd_ctrl.sv] 2>@1
        if {[catch {exec vvp -n $vvp +ttd_model=$parameters > $log 2>@1}]} {
            lappend failures "the sweep testbench stopped (see $log)"
        }
        set text [run::slurp $log]
        foreach line [split $text \n] {
            if {[regexp {^pulse (\d+) (\d+) (\d+) (\S+) (\S+)$} $line -> from to index arrival gain]} {
                dict lappend arrivals $to $arrival
            } elseif {[string match "fail *" $line]} {
                lappend failures "testbench: [string range $line 5 end]"
            }
        }
        if {![regexp -line {^failures (\d+)$} $text]} {
            lappend failures "the sweep testbench printed no failure count (see $log)"
        }
    }

    # Comparison, relative to state 0
    set table {}
    if {[dict size $arrivals] == 9} {
        set sparam [sparam_delays $csv]
        set model [dict create]
        foreach line [split [run::slurp $parameters] \n] {
            if {[regexp {^state (\d) +(\S+)} $line -> state delay]} {
                dict set model $state $delay
            }
        }
        set base [tcl::mathfunc::min {*}[dict get $arrivals 0]]
        set base_pulse [dict get $sparam 0 pulse]
        set base_mean [dict get $sparam 0 mean]
        foreach state {0 1 2 3 4 5 6 7} {
            set values [dict get $arrivals $state]
            set low [tcl::mathfunc::min {*}$values]
            set high [tcl::mathfunc::max {*}$values]
            set relative [expr {$low - $base}]
            set pulse [expr {[dict get $sparam $state pulse] - $base_pulse}]
            set mean [expr {[dict get $sparam $state mean] - $base_mean}]
            set error [expr {$relative - $pulse}]
            lappend table [format "   %-5s  %8.3f  %8.3f  %8.3f  %9.3f  %8.3f  %8.3f" $state \
                [dict get $model $state] [expr {$high - $low}] $relative $pulse $mean $error]
            if {abs($error) > $limit} {
                lappend failures [format "state %s is %.3f ps from the S-parameter delay" \
                    $state $error]
            }
        }
    } else {
        lappend failures "the sweep gave arrivals for [dict size $arrivals] of 9 states"
    }

    # Generated file
    set rule "   =====  ========  ========  ========  =========  ========  ========"
    set lines [list \
        ".. Generated by make model-sweep (tcl/model_sweep.tcl), do not edit." \
        "" \
        "Model delay-code sweep" \
        "======================" \
        "" \
        "1. Sweep" \
        "--------" \
        "" \
        "The real-number model of the $corner corner is driven by ttd_ctrl through every\
delay code after every other code, then with EN low. After each change a\
train of Gaussian 22 GHz pulses (50 ps envelope, about twice the bandwidth\
of the 10-cycle burst that sets the model's delays) passes through it, and\
each pulse's energy centroid is timed on a 0.1 ps sample grid, which sets\
the resolution of the arrivals. The parameters come from the model\
bench of the same corner and the S-parameters from the sparam bench on the\
extracted core, both run by this target on $date." \
        "" \
        "2. Results" \
        "----------" \
        ""]
    if {[llength $table] > 0} {
        lappend lines "The table lists, for each state, the model's delay parameter, the\
spread of the arrivals over all previous codes, and the arrival relative\
to state 0 against the S-parameter group delay relative to state 0,\
weighted by the pulse spectrum and by the band mean from 16 to 28 GHz.\
Every figure is in picoseconds." "" $rule \
            "   State  Model     Spread    Arrival   S21 pulse  S21 mean  Error" $rule \
            {*}$table $rule ""
    }
    lappend lines "3. Failures" "-----------" ""
    if {[llength $failures] == 0} {
        lappend lines "None. Every pulse arrived with its state's delay and gain within the\
testbench's 0.2 ps and 1%, and every relative arrival lies within $limit ps\
of the pulse-weighted S-parameter delay."
    } else {
        lappend lines "The sweep recorded these failures:" ""
        foreach failure $failures {
            lappend lines "- $failure"
        }
    }
    write_record $lines
    puts "wrote $record with [llength $failures] failures"
    if {[llength $failures] > 0} {
        exit 1
    }
}

if {[catch main message]} {
    puts stderr "Error: $message"
    exit 1
}
