# ============================================================================
# model.tcl    Parameters of the real-number model from transistor runs
# ============================================================================

namespace eval model {
    variable unset 1e9
}

# ----------------------------------------------------------------------------
# Deck output
# ----------------------------------------------------------------------------

# Lines "TAG NAME VALUE" that a deck echoes: a dict of NAME to VALUE. A value
# a failed measure left at the unset mark, or one that is not a number, is an
# error, as is a missing name.
proc model::tagged {text tag names} {
    variable unset
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp "^$tag\\s+(\\S+)\\s+(\\S+)\\s*$" $line -> name value]} {
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no '$tag $name' line"
        }
        set value [dict get $found $name]
        if {![regexp $raw::number $value]} {
            error "'$tag $name' is '$value', not a number"
        }
        if {abs($value) >= 0.5 * $unset} {
            error "'$tag $name' was not measured"
        }
    }
    return $found
}

# ngspice reports trouble in its log without an exit code, so the log is read
proc model::log_error {text} {
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|Fatal)\y} $line]
                || [string match "*simulation(s) aborted*" $line]
                || [string match "*Simulation interrupted*" $line]
                || [string match "*doAnalyses: *" $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# ----------------------------------------------------------------------------
# Burst and delay
# ----------------------------------------------------------------------------

# Spectrum magnitude squared of the Hann burst of the transient benches,
# A sin(2 pi f0 t) (1 - cos(2 pi t / T)) / 2 for 0 < t < T = cycles / f0, by
# direct quadrature at each frequency
proc model::burst_power {freqs carrier cycles {points 2000}} {
    set pi $cx::pi
    set length [expr {double($cycles) / $carrier}]
    set step [expr {$length / $points}]
    set samples {}
    for {set n 0} {$n < $points} {incr n} {
        set t [expr {($n + 0.5) * $step}]
        lappend samples $t [expr {sin(2.0 * $pi * $carrier * $t)
                                  * 0.5 * (1.0 - cos(2.0 * $pi * $t / $length))}]
    }
    set power {}
    foreach f $freqs {
        set w [expr {2.0 * $pi * $f}]
        set re 0.0
        set im 0.0
        foreach {t x} $samples {
            set re [expr {$re + $x * cos($w * $t)}]
            set im [expr {$im - $x * sin($w * $t)}]
        }
        lappend power [expr {($re * $re + $im * $im) * $step * $step}]
    }
    return $power
}

# Group delay weighted by the output's spectral energy, |S21|^2 |X|^2. The
# energy centroid of a burst moves by exactly this through a linear path, so
# it is the delay that the transient arrival measures.
proc model::weighted_delay {freqs transfer power} {
    num::CheckPair $freqs $transfer
    model::energy_weighted $freqs [lmap z $transfer {cx::abs $z}] \
        [delay::group $freqs $transfer] $power
}

# The same from gains and group delays already taken
proc model::energy_weighted {freqs gains delays power} {
    num::CheckPair $freqs $gains
    num::CheckPair $freqs $delays
    num::CheckPair $freqs $power
    set weights {}
    set moments {}
    foreach g $gains p $power t $delays {
        set weight [expr {$g * $g * $p}]
        lappend weights $weight
        lappend moments [expr {$weight * $t}]
    }
    set total [num::trapz $freqs $weights]
    if {$total <= 0.0} {
        error "no output energy within the sweep"
    }
    expr {[num::trapz $freqs $moments] / $total}
}

# ----------------------------------------------------------------------------
# Model trace
# ----------------------------------------------------------------------------

# Lines "TIME_FS RF_IN RF_OUT" of the model testbench: {times in out}, times
# in seconds
proc model::read_trace {path} {
    set text [run::slurp $path]
    set times {}
    set inputs {}
    set outputs {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 3
                || ![string is double -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]]
                || ![string is double -strict [lindex $line 2]]} {
            error "$path: bad trace line '$line'"
        }
        lassign $line t x y
        lappend times [expr {$t * 1e-15}]
        lappend inputs $x
        lappend outputs $y
    }
    if {[llength $times] < 2} {
        error "$path holds no trace"
    }
    return [list $times $inputs $outputs]
}
