# ============================================================================
# noise_post.tcl    Noise figure of each state from the noise bench
# ============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set band_low    16e9
set band_high   28e9
set spot_freq   22e9
set states      {0 1 2 3 4 5 6 7}
set boltzmann   1.380649e-23
set t0          290.0
set r_source    50.0

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# Frequencies and input-referred noise (V/sqrt(Hz)) of one state
proc load_state {state} {
    set path [file join [run::dir] noise_$state.raw]
    set plot [raw::find [raw::read $path] "*noise spectral density*"]
    set freqs [raw::real $plot frequency]
    set density [raw::real $plot inoise_spectrum]
    foreach value $density {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "$path: input noise density $value is not a positive number"
        }
    }
    return [list $freqs $density]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc main {} {
    global states band_low band_high spot_freq boltzmann t0 r_source

    set reference [expr {4.0 * $boltzmann * $t0 * $r_source}]
    set figures {}
    set rows [list "state,freq_ghz,nf_db"]
    foreach state $states {
        lassign [load_state $state] freqs density
        lassign [band::pick $freqs $density $band_low $band_high] inside_freqs inside_density
        set nf [lmap v $inside_density {expr {10.0 * log10($v * $v / $reference)}}]
        lappend figures [format "nf_22g_db = %.4f" [band::at $spot_freq $inside_freqs $nf]]
        foreach f $inside_freqs value $nf {
            lappend rows [format "%s,%.6f,%.4f" $state [expr {$f * 1e-9}] $value]
        }
    }

    run::spit [file join [run::dir] noise.csv] [join $rows \n]\n

    puts [join $figures \n]
}

if {[catch main message]} {
    puts stderr "Error: $message"
    exit 1
}
