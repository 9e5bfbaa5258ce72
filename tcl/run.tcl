# ============================================================================
# run.tcl    Run folder, settings and whole-file text
# ============================================================================

namespace eval run {}

# A setting that signoff passes in the environment, such as SIGNOFF_DIR
proc run::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc run::dir {} {
    run::setting SIGNOFF_DIR
}

proc run::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc run::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
