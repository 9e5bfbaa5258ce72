# ============================================================================
# compress.test    Fundamental amplitude and input 1 dB compression
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set carrier 22e9
set period [expr {1.0 / $carrier}]
set times [uneven_grid 0.0 [expr {30 * $period}] 1e-12]

# Sine of amplitude A with a DC level, a third harmonic and a start-up
# transient that dies out within the first ten periods
proc tone {times amplitude {offset 0.0} {harmonic 0.0} {kick 0.0}} {
    set w [expr {2.0 * $cx::pi * $::carrier}]
    lmap t $times {
        expr {$offset + $amplitude * sin($w * $t + 0.7) + $harmonic * sin(3.0 * $w * $t)
              + $kick * exp(-$t / (1.5 * $::period))}
    }
}

# ----------------------------------------------------------------------------
# Fundamental
# ----------------------------------------------------------------------------

test fundamental-1.1 {amplitude of a clean sine on an uneven grid} -body {
    format %.4f [compress::fundamental $times [tone $times 0.37] $carrier 20]
} -result 0.3700

test fundamental-1.2 {DC, a third harmonic and an early transient are rejected} -body {
    set values [tone $times 0.37 0.9 0.12 0.8]
    format %.4f [compress::fundamental $times $values $carrier 20]
} -result 0.3700

test fundamental-1.3 {a millivolt tone on a 1.2 V level} -body {
    format %.6f [compress::fundamental $times [tone $times 1e-3 1.2] $carrier 20]
} -result 0.001000

test fundamental-1.4 {the early transient counts when the window reaches it} -body {
    set values [tone $times 0.37 0.9 0.12 0.8]
    expr {abs([compress::fundamental $times $values $carrier 30] - 0.37) > 1e-3}
} -result 1

test fundamental-1.5 {a tone at another frequency is not the fundamental} -body {
    set w [expr {2.0 * $cx::pi * 2.0 * $carrier}]
    set values [lmap t $times {expr {0.5 * sin($w * $t)}}]
    format %.4f [compress::fundamental $times $values $carrier 20]
} -result 0.0000

test fundamental-1.6 {a record shorter than the periods asked for fails} -body {
    compress::fundamental $times [tone $times 0.37] $carrier 31
} -returnCodes error -match glob -result {the record (0.0 to *) is shorter than 31 periods of 22e9 Hz}

test fundamental-1.7 {periods must be whole} -body {
    compress::fundamental $times [tone $times 0.37] $carrier 2.5
} -returnCodes error -result {periods must be a positive whole number, got '2.5'}

# ----------------------------------------------------------------------------
# Compression point
# ----------------------------------------------------------------------------

# Soft limiter: gain = G0 - 10 log10(1 + 10^((Pin - Pc)/10)), so the gain
# falls 1 dB below its value at the lowest input where
# Pin = Pc + 10 log10(10^((1 + d)/10) - 1), d being the loss at the lowest input
proc limiter {inputs g0 knee} {
    lmap pin $inputs {expr {$pin + $g0 - 10.0 * log10(1.0 + 10.0 ** (($pin - $knee) / 10.0))}}
}

proc analytic_p1db {lowest knee} {
    set d [expr {10.0 * log10(1.0 + 10.0 ** (($lowest - $knee) / 10.0))}]
    expr {$knee + 10.0 * log10(10.0 ** ((1.0 + $d) / 10.0) - 1.0)}
}

set levels {}
for {set pin -45.0} {$pin <= -5.0} {set pin [expr {$pin + 0.25}]} {
    lappend levels $pin
}

test p1db-1.1 {soft limiter: 1 dB point within 0.01 dB of the analytic one} -body {
    set found [compress::p1db $levels [limiter $levels 2.0 -20.0]]
    near $found [analytic_p1db -45.0 -20.0] 0.01
} -result 1

test p1db-1.2 {the analytic point counts the loss already present at the lowest input} -body {
    format %.2f [analytic_p1db -45.0 -20.0]
} -result -25.80

test p1db-1.3 {levels given from the top down give the same point} -body {
    set down [lreverse $levels]
    set found [compress::p1db $down [limiter $down 2.0 -20.0]]
    near $found [analytic_p1db -45.0 -20.0] 0.01
} -result 1

test p1db-1.4 {straight-line compression is interpolated exactly between levels} -body {
    # flat 3 dB up to -30 dBm, then 0.5 dB less per dB: 1 dB down at -28 dBm
    set inputs {-40 -35 -30 -25 -20}
    set outputs [lmap pin $inputs {expr {$pin + 3.0 - ($pin > -30 ? 0.5 * ($pin + 30) : 0.0)}}]
    format %.6f [compress::p1db $inputs $outputs]
} -result -28.000000

test p1db-1.5 {gain is taken at the lowest input even after an expansion} -body {
    set inputs {-40 -35 -30 -25 -20}
    set outputs [lmap pin $inputs gain {3.0 3.4 3.8 2.5 1.5} {expr {$pin + $gain}}]
    format %.6f [compress::p1db $inputs $outputs]
} -result -22.500000

test p1db-1.6 {an amplifier that never compresses fails} -body {
    set inputs {-40 -35 -30 -25 -20}
    compress::p1db $inputs [lmap pin $inputs {expr {$pin + 3.0 - 0.1 * ($pin + 40) / 5}}]
} -returnCodes error -result {gain never falls 1 dB below its small-signal 3.000 dB (lowest 2.600 dB, inputs up to -20.000 dBm)}

test p1db-1.7 {a repeated input level fails} -body {
    compress::p1db {-40 -30 -30 -20} {-37 -27 -27 -19}
} -returnCodes error -result {abscissae must rise, but -30 follows -30}

test dbm-1.1 {1 mW is 0 dBm and 2 mW is 3.01 dBm} -body {
    list [format %.3f [compress::dbm 1e-3]] [format %.3f [compress::dbm 2e-3]]
} -result {0.000 3.010}

test dbm-1.2 {no power has no dBm value} -body {
    compress::dbm 0.0
} -returnCodes error -result {power must be positive, got 0.0 W}

cleanupTests
