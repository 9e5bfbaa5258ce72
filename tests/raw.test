# ============================================================================
# raw.test    ngspice raw file reader
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc pad_file {port format} {
    set dir [expr {$format eq "ascii" ? [ngspice pad.sp -ascii] : [ngspice pad.sp]}]
    file join $dir pad_$port.raw
}

# Copy of a case file cut or edited at test time
proc broken {path name edit} {
    set bytes [slurp $path]
    set copy [file join [scratch_dir broken] $name]
    spit $copy [uplevel 1 [list apply [list bytes $edit] $bytes]]
    return $copy
}

# ----------------------------------------------------------------------------
# Reading ngspice's own files
# ----------------------------------------------------------------------------

test raw-1.1 {ASCII AC file: names, flags and size} -body {
    set plot [lindex [raw::read [pad_file 1 ascii]] 0]
    list [dict get $plot plotname] [dict get $plot complex] [dict get $plot names] \
        [dict get $plot points]
} -result {{AC Analysis} 1 {frequency v(p1) v(p2)} 5}

test raw-1.2 {binary AC file: names, flags and size} -body {
    set plot [lindex [raw::read [pad_file 1 binary]] 0]
    list [dict get $plot plotname] [dict get $plot complex] [dict get $plot names] \
        [dict get $plot points]
} -result {{AC Analysis} 1 {frequency v(p1) v(p2)} 5}

test raw-1.3 {ASCII and binary copies agree to 15 digits} -body {
    set text [lindex [raw::read [pad_file 2 ascii]] 0]
    set binary [lindex [raw::read [pad_file 2 binary]] 0]
    set worst 0.0
    foreach name {frequency v(p1) v(p2)} {
        foreach a [raw::vector $text $name] b [raw::vector $binary $name] {
            foreach x $a y $b {
                set worst [expr {max($worst, abs($x - $y) / max(abs($y), 1e-30))}]
            }
        }
    }
    expr {$worst < 1e-13}
} -result 1

test raw-1.4 {known node voltages of the pad, port 1 driven} -body {
    set plot [lindex [raw::read [pad_file 1 binary]] 0]
    list [raw::real $plot frequency] \
        [lmap v [raw::vector $plot v(p1)] {format %.6f [lindex $v 0]}] \
        [lmap v [raw::vector $plot v(p2)] {format %.6f [lindex $v 0]}]
} -result {{1000000000.0 2000000000.0 3000000000.0 4000000000.0 5000000000.0}\
    {0.714286 0.714286 0.714286 0.714286 0.714286}\
    {0.142857 0.142857 0.142857 0.142857 0.142857}}

foreach format {ascii binary} {
    test raw-2.1-$format "several plots in one $format file, in order" -body {
        set options [expr {$format eq "ascii" ? {-ascii -raw multi.raw} : {-raw multi.raw}}]
        set plots [raw::read [file join [ngspice multi.sp {*}$options] multi.raw]]
        lmap plot $plots {list [dict get $plot plotname] [dict get $plot complex] \
            [expr {[dict get $plot points] > 200 ? "many" : [dict get $plot points]}]}
    } -result {{{AC Analysis} 1 11} {{Operating Point} 0 1} {{Transient Analysis} 0 many}}

    test raw-2.2-$format "each plot of a $format file holds its own values" -body {
        set options [expr {$format eq "ascii" ? {-ascii -raw multi.raw} : {-raw multi.raw}}]
        set plots [raw::read [file join [ngspice multi.sp {*}$options] multi.raw]]
        set op [raw::find $plots "Operating*"]
        set ac [raw::find $plots "AC*"]
        set tran [raw::find $plots "Transient*"]
        set ratio [lmap s [raw::vector $tran v(s)] p [raw::vector $tran v(p1)] {
            format %.6f [expr {$p / $s}]
        }]
        list [format %.6f [raw::vector $op v(p1)]] \
            [format %.6f [lindex [raw::vector $ac v(p1)] 4 0]] \
            [lsort -unique $ratio] [format %.3e [lindex [raw::vector $tran time] end]]
    } -result {0.600000 0.750000 0.750000 2.000e-09}
}

