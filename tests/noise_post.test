# ============================================================================
# noise_post.test    Post script of the noise bench on resistive pads
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Fresh copy of the pads' raw files, so a test may spoil its own
proc pads_dir {} {
    set source [ngspice noise_pads.sp]
    set dir [scratch_dir noise]
    foreach path [glob -directory $source noise_*.raw] {
        file copy $path $dir
    }
    return $dir
}

# 10 log10 of 1 + k/2
set expected {0.0 1.7609 3.0103 3.9794 4.7712 5.4407 6.0206 6.5321}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test noise_post-1.1 {noise figure of each pad at 22 GHz, in state order} -body {
    lassign [run_post noise_post.tcl [pads_dir]] code output errors
    list $code $errors [misses [figures $output nf_22g_db] $expected 2e-3]
} -result {0 {} {}}

test noise_post-1.2 {the table holds every state and frequency of the band} -body {
    set dir [pads_dir]
    run_post noise_post.tcl $dir
    set rows [split [string trim [slurp [file join $dir noise.csv]]] \n]
    lassign [split [lsearch -inline $rows "5,22.000000,*"] ,] state freq nf
    list [llength $rows] [lindex $rows 0] [near $nf 5.4407 2e-3]
} -result {201 state,freq_ghz,nf_db 1}

# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

test noise_post-2.1 {a missing state fails and prints no figure} -body {
    set dir [pads_dir]
    file delete [file join $dir noise_6.raw]
    lassign [run_post noise_post.tcl $dir] code output errors
    list $code $output $errors
} -match glob -result {1 {} {Error: raw file */noise_6.raw does not exist}}

test noise_post-2.2 {a zero noise density fails} -body {
    set dir [pads_dir]
    set freqs {16e9 22e9 28e9}
    write_raw [file join $dir noise_2.raw] binary [list [dict create \
        plotname "Noise Spectral Density Curves" complex 0 \
        names {frequency inoise_spectrum onoise_spectrum} \
        columns [list $freqs {1e-9 0.0 1e-9} {1e-9 1e-9 1e-9}]]]
    lassign [run_post noise_post.tcl $dir] code output errors
    list $code $output $errors
} -match glob -result {1 {} {Error: */noise_2.raw: input noise density 0.0 is not a positive number}}

test noise_post-2.3 {a sweep that stops short of the band fails} -body {
    set dir [pads_dir]
    write_raw [file join $dir noise_4.raw] ascii [list [dict create \
        plotname "Noise Spectral Density Curves" complex 0 \
        names {frequency inoise_spectrum onoise_spectrum} \
        columns [list {16e9 22e9 26e9} {1e-9 1e-9 1e-9} {1e-9 1e-9 1e-9}]]]
    lassign [run_post noise_post.tcl $dir] code output errors
    list $code $errors
} -match glob -result {1 {Error: the sweep from * does not span the band 16e9 to 28e9}}

cleanupTests
