# ============================================================================
# raw.tcl    Reader for ngspice raw files, ASCII and binary
# ============================================================================

namespace eval raw {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# ----------------------------------------------------------------------------
# Whole file
# ----------------------------------------------------------------------------

# Returns a list of plots. Each plot is a dict with the keys title, date,
# plotname, flags, complex, names, points and columns (a dict from vector
# name to its values; a complex value is a list {re im}).
proc raw::read {path} {
    if {![file exists $path]} {
        error "raw file $path does not exist"
    }
    if {![file isfile $path]} {
        error "raw file $path is not a regular file"
    }
    set channel [open $path rb]
    set bytes [::read $channel]
    close $channel

    # Text ops on the byte array would convert it back and forth, so they get a copy
    set text [encoding convertfrom iso8859-1 $bytes]

    set plots {}
    set at 0
    set size [string length $text]
    while {1} {
        set at [SkipSpace $text $at]
        if {$at >= $size} {
            break
        }
        set where "raw file $path, plot [expr {[llength $plots] + 1}]"
        lassign [Header $text $at $where] plot at
        if {[dict get $plot format] eq "binary"} {
            lassign [BinaryValues $bytes $text $at $plot $where] columns at
        } else {
            lassign [AsciiValues $text $at $plot $where] columns at
        }
        dict set plot columns $columns
        dict unset plot format
        lappend plots $plot
    }
    if {[llength $plots] == 0} {
        error "raw file $path holds no plot"
    }
    return $plots
}

# ----------------------------------------------------------------------------
# Access
# ----------------------------------------------------------------------------

# The one plot whose name matches a glob pattern, case ignored
proc raw::find {plots pattern} {
    set found {}
    set names {}
    foreach plot $plots {
        lappend names [dict get $plot plotname]
        if {[string match -nocase $pattern [dict get $plot plotname]]} {
            lappend found $plot
        }
    }
    if {[llength $found] == 0} {
        error "no plot matches '$pattern' (plots: [join $names {, }])"
    }
    if {[llength $found] > 1} {
        error "[llength $found] plots match '$pattern', expected one"
    }
    return [lindex $found 0]
}

# Values of one vector; an exact name wins over a case-blind match
proc raw::vector {plot name} {
    set columns [dict get $plot columns]
    if {[dict exists $columns $name]} {
        return [dict get $columns $name]
    }
    foreach key [dict keys $columns] {
        if {[string equal -nocase $key $name]} {
            return [dict get $columns $key]
        }
    }
    error "plot '[dict get $plot plotname]' holds no vector $name\
        (it holds [join [dict get $plot names] {, }])"
}

# Real parts of a vector, for the scale of an AC plot
proc raw::real {plot name} {
    set values [vector $plot $name]
    if {![dict get $plot complex]} {
        return $values
    }
    set reals {}
    foreach value $values {
        lappend reals [lindex $value 0]
    }
    return $reals
}

# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

proc raw::SkipSpace {text at} {
    set size [string length $text]
    while {$at < $size && [string is space [string index $text $at]]} {
        incr at
    }
    return $at
}

# One text line from offset at: {line next}
proc raw::Line {text at} {
    set end [string first "\n" $text $at]
    if {$end < 0} {
        set end [string length $text]
    }
    set line [string trimright [string range $text $at [expr {$end - 1}]] "\r"]
    return [list $line [expr {$end + 1}]]
}

proc raw::Count {text what where} {
    set text [string trim $text]
    if {![string is digit -strict $text] || $text < 1} {
        error "$where: garbled header, '$what' is '$text'"
    }
    return [scan $text %d]
}

proc raw::Header {text at where} {
    set size [string length $text]
    set plot [dict create title "" date "" plotname "" flags {}]
    set variables -1
    set points -1
    set names {}
    set format ""

    while {$format eq ""} {
        if {$at >= $size} {
            error "$where: truncated, the header has no 'Values:' or 'Binary:' section"
        }
        lassign [Line $text $at] line at
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z. ]+):[ \t]*(.*)$} $line -> key value]} {
            error "$where: garbled header line '[Shorten $line]'"
        }
        switch -- [string tolower $key] {
            title      { dict set plot title $value }
            date       { dict set plot date $value }
            plotname   { dict set plot plotname $value }
            command    -
            option     -
            dimensions {}
            flags {
                foreach flag [regexp -all -inline {\S+} $value] {
                    if {[string tolower $flag] ni {real complex padded unpadded}} {
                        error "$where: garbled header, unknown flag '$flag'"
                    }
                }
                dict set plot flags [string tolower [regexp -all -inline {\S+} $value]]
            }
            "no. variables" { set variables [Count $value "No. Variables" $where] }
            "no. points"    { set points [Count $value "No. Points" $where] }
            variables {
                if {$variables < 0} {
                    error "$where: garbled header, 'Variables:' comes before 'No. Variables:'"
                }
                for {set index 0} {$index < $variables} {incr index} {
                    if {$at >= $size} {
                        error "$where: truncated in the list of variables"
                    }
                    lassign [Line $text $at] line at
                    set fields [regexp -all -inline {\S+} $line]
                    if {[llength $fields] < 3 || [lindex $fields 0] ne $index} {
                        error "$where: garbled variable line [expr {$index + 1}]\
                            '[Shorten $line]'"
                    }
                    lappend names [lindex $fields 1]
                }
            }
            values { set format ascii }
            binary { set format binary }
            default {
                error "$where: garbled header line '[Shorten $line]'"
            }
        }
    }

    # Completeness
    foreach {value what} [list $variables "No. Variables" $points "No. Points"] {
        if {$value < 0} {
            error "$where: garbled header, '$what' is missing"
        }
    }
    if {[dict get $plot plotname] eq ""} {
        error "$where: garbled header, 'Plotname' is missing"
    }
    if {[llength $names] != $variables} {
        error "$where: garbled header, the list of variables is missing"
    }
    if {[llength [lsort -unique $names]] != $variables} {
        error "$where: garbled header, a variable name repeats"
    }
    set flags [dict get $plot flags]
    if {("real" in $flags) == ("complex" in $flags)} {
        error "$where: garbled header, flags '$flags' are neither real nor complex"
    }

    dict set plot complex [expr {"complex" in $flags}]
    dict set plot names $names
    dict set plot points $points
    dict set plot format $format
    return [list $plot $at]
}

