# ============================================================================
# sparam.test    Complex helpers, S-parameters and band figures
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc rounded {values {digits 6}} {
    lmap value $values {
        if {[llength $value] == 2} {
            list [format %.${digits}f [lindex $value 0]] [format %.${digits}f [lindex $value 1]]
        } else {
            format %.${digits}f $value
        }
    }
}

proc pad {port} {
    set dir [ngspice pad.sp]
    sparam::of_plot [lindex [raw::read [file join $dir pad_$port.raw]] 0] $port
}

# ----------------------------------------------------------------------------
# Complex helpers
# ----------------------------------------------------------------------------

test cx-1.1 {product and quotient} -body {
    rounded [list [cx::mul {1 2} {3 -4}] [cx::div {11 2} {3 -4}]]
} -result {{11.000000 2.000000} {1.000000 2.000000}}

test cx-1.2 {magnitude, angle and dB} -body {
    rounded [list [cx::abs {3 -4}] [cx::arg {0 -2}] [cx::db {0.5 0}] [cx::db {0 -0.1}]]
} -result {5.000000 -1.570796 -6.020600 -20.000000}

test cx-1.3 {division by zero fails} -body {
    cx::div {1 0} {0 0}
} -returnCodes error -result {complex division by zero}

test cx-1.4 {zero has no dB value} -body {
    cx::db {0 0}
} -returnCodes error -result {zero magnitude has no value in dB}

# ----------------------------------------------------------------------------
# S-parameters of a resistive L-pad from ngspice
# ----------------------------------------------------------------------------

# 100 ohm series then 50 ohm shunt: unequal ends, so a swapped port, a
# missing factor 2 or a wrong sign in S_kk = 2 V_k / Vs - 1 shows
test sparam-1.1 {pad driven at port 1: S11 = 3/7, S21 = 2/7} -body {
    set drive [pad 1]
    list [lsort -unique [rounded [dict get $drive S11]]] \
         [lsort -unique [rounded [dict get $drive S21]]]
} -result {{{0.428571 0.000000}} {{0.285714 0.000000}}}

test sparam-1.2 {pad driven at port 2: S22 = -1/7, S12 = 2/7} -body {
    set drive [pad 2]
    list [lsort -unique [rounded [dict get $drive S22]]] \
         [lsort -unique [rounded [dict get $drive S12]]]
} -result {{{-0.142857 0.000000}} {{0.285714 0.000000}}}

test sparam-1.3 {pad in dB} -body {
    rounded [list [lindex [sparam::db [dict get [pad 1] S11]] 0] \
                  [lindex [sparam::db [dict get [pad 1] S21]] 0] \
                  [lindex [sparam::db [dict get [pad 2] S22]] 0]] 4
} -result {-7.3595 -10.8814 -16.9020}

test sparam-1.4 {node voltages are taken against the source's own amplitude} -body {
    rounded [concat [sparam::reflection {{1.0 0.0}} 2.0] [sparam::transmission {{0.3 -0.4}} 2.0]]
} -result {{0.000000 0.000000} {0.300000 -0.400000}}

test sparam-1.5 {a real plot is refused} -body {
    set dir [ngspice multi.sp -raw multi.raw]
    sparam::of_plot [raw::find [raw::read [file join $dir multi.raw]] "Transient*"] 1
} -returnCodes error -result {plot 'Transient Analysis' is real, an AC plot is complex}

test sparam-1.6 {only ports 1 and 2 exist} -body {
    sparam::of_plot [lindex [raw::read [file join [ngspice pad.sp] pad_1.raw]] 0] 3
} -returnCodes error -result {port must be 1 or 2, got '3'}

# ----------------------------------------------------------------------------
# Phase
# ----------------------------------------------------------------------------

