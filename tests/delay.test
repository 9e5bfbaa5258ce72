# ============================================================================
# delay.test    Group delay of ladders, an ideal line and synthetic data
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc transfer {deck port} {
    set dir [ngspice $deck]
    set drive [sparam::of_plot \
        [lindex [raw::read [file join $dir [file rootname $deck]_$port.raw]] 0] $port]
    set name [expr {$port == 1 ? "S21" : "S12"}]
    list [dict get $drive freq] [dict get $drive $name]
}

proc delay_ps {freqs tau f} {
    format %.4f [expr {[band::at $f $freqs $tau] * 1e12}]
}

# ----------------------------------------------------------------------------
# Ten-section LC ladder: N sqrt(LC) = 25 ps far below cut-off (127 GHz)
# ----------------------------------------------------------------------------

test delay-1.1 {ladder S21 delay is 25 ps within 1% at 1, 2 and 5 GHz} -body {
    lassign [transfer ladder.sp 1] freqs s21
    set tau [delay::group $freqs $s21]
    misses [lmap f {1e9 2e9 5e9} {delay_ps $freqs $tau $f}] {25.0 25.0 25.0} 0.25
} -result {}

test delay-1.2 {ladder with its ports swapped: S12 delay is the same positive 25 ps} -body {
    lassign [transfer ladder.sp 2] freqs s12
    set tau [delay::group $freqs $s12]
    misses [lmap f {1e9 2e9 5e9} {delay_ps $freqs $tau $f}] {25.0 25.0 25.0} 0.25
} -result {}

test delay-1.3 {ladder delay grows towards cut-off, as the analytic ladder's does} -body {
    lassign [transfer ladder.sp 1] freqs s21
    set tau [delay::group $freqs $s21]
    expr {[band::at 20e9 $freqs $tau] > [band::at 5e9 $freqs $tau]}
} -result 1

test delay-1.4 {S21 and S12 of the reciprocal ladder agree at every point} -body {
    lassign [transfer ladder.sp 1] freqs s21
    lassign [transfer ladder.sp 2] freqs s12
    set worst 0.0
    foreach a [delay::group $freqs $s21] b [delay::group $freqs $s12] {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    expr {$worst < 1e-16}
} -result 1

# ----------------------------------------------------------------------------
# Ideal matched line of 100 ps: exact at every frequency
# ----------------------------------------------------------------------------

test delay-2.1 {ideal line delay is 100 ps at every point, both directions} -body {
    set result {}
    foreach port {1 2} {
        lassign [transfer tline.sp $port] freqs transfer
        set worst 0.0
        foreach t [delay::group $freqs $transfer] {
            set worst [expr {max($worst, abs($t * 1e12 - 100.0))}]
        }
        lappend result [expr {$worst < 1e-6}]
    }
    set result
} -result {1 1}

test delay-2.2 {the ideal line's phase wraps many times over the sweep} -body {
    lassign [transfer tline.sp 1] freqs transfer
    set phase [sparam::unwrap [sparam::phase $transfer]]
    expr {([lindex $phase 0] - [lindex $phase end]) / (2.0 * $cx::pi) > 3.8}
} -result 1

# ----------------------------------------------------------------------------
# Synthetic transfers on an uneven grid
# ----------------------------------------------------------------------------

set grid {}
for {set f 14e9} {$f <= 30e9} {set f [expr {$f + 0.17e9 + 0.11e9 * ([llength $grid] % 3)}]} {
    lappend grid $f
}

test delay-3.1 {a delay of 37 ps is read as +37 ps, and an advance as -37 ps} -body {
    set late [lmap f $grid {cx::polar 0.8 [expr {-2.0 * $cx::pi * $f * 37e-12}]}]
    set early [lmap f $grid {cx::polar 0.8 [expr {2.0 * $cx::pi * $f * 37e-12}]}]
    list [lsort -unique [lmap t [delay::group $grid $late] {format %.6f [expr {$t * 1e12}]}]] \
         [lsort -unique [lmap t [delay::group $grid $early] {format %.6f [expr {$t * 1e12}]}]]
} -result {37.000000 -37.000000}

test delay-3.2 {a delay rising 2 ps across the band gives its mean and spread} -body {
    # phase -(w tau0 + k (w - wc)^2 / 2) has tau = tau0 + k (w - wc)
    set wc [expr {2.0 * $cx::pi * 22e9}]
    set k [expr {2e-12 / (2.0 * $cx::pi * 12e9)}]
    set uniform {}
    for {set i 0} {$i <= 16} {incr i} {
        lappend uniform [expr {14e9 + 1e9 * $i}]
    }
    set transfer [lmap f $uniform {
        set w [expr {2.0 * $cx::pi * $f}]
        cx::polar 1.0 [expr {-($w * 50e-12 + $k * ($w - $wc) ** 2 / 2.0)}]
    }]
    set tau [lmap t [delay::group $uniform $transfer] {expr {$t * 1e12}}]
    list [format %.6f [band::mean $uniform $tau 16e9 28e9]] \
         [format %.6f [band::pp $uniform $tau 16e9 28e9]] \
         [format %.6f [band::at 22e9 $uniform $tau]]
} -result {50.000000 2.000000 50.000000}

test delay-3.3 {ends use one-sided differences} -body {
    set transfer [lmap p {0.0 -1.0 -3.0} {cx::polar 1.0 $p}]
    set freqs [list 0.0 [expr {1.0 / (2.0 * $cx::pi)}] [expr {2.0 / (2.0 * $cx::pi)}]]
    lmap t [delay::group $freqs $transfer] {format %.3f $t}
} -result {1.000 1.500 2.000}

test delay-3.4 {frequencies that do not rise fail} -body {
    delay::group {1e9 3e9 2e9} {{1 0} {1 0} {1 0}}
} -returnCodes error -result {abscissae must rise, but 2e9 follows 3e9}

test delay-3.5 {a single point has no delay} -body {
    delay::group {1e9} {{1 0}}
} -returnCodes error -result {at least two points are needed, got 1}

test delay-3.6 {a transfer of another length fails} -body {
    delay::group {1e9 2e9 3e9} {{1 0} {1 0}}
} -returnCodes error -result {lists differ in length (3 and 2)}

cleanupTests
