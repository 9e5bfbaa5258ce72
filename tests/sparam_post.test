# ============================================================================
# sparam_post.test    Post script of the sparam bench on known data
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ----------------------------------------------------------------------------
# Synthetic states
# ----------------------------------------------------------------------------

# Each state has a delay tau0 + slope (f - 22 GHz) / 12 GHz, a straight |S21|
# in dB, an |S11| that rises and an |S22| that falls across the sweep, so
# each maximum sits on a different band edge and the sweep beyond the band
# holds larger values that must not count.
set tau0    {60.0 65.1 70.4 75.9 81.6 87.5 93.6 99.9}
set slope   {0.4 0.1 0.9 -0.2 0.4 1.3 0.0 0.7}
set gain    {-2.0 -2.5 -1.5 -3.0 -2.2 -1.0 -2.8 -1.9}
set match1  {-14.0 -15.0 -13.0 -16.0 -12.0 -17.0 -14.5 -13.5 -11.0}
set match2  {-16.0 -13.0 -15.0 -14.0 -17.0 -12.0 -15.5 -14.5 -9.0}

proc sweep {low high} {
    set freqs {}
    for {set i 0} {$low + 0.25e9 * $i <= $high + 1.0} {incr i} {
        lappend freqs [expr {$low + 0.25e9 * $i}]
    }
    return $freqs
}

# S21 with phase -(w tau0 + k (w - wc)^2 / 2), whose delay is tau0 + k (w - wc)
proc s21 {f state} {
    set w [expr {2.0 * $cx::pi * $f}]
    set wc [expr {2.0 * $cx::pi * 22e9}]
    if {$state eq "off"} {
        return [cx::polar [expr {10.0 ** ((-35.0 + 2.0 * ($f - 22e9) / 6e9) / 20.0)}] \
            [expr {-$w * 30e-12}]]
    }
    set tau [expr {[lindex $::tau0 $state] * 1e-12}]
    set k [expr {[lindex $::slope $state] * 1e-12 / (2.0 * $cx::pi * 12e9)}]
    set db [expr {[lindex $::gain $state] - 0.1 * ($f - 22e9) / 1e9}]
    cx::polar [expr {10.0 ** ($db / 20.0)}] [expr {-($w * $tau + $k * ($w - $wc) ** 2 / 2.0)}]
}

# Reverse transmission 0.5 dB lower and 1 ps later, so reading it as S21 shows
proc s12 {f state} {
    cx::mul [s21 $f $state] [cx::polar [expr {10.0 ** (-0.5 / 20.0)}] \
        [expr {-2.0 * $cx::pi * $f * 1e-12}]]
}

proc reflection {f level slope} {
    cx::polar [expr {10.0 ** (($level + $slope * 2.0 * ($f - 22e9) / 6e9) / 20.0)}] \
        [expr {0.5 + $f / 1e10}]
}

# Port voltages for a 1 V source: V_k = (1 + S_kk) / 2, V_j = S_jk / 2
proc write_state {dir state freqs} {
    set index [expr {$state eq "off" ? 8 : $state}]
    set forward1 {}; set forward2 {}; set reverse1 {}; set reverse2 {}
    foreach f $freqs {
        lappend forward1 [cx::scale [cx::add {1.0 0.0} [reflection $f [lindex $::match1 $index] 1.0]] 0.5]
        lappend forward2 [cx::scale [s21 $f $state] 0.5]
        lappend reverse2 [cx::scale [cx::add {1.0 0.0} [reflection $f [lindex $::match2 $index] -1.0]] 0.5]
        lappend reverse1 [cx::scale [s12 $f $state] 0.5]
    }
    set scale [lmap f $freqs {list $f 0.0}]
    set names {frequency v(p1) v(p2)}
    write_raw [file join $dir ac_${state}_1.raw] ascii [list [dict create plotname "AC Analysis" \
        complex 1 names $names columns [list $scale $forward1 $forward2]]]
    write_raw [file join $dir ac_${state}_2.raw] binary [list [dict create plotname "AC Analysis" \
        complex 1 names $names columns [list $scale $reverse1 $reverse2]]]
}