test phase-1.1 {unwrapping a falling phase over several turns} -body {
    set wrapped {}
    set true {}
    for {set i 0} {$i < 60} {incr i} {
        set angle [expr {-0.9 * $i}]
        lappend true $angle
        lappend wrapped [cx::arg [cx::polar 1.0 $angle]]
    }
    set worst 0.0
    foreach a [sparam::unwrap $wrapped] b $true {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    list [expr {$worst < 1e-12}] [expr {[lindex $wrapped end] > -$cx::pi}]
} -result {1 1}

test phase-1.2 {unwrapping a rising phase keeps its first value} -body {
    set wrapped [lmap i {0 1 2 3 4 5 6 7 8} {cx::arg [cx::polar 1.0 [expr {3.0 + 1.1 * $i}]]}]
    rounded [sparam::unwrap $wrapped] 4
} -result {3.0000 4.1000 5.2000 6.3000 7.4000 8.5000 9.6000 10.7000 11.8000}

test phase-1.3 {degrees} -body {
    rounded [sparam::degrees [list $cx::pi [expr {-$cx::pi / 2}]]] 3
} -result {180.000 -90.000}

# ----------------------------------------------------------------------------
# Band figures
# ----------------------------------------------------------------------------

# Sweep of 10 to 34 GHz on an uneven grid that holds both band edges
set sweep {10e9 12e9 15e9 16e9 16.5e9 18e9 21e9 22.5e9 25e9 27e9 28e9 30e9 34e9}

test band-1.1 {maximum in the band ignores larger values outside it, low edge} -body {
    set values [lmap f $sweep {expr {-($f - 14e9) * 1e-9}}]
    band::max $sweep $values 16e9 28e9
} -result -2.0

test band-1.2 {maximum in the band ignores larger values outside it, high edge} -body {
    set values [lmap f $sweep {expr {($f - 30e9) * 1e-9}}]
    band::max $sweep $values 16e9 28e9
} -result -2.0

test band-1.3 {minimum, in both orders} -body {
    list [band::min $sweep [lmap f $sweep {expr {($f - 14e9) * 1e-9}}] 16e9 28e9] \
         [band::min $sweep [lmap f $sweep {expr {-($f - 30e9) * 1e-9}}] 16e9 28e9]
} -result {2.0 2.0}

test band-1.4 {peak-to-peak spans the band only} -body {
    set values [lmap f $sweep {expr {abs($f - 21e9) * 1e-9}}]
    band::pp $sweep $values 16e9 28e9
} -result 7.0

test band-1.5 {mean of a straight line on an uneven grid is its middle value} -body {
    set values [lmap f $sweep {expr {50.0 + 2.0 * ($f - 10e9) * 1e-9}}]
    format %.9f [band::mean $sweep $values 16e9 28e9]
} -result 74.000000000

test band-1.6 {mean weights each point by its span} -body {
    set values [lmap f $sweep {expr {$f < 17e9 ? 10.0 : 0.0}}]
    format %.6f [band::mean $sweep $values 16e9 28e9]
} -result 1.041667

test band-1.7 {value at 22 GHz interpolates between its neighbours} -body {
    set values [lmap f $sweep {expr {$f < 22e9 ? 1.0 : 4.0}}]
    band::at 22e9 $sweep $values
} -result 3.0

test band-1.8 {value outside the sweep fails} -body {
    band::at 35e9 $sweep [lmap f $sweep {expr {1.0}}]
} -returnCodes error -result {35e9 lies outside the data (10e9 to 34e9)}

test band-1.9 {a sweep that stops short of the band fails} -body {
    band::max [lrange $sweep 0 9] [lrange $sweep 0 9] 16e9 28e9
} -returnCodes error -result {the sweep from 10e9 to 27e9 does not span the band 16e9 to 28e9}

test band-1.10 {a sweep that does not rise fails} -body {
    band::max {16e9 20e9 20e9 28e9} {1 2 3 4} 16e9 28e9
} -returnCodes error -result {abscissae must rise, but 20e9 follows 20e9}

test band-1.11 {lists of unequal length fail} -body {
    band::pp $sweep {1 2 3} 16e9 28e9
} -returnCodes error -result {lists differ in length (13 and 3)}

cleanupTests
