# ============================================================================
# complex.tcl    Complex arithmetic on {re im} pairs
# ============================================================================

namespace eval cx {
    variable pi [expr {acos(-1.0)}]
}

proc cx::re {z} { lindex $z 0 }
proc cx::im {z} { lindex $z 1 }

proc cx::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc cx::sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc cx::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cx::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "complex division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc cx::scale {z k} {
    lassign $z re im
    list [expr {$k * $re}] [expr {$k * $im}]
}

proc cx::abs {z} {
    lassign $z re im
    expr {hypot($re, $im)}
}

# Angle in radians, -pi to pi
proc cx::arg {z} {
    lassign $z re im
    expr {atan2($im, $re)}
}

proc cx::polar {magnitude angle} {
    list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
}

# 20 log10 |z|
proc cx::db {z} {
    set magnitude [abs $z]
    if {$magnitude == 0.0} {
        error "zero magnitude has no value in dB"
    }
    expr {20.0 * log10($magnitude)}
}