test raw-3.1 {a vector that is not there fails and names those that are} -body {
    raw::vector [lindex [raw::read [pad_file 1 binary]] 0] v(p3)
} -returnCodes error -result {plot 'AC Analysis' holds no vector v(p3) (it holds frequency, v(p1), v(p2))}

test raw-3.2 {a plot that is not there fails} -body {
    raw::find [raw::read [pad_file 1 binary]] "Transient*"
} -returnCodes error -result {no plot matches 'Transient*' (plots: AC Analysis)}

test raw-3.3 {names match without regard to case} -body {
    llength [raw::vector [lindex [raw::read [pad_file 1 binary]] 0] V(P2)]
} -result 5

# ----------------------------------------------------------------------------
# Missing and truncated files
# ----------------------------------------------------------------------------

test raw-4.1 {a missing file fails} -body {
    raw::read [file join [scratch_dir missing] nothing.raw]
} -returnCodes error -match glob -result {raw file */nothing.raw does not exist}

test raw-4.2 {an empty file fails} -body {
    raw::read [broken [pad_file 1 ascii] empty.raw {return ""}]
} -returnCodes error -match glob -result {raw file */empty.raw holds no plot}

test raw-4.3 {ASCII file cut in the middle of its points fails} -body {
    raw::read [broken [pad_file 1 ascii] cut.raw {
        string range $bytes 0 [expr {[string first " 3\t" $bytes] + 10}]
    }]
} -returnCodes error -match glob -result {raw file */cut.raw, plot 1: truncated, 3 of 5 points}

test raw-4.4 {ASCII file that lost its last line fails} -body {
    raw::read [broken [pad_file 1 ascii] cut.raw {
        string range $bytes 0 [string last "\n\t" $bytes]
    }]
} -returnCodes error -match glob -result {*plot 1: truncated, 4 of 5 points}

test raw-4.5 {binary file short by one byte fails} -body {
    raw::read [broken [pad_file 1 binary] cut.raw {string range $bytes 0 end-1}]
} -returnCodes error -match glob -result {*plot 1: truncated binary block, 239 of 240 bytes (4 of 5 points)}

test raw-4.6 {binary file cut after its header fails} -body {
    raw::read [broken [pad_file 1 binary] cut.raw {
        string range $bytes 0 [expr {[string first "Binary:\n" $bytes] + 7}]
    }]
} -returnCodes error -match glob -result {*plot 1: truncated binary block, 0 of 240 bytes (0 of 5 points)}

test raw-4.7 {file without a Values section fails} -body {
    raw::read [broken [pad_file 1 ascii] cut.raw {
        string range $bytes 0 [expr {[string first "Values:" $bytes] - 1}]
    }]
} -returnCodes error -match glob -result {*plot 1: truncated, the header has no 'Values:' or 'Binary:' section}

test raw-4.8 {file without a Binary section fails} -body {
    raw::read [broken [pad_file 1 binary] cut.raw {
        string range $bytes 0 [expr {[string first "Binary:" $bytes] - 1}]
    }]
} -returnCodes error -match glob -result {*plot 1: truncated, the header has no 'Values:' or 'Binary:' section}

test raw-4.9 {second plot of a binary file cut short fails and names the plot} -body {
    raw::read [broken [file join [ngspice multi.sp -raw multi.raw] multi.raw] cut.raw {
        string range $bytes 0 end-100
    }]
} -returnCodes error -match glob -result {*plot 3: truncated binary block, * bytes (* points)}

test raw-4.10 {file cut within the list of variables fails} -body {
    raw::read [broken [pad_file 1 ascii] cut.raw {
        string range $bytes 0 [expr {[string first "v(p1)" $bytes] + 6}]
    }]
} -returnCodes error -match glob -result {*plot 1: truncated in the list of variables}

