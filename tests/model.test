# ============================================================================
# model.test    Parameters and arrivals of the real-number model bench
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root tcl model.tcl]

set cases [file join $::root tests cases]

# ----------------------------------------------------------------------------
# Deck output
# ----------------------------------------------------------------------------

test model-1.1 {tagged values of a deck log} -body {
    set found [model::tagged [slurp [file join $cases model_pulse.log]] mark \
        {ramp edge first sel_off sel_on}]
    list [dict get $found ramp] [dict get $found sel_on] [dict size $found]
} -result {1e-07 1.16e-05 5}

test model-1.2 {a measure left at the unset mark fails} -body {
    model::tagged [slurp [file join $cases model_pulse.log]] timing \
        {flag_start flag_fall flag_rise vb_settle}
} -returnCodes error -result {'timing flag_rise' was not measured}

test model-1.3 {a missing line fails} -body {
    model::tagged [slurp [file join $cases model_pulse.log]] level {flag_first flag_low}
} -returnCodes error -result {no 'level flag_low' line}

test model-1.4 {a value that is not a number fails} -body {
    model::tagged "flag_v 3 nan\n" flag_v {3}
} -returnCodes error -result {'flag_v 3' is 'nan', not a number}

test model-1.5 {trouble in an ngspice log is found} -body {
    list [model::log_error [slurp [file join $cases model_pulse.log]]] \
        [model::log_error "Note: x\nError: state.raw: no such variable.\n"] \
        [model::log_error "doAnalyses: TRAN:  Timestep too small\n"]
} -result {{} {Error: state.raw: no such variable.} {doAnalyses: TRAN:  Timestep too small}}

# ----------------------------------------------------------------------------
# Burst spectrum and weighted delay
# ----------------------------------------------------------------------------

test model-2.1 {burst power peaks at the carrier and falls off symmetrically} -body {
    lassign [model::burst_power {17.6e9 22e9 26.4e9 19.8e9 24.2e9} 22e9 10] low peak high below above
    list [expr {$low / $peak < 1e-3}] [expr {$high / $peak < 1e-3}] \
        [format %.2f [expr {$below / $above}]] [format %.3f [expr {$below / $peak}]]
} -result {1 1 1.00 0.250}

test model-2.2 {a pure delay weighs to itself} -body {
    set freqs {}
    set transfer {}
    for {set f 16e9} {$f <= 28e9} {set f [expr {$f + 0.1e9}]} {
        lappend freqs $f
        lappend transfer [cx::polar 0.7 [expr {-2.0 * $cx::pi * $f * 37.5e-12}]]
    }
    set power [model::burst_power $freqs 22e9 10]
    format %.4f [expr {1e12 * [model::weighted_delay $freqs $transfer $power]}]
} -result 37.5000

test model-2.3 {the louder half of the band wins} -body {
    set freqs {}
    set transfer {}
    set phase 0.0
    for {set f 16e9} {$f <= 28e9} {set f [expr {$f + 0.1e9}]} {
        set tau [expr {$f < 22e9 ? 10e-12 : 20e-12}]
        set gain [expr {$f < 22e9 ? 1.0 : 0.0}]
        if {[llength $freqs] > 0} {
            set phase [expr {$phase - 2.0 * $cx::pi * 0.1e9 * $tau}]
        }
        lappend freqs $f
        lappend transfer [cx::polar [expr {$gain + 1e-3}] $phase]
    }
    set power [lrepeat [llength $freqs] 1.0]
    expr {abs(1e12 * [model::weighted_delay $freqs $transfer $power] - 10.0) < 0.2}
} -result 1

test model-2.4 {no output energy fails} -body {
    model::weighted_delay {20e9 21e9 22e9} {{0 0} {0 0} {0 0}} {1 1 1}
} -returnCodes error -result {no output energy within the sweep}

# An LC ladder whose group delay rises across the burst's spectrum: the
# weighted delay of its sweep must give the arrival of its transient.
test model-2.5 {ngspice run: weighted delay equals the burst arrival} -body {
    set dir [ngspice dispersive.sp]
    set ac [lindex [raw::read [file join $dir ac.raw]] 0]
    set freqs [raw::real $ac frequency]
    set s21 [sparam::transmission [raw::vector $ac v(p2)]]
    set weighted [model::weighted_delay $freqs $s21 [model::burst_power $freqs 22e9 10]]
    set at_carrier [band::at 22e9 $freqs [delay::group $freqs $s21]]
    set tran [raw::find [raw::read [file join $dir tran.raw]] "Transient*"]
    set arrival [lindex [pulse::arrivals [raw::vector $tran time] [raw::vector $tran v(src)] \
        [raw::vector $tran v(p2)] 1 0.3e-9] 0]
    list [expr {abs($arrival - $weighted) < 0.1e-12}] \
        [expr {abs($arrival - $at_carrier) > 2.0 * abs($arrival - $weighted)}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Arrivals and trace
# ----------------------------------------------------------------------------

set sigma 60e-12
set times [uneven_grid 0.0 6e-9 0.5e-12]

test model-3.1 {arrival of each burst, output less source} -body {
    set source [lmap t $times {expr {[burst $t 1e-9 $sigma 22e9] + [burst $t 4e-9 $sigma 22e9]}}]
    set output [lmap t $times {expr {0.1 + 0.7 * [burst $t 1.0823e-9 $sigma 22e9]
                                     + 0.6 * [burst $t 4.1256e-9 $sigma 22e9]}}]
    misses [lmap t [pulse::arrivals $times $source $output 2 0.3e-9] {expr {$t * 1e12}}] {82.3 125.6} 0.01
} -result {}

test model-3.2 {a missing burst fails} -body {
    set source [lmap t $times {burst $t 1e-9 $sigma 22e9}]
    pulse::arrivals $times $source $source 2 0.3e-9
} -returnCodes error -result {the source holds 1 bursts, expected 2}

test model-3.3 {a record too short for the output tail fails} -body {
    set source [lmap t $times {burst $t 5.8e-9 $sigma 22e9}]
    pulse::arrivals $times $source $source 1 0.3e-9
} -returnCodes error -match glob -result {the record ends 0.05* ns after a burst, 0.3 ns are needed}

test model-3.4 {trace of the model testbench in femtoseconds} -body {
    lassign [model::read_trace [file join $cases model_trace.txt]] times inputs outputs
    list [llength $times] [format %.4e [lindex $times 1]] [lindex $inputs 2] [lindex $outputs 3]
} -result {5 1.0002e-09 2.500000000e-03 1.780000000e-03}

test model-3.5 {a bad trace line fails} -body {
    set dir [scratch_dir trace]
    spit [file join $dir trace.txt] "1 2 3\n4 5\n"
    model::read_trace [file join $dir trace.txt]
} -returnCodes error -match glob -result {*trace.txt: bad trace line '4 5'}

cleanupTests
