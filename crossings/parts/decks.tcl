# ============================================================================
# decks.tcl    Writes the part testbenches from the measured node table
# ============================================================================

# Usage: tclsh crossings/parts/decks.tcl
# Every deck keeps the fixture and the control block of benches/sparam.sp
# and holds the extracted core through yamuna_open.spice. The capacitances
# come from crossings/parts/node_caps.csv (collect.tcl).

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

source [file join $root tcl run.tcl]

set corners {}
foreach line [lrange [split [string trim [run::slurp [file join $here node_caps.csv]]] \n] 1 end] {
    lassign [split $line ,] corner state node value
    set cap($corner,$state,$node) $value
    if {$corner ni $corners} {
        lappend corners $corner
    }
}
if {"tt" ni $corners} {
    error "node_caps.csv holds no tt run"
}

# Fixture and control block of the product's testbench
set bench [split [run::slurp [file join $root benches sparam.sp]] \n]
set first [lsearch -glob $bench "\* Supply through the pin model"]
set dut [lsearch -glob $bench "xdut *"]
set control [lsearch -glob $bench "\* Operating point"]
if {$first < 0 || $dut < 0 || $control < 0} {
    error "benches/sparam.sp no longer has the expected sections"
}
set fixture [join [lrange $bench [expr {$first - 1}] [expr {$dut - 1}]] \n]
set tail [join [lrange $bench $control end] \n]

# ----------------------------------------------------------------------------
# Line nodes
# ----------------------------------------------------------------------------

set in_taps {in1 in2 in3 in4 in5 in6 in7 in8}
set out_taps {out1 out2 out3 out4 out5 out6 out7 out8}
set in_stretch {}
foreach k {10 11 12 13 14 15 16 17 18 19} {
    lappend in_stretch inl$k in$k
}
set out_stretch {}
foreach k {14 15 16 17 18 19 20 21 22 23} {
    lappend out_stretch outl$k out$k
}
set in_rest [list in9 {*}$in_stretch]
set out_rest [list out9 out10 out11 out12 out13 {*}$out_stretch]

set dut_line {xdut rf_in rf_out sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 flag vdd vss in1
+ in2 in3 in4 in5 in6 in7 in8 in9 inl10 in10 inl11 in11 inl12 in12 inl13
+ in13 inl14 in14 inl15 in15 inl16 in16 inl17 in17 inl18 in18 inl19 in19
+ out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13
+ outl14 out14 outl15 out15 outl16 out16 outl17 out17 outl18 out18 outl19
+ out19 outl20 out20 outl21 out21 outl22 out22 outl23 out23 vddt1 vddt2
+ vddt1 vddt2 yamuna_open}