proc run_dir {{freqs ""}} {
    if {$freqs eq ""} {
        set freqs [sweep 10e9 34e9]
    }
    set dir [scratch_dir sparam]
    foreach state {0 1 2 3 4 5 6 7 off} {
        write_state $dir $state $freqs
    }
    return $dir
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test sparam_post-1.1 {every figure, in order and with its known value} -body {
    lassign [run_post sparam_post.tcl [run_dir]] code output errors
    set names [lmap line [split $output \n] {lindex $line 0}]
    set expected {}
    foreach {name count} {step_ps 7 rel_delay_pp_ps 7 s21_22g_db 8 s11_max_db 9 s22_max_db 9
                          off_s21_max_db 1} {
        lappend expected {*}[lrepeat $count $name]
    }
    list $code $errors [expr {$names eq $expected}]
} -result {0 {} 1}

test sparam_post-1.2 {delay steps are the differences of mean delays, later minus earlier} -body {
    lassign [run_post sparam_post.tcl [run_dir]] code output errors
    misses [figures $output step_ps] {5.1 5.3 5.5 5.7 5.9 6.1 6.3} 2e-4
} -result {}

test sparam_post-1.3 {flatness is the spread of each state's delay less state 0's} -body {
    lassign [run_post sparam_post.tcl [run_dir]] code output errors
    misses [figures $output rel_delay_pp_ps] {0.3 0.5 0.6 0.0 0.9 0.4 0.3} 2e-4
} -result {}

test sparam_post-1.4 {S21 at 22 GHz of each state, from the port 1 drive} -body {
    lassign [run_post sparam_post.tcl [run_dir]] code output errors
    misses [figures $output s21_22g_db] $gain 2e-4
} -result {}

test sparam_post-1.5 {S11 maxima sit on the upper band edge, S22 maxima on the lower} -body {
    lassign [run_post sparam_post.tcl [run_dir]] code output errors
    list [misses [figures $output s11_max_db] [lmap m $match1 {expr {$m + 2.0}}] 2e-4] \
         [misses [figures $output s22_max_db] [lmap m $match2 {expr {$m + 2.0}}] 2e-4] \
         [misses [figures $output off_s21_max_db] -33.0 2e-4]
} -result {{} {} {}}

test sparam_post-1.6 {the table holds every state and frequency} -body {
    set dir [run_dir]
    run_post sparam_post.tcl $dir
    set rows [split [string trim [slurp [file join $dir sparam.csv]]] \n]
    set row [lsearch -inline $rows "3,22.000000,*"]
    list [llength $rows] [lindex $rows 0] $row
} -result {874 state,freq_ghz,s21_db,delay_ps,s11_db,s22_db 3,22.000000,-3.0000,75.9000,-16.0000,-14.0000}

# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

test sparam_post-2.1 {a missing file fails and prints no figure} -body {
    set dir [run_dir]
    file delete [file join $dir ac_off_2.raw]
    lassign [run_post sparam_post.tcl $dir] code output errors
    list $code $output $errors
} -match glob -result {1 {} {Error: raw file */ac_off_2.raw does not exist}}

test sparam_post-2.2 {a truncated file fails} -body {
    set dir [run_dir]
    set path [file join $dir ac_4_2.raw]
    spit $path [string range [slurp $path] 0 end-20]
    lassign [run_post sparam_post.tcl $dir] code output errors
    list $code $output $errors
} -match glob -result {1 {} {Error: raw file */ac_4_2.raw, plot 1: truncated binary block, *}}

test sparam_post-2.3 {a file on another sweep fails} -body {
    set dir [run_dir]
    write_state $dir 5 [sweep 10e9 33e9]
    lassign [run_post sparam_post.tcl $dir] code output errors
    list $code $errors
} -result {1 {Error: ac_5_1.raw has 93 frequencies, ac_0_1.raw has 97}}

test sparam_post-2.4 {a sweep that stops short of the band fails} -body {
    lassign [run_post sparam_post.tcl [run_dir [sweep 17e9 34e9]]] code output errors
    list $code $errors
} -result {1 {Error: the sweep from 17000000000.0 to 34000000000.0 does not span the band 16e9 to 28e9}}

test sparam_post-2.5 {a file without v(p2) fails} -body {
    set dir [run_dir]
    set scale [lmap f [sweep 10e9 34e9] {list $f 0.0}]
    write_raw [file join $dir ac_2_1.raw] ascii [list [dict create plotname "AC Analysis" \
        complex 1 names {frequency v(p1)} columns [list $scale $scale]]]
    lassign [run_post sparam_post.tcl $dir] code output errors
    list $code $errors
} -match glob -result {1 {Error: */ac_2_1.raw: plot 'AC Analysis' holds no vector v(p2) (it holds frequency, v(p1))}}

test sparam_post-2.6 {an unset run folder fails} -body {
    lassign [run_post sparam_post.tcl ""] code output errors
    list $code $errors
} -result {1 {Error: SIGNOFF_DIR is not set}}

# ----------------------------------------------------------------------------
# Steps of the core configuration
# ----------------------------------------------------------------------------

test sparam_post-3.1 {steps mode prints the seven steps alone, later minus earlier} -body {
    lassign [run_post sparam_post.tcl [run_dir] steps] code output errors
    set names [lsort -unique [lmap line [split $output \n] {lindex $line 0}]]
    list $code $errors $names [misses [figures $output step_ps] {5.1 5.3 5.5 5.7 5.9 6.1 6.3} 2e-4]
} -result {0 {} step_ps {}}

test sparam_post-3.2 {steps mode reads port 1 of the eight states only} -body {
    set dir [run_dir]
    foreach path [glob -directory $dir ac_*_2.raw ac_off_*.raw] {
        file delete $path
    }
    lassign [run_post sparam_post.tcl $dir steps] code output errors
    list $code $errors [llength [figures $output step_ps]]
} -result {0 {} 7}

test sparam_post-3.3 {steps mode fails on a missing state} -body {
    set dir [run_dir]
    file delete [file join $dir ac_7_1.raw]
    lassign [run_post sparam_post.tcl $dir steps] code output errors
    list $code $output $errors
} -match glob -result {1 {} {Error: raw file */ac_7_1.raw does not exist}}

test sparam_post-3.4 {an unknown mode fails and prints no figure} -body {
    lassign [run_post sparam_post.tcl [run_dir] step] code output errors
    list $code $output $errors
} -result {1 {} {Error: unknown mode 'step', expected none or steps}}

cleanupTests