# ----------------------------------------------------------------------------
# Garbled files
# ----------------------------------------------------------------------------

test raw-5.1 {a garbled point count fails} -body {
    raw::read [broken [pad_file 1 ascii] bad.raw {
        regsub {No. Points: 5} $bytes {No. Points: 5x} 
    }]
} -returnCodes error -match glob -result {*plot 1: garbled header, 'No. Points' is '5x'}

test raw-5.2 {an unknown flag fails} -body {
    raw::read [broken [pad_file 1 binary] bad.raw {
        regsub {Flags: complex} $bytes {Flags: compelx}
    }]
} -returnCodes error -match glob -result {*plot 1: garbled header, unknown flag 'compelx'}

test raw-5.3 {a line that is no header line fails} -body {
    raw::read [broken [pad_file 1 ascii] bad.raw {
        regsub {Plotname:} $bytes {Plotname AC}
    }]
} -returnCodes error -match glob -result {*plot 1: garbled header line 'Plotname AC AC Analysis'}

test raw-5.4 {a misnumbered variable fails} -body {
    raw::read [broken [pad_file 1 ascii] bad.raw {
        regsub {\t2\tv\(p2\)} $bytes "\t1\tv(p2)"
    }]
} -returnCodes error -match glob -result {*plot 1: garbled variable line 3 '*v(p2)*voltage'}

test raw-5.5 {a garbled number fails} -body {
    raw::read [broken [pad_file 1 ascii] bad.raw {
        set at [string first "\t" $bytes [string first " 2\t" $bytes]]
        string replace $bytes [expr {$at + 3}] [expr {$at + 3}] x
    }]
} -returnCodes error -match glob -result {*plot 1: garbled number '3.x00000000000000e+09' at point 2}

test raw-5.6 {a complex value without its imaginary part fails} -body {
    raw::read [broken [pad_file 1 ascii] bad.raw {
        regsub {(\n 1\t[^,]*),[^\n]*} $bytes {\1}
    }]
} -returnCodes error -match glob -result {*plot 1: garbled complex number '2.000000000000000e+09' at point 1}

test raw-5.7 {a value that is not finite fails} -body {
    raw::read [broken [pad_file 1 ascii] bad.raw {
        regsub {(\n 4\t[^,]*),[^\n]*} $bytes {\1,nan}
    }]
} -returnCodes error -match glob -result {*plot 1: garbled number 'nan' at point 4}

test raw-5.8 {a NaN in a binary block fails} -body {
    raw::read [broken [pad_file 1 binary] bad.raw {
        string replace $bytes end-7 end [binary format q NaN]
    }]
} -returnCodes error -match glob -result {*plot 1: garbled number 'NaN' in the binary block}

test raw-5.9 {ASCII values beyond the point count fail} -body {
    raw::read [broken [pad_file 1 ascii] bad.raw {
        regsub {No. Points: 5} $bytes {No. Points: 4}
    }]
} -returnCodes error -match glob -result {*plot 1: garbled values, more than the 4 points of the header}

test raw-5.10 {bytes beyond a binary block fail} -body {
    raw::read [broken [pad_file 1 binary] bad.raw {
        regsub {No. Points: 5} $bytes {No. Points: 4}
    }]
} -returnCodes error -match glob -result {*plot 1: garbled, 48 bytes after the binary block of 4 points}

test raw-5.11 {a misnumbered point fails} -body {
    raw::read [broken [pad_file 1 ascii] bad.raw {
        regsub {\n 3\t} $bytes "\n 7\t"
    }]
} -returnCodes error -match glob -result {*plot 1: garbled values, point 3 is numbered '7'}

test raw-5.12 {a header without its point count fails} -body {
    raw::read [broken [pad_file 1 ascii] bad.raw {
        regsub {No. Points: 5\n} $bytes {}
    }]
} -returnCodes error -match glob -result {*plot 1: garbled header, 'No. Points' is missing}

cleanupTests
