# ============================================================================
# model_bench.tcl    Corner parameters and checks of the real-number model
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here model.tcl]

set root        [file dirname $here]
set states      {0 1 2 3 4 5 6 7 off}
set carrier     22e9
set cycles      10
set healthy     0.5

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Blocks that are not sign-off cells come from spice/, and the macro's own
# subcircuit is cut out of its file, whose includes would repeat the cells.
proc write_blocks {dir} {
    global root
    set text ""
    foreach part {models/line_inductor.lib spice/core_wires.spice spice/ptat_bias.spice} {
        append text ".include [file join $root $part]\n"
    }
    set macro [run::slurp [file join $root spice yamuna_ttd.spice]]
    set start [string first "\n.subckt yamuna_ttd " $macro]
    set end [string first "\n.ends yamuna_ttd" $macro $start]
    if {$start < 0 || $end < 0} {
        error "spice/yamuna_ttd.spice holds no yamuna_ttd subcircuit"
    }
    append text [string range $macro [expr {$start + 1}] [expr {$end + 17}]]\n
    run::spit [file join $dir blocks.spice] $text
}

proc write_deck {dir name} {
    global root
    set deck [run::slurp [file join $root benches $name.sp]]
    set deck [string map [list @header@ [run::setting SIGNOFF_HEADER] \
        @netlist@ [run::setting SIGNOFF_NETLIST] @blocks@ [file join $dir blocks.spice]] $deck]
    run::spit [file join $dir $name.sp] $deck
}

# Runs one deck in the run folder and returns its log
proc ngspice {dir name} {
    write_deck $dir $name
    set log [file join $dir $name.log]
    set notes [file join $dir $name.err]
    set here [pwd]
    cd $dir
    # Notes on stderr would otherwise split the echoed lines of stdout
    set failed [catch {exec ngspice -b $name.sp > $log 2> $notes} message]
    cd $here
    set text [run::slurp $log]
    if {$failed} {
        error "ngspice failed on $name.sp ($message), see $log"
    }
    foreach path [list $log $notes] {
        set trouble [model::log_error [run::slurp $path]]
        if {$trouble ne ""} {
            error "ngspice reported '$trouble' on $name.sp, see $path"
        }
    }
    return $text
}

# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

# Delay, 22 GHz gain and FLAG of every state, and FLAG with two taps on.
# The delay is the group delay weighted by the burst's spectrum rather than
# its 22 GHz value, because the echo ripple tilts the delay across the
# burst's main lobe (22 +/- 4.4 GHz) and the arrival, an energy centroid,
# follows the weighted value exactly.
proc small_signal {dir} {
    global states carrier cycles healthy
    set log [ngspice $dir model_ac]
    set vdd [run::setting SIGNOFF_VDD]
    set flags [model::tagged $log flag_v [list {*}$states two]]

    set power ""
    foreach state $states {
        set plot [lindex [raw::read [file join $dir ac_$state.raw]] 0]
        set freqs [raw::real $plot frequency]
        set s21 [sparam::transmission [raw::vector $plot v(p2)]]
        if {$power eq ""} {
            set power [model::burst_power $freqs $carrier $cycles]
        }
        set magnitudes [lmap z $s21 {cx::abs $z}]
        dict set result $state delay_ps [expr {1e12 * [model::weighted_delay $freqs $s21 $power]}]
        dict set result $state gain [band::at $carrier $freqs $magnitudes]
        dict set result $state flag [expr {[dict get $flags $state] > $healthy * $vdd}]
    }
    dict set result two flag [expr {[dict get $flags two] > $healthy * $vdd}]
    return $result
}