proc stretch_inductors {} {
    set lines {}
    foreach k {10 11 12 13 14 15 16 17 18 19} {
        lappend lines [format "xli%-2d in%-2d inl%-2d line_inductor" $k [expr {$k - 1}] $k]
    }
    foreach k {14 15 16 17 18 19 20 21 22 23} {
        lappend lines [format "xlo%-2d out%-2d outl%-2d line_inductor" $k [expr {$k - 1}] $k]
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Far end from fixed elements
# ----------------------------------------------------------------------------

# Resistances of the extracted arms at tt and 27 C, from the kit's rppd and
# rsil models at the extracted sizes (series arm, shunt arm)
set arms {
    {2.3014  719.146}
    {3.00182 599.348}
    {4.00188 483.747}
    {5.00215 404.11}
    {6.00295 347.593}
    {7.00281 306.421}
    {8.0025  272.826}
    {9.00337 245.691}
    {10.0024 223.725}
    {11.0033 409.248}
}
set pad_series 26.4067
set pad_shunt  35.9297
set end_rsil   50.1357

# Pad nodes: the arms' own capacitance in the kit's models and the extracted
# wiring, all at tt. Decap: five 29 um cmim squares with their 55 mohm.
set pad_node_ff 14.0
set end_node_ff 11.6
set pad_end_ff  1.75
set decap_pf    6.331
set decap_ohm   0.011

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

proc deck {name title about body {dut ""}} {
    global here fixture tail dut_line
    if {$dut eq ""} {
        set dut $dut_line
    }
    set rule [string repeat = 76]
    set text "Yamuna-Delay S-parameters, $title\n"
    append text "* $rule\n"
    append text "* $name    $about\n"
    append text "* $rule\n\n"
    append text "* Written by crossings/parts/decks.tcl, not edited by hand\n\n"
    append text ".include yamuna_open.spice\n\n"
    append text "$fixture\n"
    append text "$dut\n\n"
    append text "$body\n\n"
    append text "$tail"
    run::spit [file join $here $name] $text
}

proc fixed_far_end {{corner tt}} {
    set rule [string repeat - 76]
    set body "* $rule\n* Far ends from fixed elements\n* $rule\n\n"
    if {$corner eq "tt"} {
        append body "* Typical values of the extracted stretch, pad, termination and decap,\n"
    } else {
        append body "* Typical values of the extracted arms, pad, termination and decap, and\n"
        append body "* the stretch nodes' capacitance as measured at $corner,\n"
    }
    append body "* attached after IN9 and OUT13, with the product's termination straps.\n"
    append body "* The core's own stretch ports are left open, and its VDDT nodes keep\n"
    append body "* only a DC tie, because through their straps the core's decaps would\n"
    append body "* also decouple VDD, which carries part of the input-to-output leakage.\n"
    append body "rtie1 vddt1 vdd 1meg\nrtie2 vddt2 vdd 1meg\n\n"
    append body "xli10 in9 finl10 line_inductor\n"
    append body [far_end_body in in9 vddt1 10 $corner]\n\n
    append body "xlo14 out13 foutl14 line_inductor\n"
    append body [far_end_body out out13 vddt2 14 $corner]
    return $body
}

proc far_end_body {line start vddt first {corner tt} {scale 1.0}} {
    global arms pad_series pad_shunt end_rsil pad_node_ff end_node_ff
    global pad_end_ff decap_pf decap_ohm cap
    set letter [string index $line 0]
    set lines {}
    set index $first
    set return f$vddt
    foreach arm $arms {
        lassign $arm series shunt
        set l f${line}l$index
        set n f${line}$index
        if {$index > $first} {
            lappend lines [format "xfl%s%-2d f%s%-2d %-7s line_inductor" \
                $letter $index $line [expr {$index - 1}] $l]
        }
        lappend lines [format "rfs%s%-2d %-7s %-7s %-8s ; series arm" \
            $letter $index $l $n $series]
        lappend lines [format "rfg%s%-2d %-7s %-7s %-8s ; shunt arm" \
            $letter $index $n $return $shunt]
        set c_l [expr {$scale * $cap($corner,off,${line}l$index)}]
        set c_n [expr {$scale * $cap($corner,off,${line}$index)}]
        set about [expr {$scale == 1.0 ? $corner : "tt, moved like the taps"}]
        lappend lines [format "cfl%s%-2d %-7s vss     %-8s ; arm head, %s" \
            $letter $index $l [format %.4ff $c_l] $about]
        lappend lines [format "cfn%s%-2d %-7s vss     %-8s ; node, %s" \
            $letter $index $n [format %.4ff $c_n] $about]
        incr index
    }
    set last f${line}[expr {$index - 1}]
    set pad fpad$letter
    set end fend$letter
    set rows [list \
        [list rfpa$letter $last $pad $pad_series "pad series arm"] \
        [list rfpb$letter $pad $end $pad_series "pad series arm"] \
        [list rfps$letter $pad $return $pad_shunt "pad shunt arm"] \
        [list rfd$letter $end $return $end_rsil "rsil termination"] \
        [list cfp$letter $pad vss ${pad_node_ff}f "pad node, arms and wiring"] \
        [list cfe$letter $end vss ${end_node_ff}f "rsil head and wiring"] \
        [list cfpe$letter $pad $end ${pad_end_ff}f "pad to termination wiring"] \
        [list cfd$letter f$vddt fdec$letter ${decap_pf}p "five 29 um cmim squares"] \
        [list rfdec$letter fdec$letter vss $decap_ohm "their 55 mohm in parallel"]]
    foreach row $rows {
        lassign $row name a b value about
        lappend lines [format "%-7s %-7s %-7s %-8s ; %s" $name $a $b $value $about]
    }
    return [join $lines \n]
}

# Factor by which a line's tap nodes move at a corner, all taps off
proc tap_factor {corner taps} {
    global cap
    set sum 0.0
    foreach node $taps {
        set sum [expr {$sum + $cap($corner,off,$node) / $cap(tt,off,$node)}]
    }
    return [expr {$sum / [llength $taps]}]
}

proc mix_body {corner} {
    global cap in_taps out_taps in_rest out_rest
    set rule [string repeat - 76]
    set body "* $rule\n* Stretch inductors as built\n* $rule\n\n[stretch_inductors]\n\n"
    append body "* $rule\n* Node mix held at the taps' factor\n* $rule\n\n"
    set f_in [tap_factor $corner $in_taps]
    set f_out [tap_factor $corner $out_taps]
    append body [format "* Tap nodes at %s move by %.4f on the input line and %.4f on the\n" \
        $corner $f_in $f_out]
    append body "* output line against tt. Each plain and stretch node is brought to the\n"
    append body "* same factor.\n"
    foreach node $in_rest {
        set add [expr {$f_in * $cap(tt,off,$node) - $cap($corner,off,$node)}]
        append body [format "cmix_%-6s %-6s vss %.4ff\n" $node $node $add]
    }
    foreach node $out_rest {
        set add [expr {$f_out * $cap(tt,off,$node) - $cap($corner,off,$node)}]
        append body [format "cmix_%-6s %-6s vss %.4ff\n" $node $node $add]
    }
    return [string trimright $body]
}

# Node mix at typical and far-end resistors at tt together: the plain nodes
# get the node-mix capacitors, and the fixed far end's nodes move like the
# taps of their line
proc mixr_body {corner} {
    global cap in_taps out_taps
    set rule [string repeat - 76]
    set f_in [tap_factor $corner $in_taps]
    set f_out [tap_factor $corner $out_taps]
    set body "* $rule\n* Node mix at typical, far-end resistors at tt\n* $rule\n\n"
    append body [format "* Tap nodes at %s move by %.4f on the input line and %.4f on the\n" \
        $corner $f_in $f_out]
    append body "* output line against tt. The plain nodes are brought to the same factor,\n"
    append body "* and the fixed far ends hold the typical arms with node capacitances of\n"
    append body "* tt moved by that factor. The core's VDDT nodes keep only a DC tie.\n"
    foreach node {in9} {
        set add [expr {$f_in * $cap(tt,off,$node) - $cap($corner,off,$node)}]
        append body [format "cmix_%-6s %-6s vss %.4ff\n" $node $node $add]
    }
    foreach node {out9 out10 out11 out12 out13} {
        set add [expr {$f_out * $cap(tt,off,$node) - $cap($corner,off,$node)}]
        append body [format "cmix_%-6s %-6s vss %.4ff\n" $node $node $add]
    }
    append body "rtie1 vddt1 vdd 1meg\nrtie2 vddt2 vdd 1meg\n\n"
    append body "xli10 in9 finl10 line_inductor\n"
    append body [far_end_body in in9 vddt1 10 tt $f_in]\n\n
    append body "xlo14 out13 foutl14 line_inductor\n"
    append body [far_end_body out out13 vddt2 14 tt $f_out]
    return $body
}

# Off load of a tap's node: the mean of the middle three of its seven values
# with another tap on, so that the output line's DC drop is that of an on
# state, and a state whose operating point fell back counts little
proc off_load {corner k node} {
    global cap
    set values {}
    foreach j {0 1 2 3 4 5 6 7} {
        if {$j != $k} {
            lappend values $cap($corner,$j,$node)
        }
    }
    set values [lsort -real $values]
    expr {([lindex $values 2] + [lindex $values 3] + [lindex $values 4]) / 3.0}
}

proc ontap_body {corner} {
    global cap in_taps out_taps
    set rule [string repeat - 76]
    set body "* $rule\n* Stretch inductors as built\n* $rule\n\n[stretch_inductors]\n\n"
    append body "* $rule\n* On tap loaded like an off tap\n* $rule\n\n"
    append body "* In the state of each tap, its input and output nodes get the difference\n"
    append body "* between their capacitance with another tap on and with that tap on, at\n"
    append body "* $corner and 22 GHz.\n"
    foreach k {0 1 2 3 4 5 6 7} in $in_taps out $out_taps {
        set add_in [expr {[off_load $corner $k $in] - $cap($corner,$k,$in)}]
        set add_out [expr {[off_load $corner $k $out] - $cap($corner,$k,$out)}]
        append body [format "con_%-4s %-4s vss {s%d*(%.4ff)}\n" $in $in $k $add_in]
        append body [format "con_%-4s %-4s vss {s%d*(%.4ff)}\n" $out $out $k $add_out]
    }
    return [string trimright $body]
}

# Impedance of both far ends, as built and from fixed elements, seen
# through the first stretch inductor with every tap off
proc farz_deck {} {
    global here dut_line
    set rule [string repeat = 76]
    set dash [string repeat - 76]
    set text "Yamuna-Delay far-end impedance, as built and fixed\n"
    append text "* $rule\n* farz.sp    Far-end impedance, as built and fixed\n* $rule\n\n"
    append text "* Written by crossings/parts/decks.tcl, not edited by hand\n\n"
    append text ".include yamuna_open.spice\n\n"
    append text "vsupply supply 0 {vdd}\nlpin    supply vdd_pin 1n\nrpin    vdd_pin vdd 0.1\n"
    append text "vground vss 0 0\n\n"
    append text "* ports as 50 ohm loads\n"
    append text "rport1 rf_in_end 0 50\ncport1 rf_in_end rf_in 10p\n"
    append text "rport2 rf_out_end 0 50\ncport2 rf_out_end rf_out 10p\n\n"
    append text "* every tap off\n"
    foreach k {0 1 2 3 4 5 6 7} {
        append text "rsel$k sel$k 0 200\n"
    }
    append text "cflag flag vss 5f\n\n$dut_line\n\n"
    append text "* $dash\n* Far ends as built, through a current meter\n* $dash\n\n"
    append text "vmi in9 in9m 0\nvmo out13 out13m 0\n"
    append text [string map {"xli10 in9 " "xli10 in9m" "xlo14 out13" "xlo14 out13m"} \
        [stretch_inductors]]\n\n
    append text "* $dash\n* Far ends from fixed elements, through their own meter\n* $dash\n\n"
    append text "vfi in9 fin9 0\nvfo out13 fout13 0\n"
    append text "xli10f fin9 finl10 line_inductor\n"
    append text [far_end_body in in9 vddt1 10]\n
    append text "xlo14f fout13 foutl14 line_inductor\n"
    append text [far_end_body out out13 vddt2 14]\n
    append text "rfti fvddt1 vdd 0.2\nrfto fvddt2 vdd 0.2\n\n"
    append text "* drive at IN9 and OUT13\n"
    append text "vdi di 0 dc 0 ac 1\ncdi di in9 1u\nvdo do 0 dc 0 ac 1\ncdo do out13 1u\n\n"
    append text ".option gminsteps=1 srcsteps=1 itl2=200 gminfactor=100\n\n"
    append text ".control\nset num_threads=1\nac lin 5 16e9 28e9\n"
    append text "let gi = (v(in9)/i(vmi) - 50)/(v(in9)/i(vmi) + 50)\n"
    append text "let gfi = (v(in9)/i(vfi) - 50)/(v(in9)/i(vfi) + 50)\n"
    append text "let go = (v(out13)/i(vmo) - 50)/(v(out13)/i(vmo) + 50)\n"
    append text "let gfo = (v(out13)/i(vfo) - 50)/(v(out13)/i(vfo) + 50)\n"
    append text "let k = 0\nwhile k < 5\n"
    foreach name {gi gfi go gfo} {
        append text "  let re = real($name\[k\])\n  let im = imag($name\[k\])\n"
        append text "  echo ${name}_re_\$&k = \$&re\n  echo ${name}_im_\$&k = \$&im\n"
    }
    append text "  let k = k + 1\nend\n.endc\n"
    run::spit [file join $here farz.sp] $text
}

# Far ends as a long plain line: 200 sections of the line's own inductor
# and 50 fF return no echo, because the inductors' loss takes about 40 dB
# off the round trip. A 1 uH feed of 51 ohm keeps the DC path of the
# stretch, and the line ends in 50 ohm on 1 nF so that it carries no DC.
proc long_line {line start {node_ff 50}} {
    set letter [string index $line 0]
    set lines {}
    set previous $start
    for {set k 1} {$k <= 200} {incr k} {
        set node l$letter$k
        lappend lines "xll$letter$k $previous $node line_inductor"
        lappend lines [format "cll%s%d %s vss %.4ff" $letter $k $node $node_ff]
        set previous $node
    }
    lappend lines "rle$letter $previous le$letter 50"
    lappend lines "cle$letter le$letter vss 1n"
    lappend lines "lfd$letter $start fd$letter 1u"
    lappend lines "rfd$letter fd$letter vdd 51"
    return [join $lines \n]
}

proc long_line_body {{corner tt}} {
    global cap
    set rule [string repeat - 76]
    set body "* $rule\n* Far ends as a long plain line\n* $rule\n\n"
    set in_ff [expr {50.0 * $cap($corner,off,in9) / $cap(tt,off,in9)}]
    set out_sum 0.0
    set out_tt 0.0
    foreach node {out9 out10 out11 out12 out13} {
        set out_sum [expr {$out_sum + $cap($corner,off,$node)}]
        set out_tt [expr {$out_tt + $cap(tt,off,$node)}]
    }
    set out_ff [expr {50.0 * $out_sum / $out_tt}]
    append body "* Every line section after IN9 and OUT13 is a plain one, for 200\n"
    append body "* sections, of 50 fF moved as the plain nodes move at $corner. The core's\n"
    append body "* stretch ports are left open and its VDDT nodes keep their straps.\n"
    append body [long_line in in9 $in_ff]\n\n
    append body [long_line out out13 $out_ff]
    return $body
}

farz_deck

# fixed far ends on the VDDT straps
set fixed_dut [string map {"vddt1 vddt2\n+ vddt1 vddt2" "vddt1 vddt2\n+ fvddt1 fvddt2"} $dut_line]
deck sparam_far.sp "far ends from fixed elements" \
    "Far ends from fixed R and C at typical values" [fixed_far_end] \
    $fixed_dut
foreach corner $corners {
    if {$corner ne "tt"} {
        deck sparam_farr_$corner.sp "far ends with typical resistors, $corner" \
            "Far ends with typical R, node C of $corner" [fixed_far_end $corner] \
            $fixed_dut
    }
    deck sparam_line_$corner.sp "far ends as a long plain line, $corner" \
        "Far ends as 200 plain sections, $corner" [long_line_body $corner]
    if {$corner ne "tt"} {
        deck sparam_mixr_$corner.sp "node mix and far-end resistors typical, $corner" \
            "Node mix at typical, far-end R at tt, $corner" [mixr_body $corner] \
            $fixed_dut
    }
    deck sparam_mix_$corner.sp "node mix held at typical, $corner" \
        "Plain and stretch nodes moved like taps, $corner" [mix_body $corner]
    deck sparam_ontap_$corner.sp "on tap loaded as off, $corner" \
        "On tap's nodes loaded like an off tap, $corner" [ontap_body $corner]
}