proc raw::Shorten {text} {
    if {[string length $text] > 60} {
        return "[string range $text 0 56]..."
    }
    return $text
}

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

proc raw::Number {token where point} {
    variable number
    if {![regexp $number $token]} {
        error "$where: garbled number '[Shorten $token]' at point $point"
    }
    return [expr {double($token)}]
}

# ASCII values run to the next 'Title:' line or to the end of the file
proc raw::AsciiValues {text at plot where} {
    set names [dict get $plot names]
    set points [dict get $plot points]
    set complex [dict get $plot complex]
    set width [expr {[llength $names] + 1}]

    set end [string first "\nTitle:" $text $at]
    if {$end < 0} {
        set end [string length $text]
    }
    set tokens [regexp -all -inline {\S+} [string range $text $at $end]]
    set found [expr {[llength $tokens] / $width}]
    if {[llength $tokens] < $points * $width} {
        error "$where: truncated, $found of $points points"
    }
    if {[llength $tokens] > $points * $width} {
        error "$where: garbled values, more than the $points points of the header"
    }

    set rows {}
    set next 0
    for {set point 0} {$point < $points} {incr point} {
        set index [lindex $tokens $next]
        if {$index ne $point} {
            error "$where: garbled values, point $point is numbered '[Shorten $index]'"
        }
        set row {}
        foreach token [lrange $tokens [expr {$next + 1}] [expr {$next + $width - 1}]] {
            if {$complex} {
                set parts [split $token ,]
                if {[llength $parts] != 2} {
                    error "$where: garbled complex number '[Shorten $token]' at point $point"
                }
                lappend row [list [Number [lindex $parts 0] $where $point] \
                                  [Number [lindex $parts 1] $where $point]]
            } else {
                lappend row [Number $token $where $point]
            }
        }
        lappend rows $row
        incr next $width
    }
    return [list [Columns $names $rows] [expr {$end + 1}]]
}

# Binary values are little-endian doubles, two per value in a complex plot
proc raw::BinaryValues {bytes text at plot where} {
    set names [dict get $plot names]
    set points [dict get $plot points]
    set complex [dict get $plot complex]
    set doubles [expr {[llength $names] * ($complex ? 2 : 1)}]
    set need [expr {8 * $doubles * $points}]
    set have [expr {[string length $text] - $at}]
    if {$have < $need} {
        set found [expr {$have / (8 * $doubles)}]
        error "$where: truncated binary block, $have of $need bytes ($found of $points points)"
    }

    # A comparison is false for NaN and for infinity
    binary scan $bytes @${at}q[expr {$doubles * $points}] values
    foreach value $values {
        if {!($value > -1e308 && $value < 1e308)} {
            error "$where: garbled number '$value' in the binary block"
        }
    }

    set columns [dict create]
    set index 0
    foreach name $names {
        set column {}
        if {$complex} {
            for {set i [expr {2 * $index}]} {$i < $doubles * $points} {incr i $doubles} {
                lappend column [lrange $values $i [expr {$i + 1}]]
            }
        } else {
            for {set i $index} {$i < $doubles * $points} {incr i $doubles} {
                lappend column [lindex $values $i]
            }
        }
        dict set columns $name $column
        incr index
    }

    # Anything after the block must start the next plot
    set at [SkipSpace $text [expr {$at + $need}]]
    if {$at < [string length $text] && [string range $text $at [expr {$at + 5}]] ne "Title:"} {
        error "$where: garbled, [expr {[string length $text] - $at}] bytes after the\
            binary block of $points points"
    }
    return [list $columns $at]
}

proc raw::Columns {names rows} {
    set columns [dict create]
    set index 0
    foreach name $names {
        set column {}
        foreach row $rows {
            lappend column [lindex $row $index]
        }
        dict set columns $name $column
        incr index
    }
    return $columns
}
