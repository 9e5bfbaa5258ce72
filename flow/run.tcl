# ============================================================================
# run.tcl    Runs the stock OpenROAD flow on ttd_ctrl and prints its figures
# ============================================================================

package require Tcl 8.6
package require json

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "Error: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
    fail "FLOW_HOME is not set"
}
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file join $::env(SIGNOFF_DIR) flow]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work

# OR_SEED is the flow's only seed, so it is fixed.
set command [list make -C $work -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] PROJECT_ROOT=$root \
    WORK_HOME=$work FLOW_HOME=$::env(FLOW_HOME) NUM_CORES=2 OR_SEED=1]
if {[catch {exec {*}$command > [file join $work flow.log] 2>@1}]} {
    fail "the flow stopped, see [file join $work flow.log]"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc metrics {work stage} {
    set path [file join $work logs ihp-sg13g2 ttd_ctrl base $stage.json]
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} result]} {
        fail "$path: $result"
    }
    return $result
}

proc figure {metrics key} {
    if {![dict exists $metrics $key]} {
        fail "no $key in the flow's metrics"
    }
    set value [dict get $metrics $key]
    if {![string is double -strict $value]} {
        fail "$key reads '$value', not a number"
    }
    return $value
}

set route  [metrics $work 5_2_route]
set finish [metrics $work 6_report]

# The flow loads the slow and fast libraries as two corners, and its worst
# slack is taken over both.
puts "route_violations = [figure $route detailedroute__route__drc_errors]"
puts "setup_slack_ns = [figure $finish finish__timing__setup__ws]"
puts "hold_slack_ns = [figure $finish finish__timing__hold__ws]"