# Bias start, FLAG edges and the arrival of one burst in states 0 and 7
proc pulse_timing {dir} {
    set log [ngspice $dir model_pulse]
    set vdd [run::setting SIGNOFF_VDD]
    set times [model::tagged $log timing {flag_start flag_fall flag_rise vb_settle}]
    set levels [model::tagged $log level {flag_first flag_gap flag_last vb_final}]
    set marks [model::tagged $log mark {ramp edge first sel_off sel_on}]

    foreach {name high} {flag_first 1 flag_gap 0 flag_last 1} {
        if {([dict get $levels $name] > 0.5 * $vdd) != $high} {
            error "FLAG reads [dict get $levels $name] V at $name in model_pulse.sp"
        }
    }
    set ramp [dict get $marks ramp]
    set half_edge [expr {0.5 * [dict get $marks edge]}]
    set vb_settle [expr {[dict get $times vb_settle] - $ramp}]
    if {[dict get $times vb_settle] >= [dict get $marks first] - 1e-6} {
        error "VB has not settled a microsecond before the first pulse"
    }

    set plot [raw::find [raw::read [file join $dir pulse.raw]] "Transient*"]
    set arrivals [pulse::arrivals [raw::vector $plot time] [raw::vector $plot v(src)] \
        [raw::vector $plot v(p2)] 2 0.3e-9]

    dict set result flag_start_ns [expr {1e9 * ([dict get $times flag_start] - $ramp)}]
    dict set result bias_settle_ns [expr {1e9 * $vb_settle}]
    dict set result flag_fall_ns [expr {1e9 * ([dict get $times flag_fall]
                                            - [dict get $marks sel_off] - $half_edge)}]
    dict set result flag_rise_ns [expr {1e9 * ([dict get $times flag_rise]
                                            - [dict get $marks sel_on] - $half_edge)}]
    dict set result arrival_ps [lmap t $arrivals {expr {1e12 * $t}}]
    return $result
}

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

proc write_parameters {path taps timing} {
    set lines [list [format "%-15s %.4f" vdd_v [run::setting SIGNOFF_VDD]]]
    foreach name {flag_start_ns bias_settle_ns flag_rise_ns flag_fall_ns} {
        lappend lines [format "%-15s %.4f" $name [dict get $timing $name]]
    }
    lappend lines [format "%-15s %d" flag_two [dict get $taps two flag]]
    foreach state {0 1 2 3 4 5 6 7} {
        lappend lines [format "state %d %10.4f %10.6f %d" $state \
            [dict get $taps $state delay_ps] [dict get $taps $state gain] \
            [dict get $taps $state flag]]
    }
    lappend lines [format "off     %10.4f %10.6f %d" [dict get $taps off delay_ps] \
        [dict get $taps off gain] [dict get $taps off flag]]
    run::spit $path [join $lines \n]\n
}

# Runs the logic testbench around the model: {failures arrival_0 arrival_7}
proc model_run {dir parameters} {
    global root
    set vvp [file join $dir ttd_model_tb.vvp]
    set trace [file join $dir model_trace.txt]
    set log [file join $dir ttd_model_tb.log]
    exec iverilog -g2012 -o $vvp [file join $root benches ttd_model_tb.sv] \
        [file join $root rtl ttd_model.sv] [file join $root rtl ttd_ctrl.sv] 2>@1
    if {[catch {exec vvp -n $vvp +ttd_model=$parameters +trace=$trace > $log 2>@1} message]} {
        error "vvp failed ($message), see $log"
    }
    set text [run::slurp $log]
    if {![regexp -line {^failures (\d+)$} $text -> failures]} {
        error "the model testbench printed no failure count, see $log"
    }
    lassign [model::read_trace $trace] times inputs outputs
    set arrivals [pulse::arrivals $times $inputs $outputs 2 0.3e-9]
    return [list $failures {*}[lmap t $arrivals {expr {1e12 * $t}}]]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc main {} {
    set dir [run::dir]
    write_blocks $dir

    set taps [small_signal $dir]
    set timing [pulse_timing $dir]
    set parameters [file join $dir ttd_model.par]
    write_parameters $parameters $taps $timing

    lassign [model_run $dir $parameters] failures model_0 model_7
    lassign [dict get $timing arrival_ps] transistor_0 transistor_7
    set error [expr {abs(($model_7 - $model_0) - ($transistor_7 - $transistor_0))}]

    puts [format "transistor arrivals %.4f and %.4f ps, model %.4f and %.4f ps" \
        $transistor_0 $transistor_7 $model_0 $model_7]
    puts [format "state7_error_ps = %.4f" $error]
    puts "bench_failures = $failures"
}

if {[catch main message]} {
    puts stderr "Error: $message"
    exit 1
}
