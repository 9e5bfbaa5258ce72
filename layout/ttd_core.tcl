# ============================================================================
# ttd_core.tcl    Magic drawing of the drawn delay core
# ============================================================================

# ---------------------------------------------------------------------------
# Device sizes (um)
# ---------------------------------------------------------------------------

set tap_units   {4 4 4 4 5 5 5 5}
set cd_side     {10.53 11.04 12.01 13.05 10.87 11.38 12.16 12.77}
set rb_length   {11.27 11.27 11.27 11.27 9.35 9.35 9.35 9.35}
set rb_width    0.5
set cpi_side    {3.96 3.89 3.84 3.77 3.70 3.56 3.52 3.44 3.38 3.62}
set cpo_side    {3.96 3.30 3.30 3.30 3.30 3.30 3.30 3.30 3.30 3.29 3.27 3.27 3.27 3.27}
set cas_finger  2.0
set cas_fingers 20
set cas_contact 0.5         ;# length of each contact stripe, two cuts
set cas_pitch   0.6         ;# gate pitch, room for a contact tab beside each gate end
set cas_lift    0.6         ;# drain contacts held off the channel, away from the source diffusion
set pass_width  4.0
set clamp_width 1.0
set invp_width  1.0
set invn_width  0.5
set gate_length 0.13
set rd_width    4.0
set rd_length   27.5
set pad_width   12.0
set arm_length  0.953       ;# drawn as 0.95 on the 5 nm grid
set leg_length  1.385       ;# drawn as 1.39
set dec_side    29.0
set dec_count   5

# dummy loads past the last tap: the off-tap load on IN9 and the cascode
# drains on OUT9 to OUT13
set dummy_units    5
set dummy_cd       {17.5 8.0}
set dummy_rb       9.35
set dummy_drop     6.43        ;# unit row below the bottom rail

# lossy stretch, the same on both lines: series arm material and width,
# shunt arm width and length, node shunt sides, and the far end
set series_kind   {rsil rsil rsil rsil rsil rsil rsil rsil rsil rppd rppd \
    rppd rppd rppd rppd rppd rppd rppd rppd rppd rppd rppd rppd rppd rppd \
    rppd rppd rppd rppd rppd rppd rppd}
set series_width  {50 25 16.66 12.5 10 8.33 7.14 6.25 5.55 80 72.72 66.66 \
    61.53 57.14 53.33 50 47.05 44.44 42.1 40 38.09 36.36 34.78 33.33 32 30.77 \
    29.63 28.57 27.58 26.66 25.8 25}
set series_length 0.5
set shunt_arm     {{0.5 3.62 5} {0.5 2.97 3} {0.5 1.89 3} {0.5 1.35 3} \
    {0.5 3.62} {0.5 2.97} {0.5 2.51} {0.5 2.16} {0.5 1.89} {1 3.6} {1 3.245} \
    {1 2.955} {1 2.705} {1 2.495} {1 2.31} {1 2.145} {1 2.005} {1 1.88} \
    {1 1.765} {1 1.665} {1 1.57} {1 1.49} {1 1.41} {1 1.34} {2 2.815} \
    {2 2.695} {2 2.59} {2 2.485} {2 2.39} {2 2.3} {2 2.22} {1 2.145}}
set stretch_side  {4.03 4.85 5.1 5.22 5.3 5.35 5.39 5.41 5.43 2.79 3.14 3.4 \
    3.61 3.79 3.93 4.05 4.15 4.24 4.32 4.39 4.46 4.51 4.56 4.61 4.62 4.66 \
    4.69 4.73 4.76 4.79 4.81 0}
set term_pad      0           ;# rsil alone

# ---------------------------------------------------------------------------
# Floor plan (um)
# ---------------------------------------------------------------------------

proc max_of {values} { tcl::mathfunc::max {*}$values }

set pitch       46.0
set unit_pitch  6.7
set x_cascode   10.05
set x_cd        20.1
set x_vss_strap 35.5
set x_vdd_strap 38.0

# npn13G2 row on y = 0, everything else stacked from its cell edges
set y_npn_top   3.78
set y_npn_bot   -3.33
set y_sense     2.85
set y_rb_top    -4.67
set y_gate      -16.0
set y_bias      -16.5
set y_vss_low   -21.0
set y_vb        -22.0
set y_vdd_low   -23.0

set cas_tab     [expr {$cas_contact + 0.14}]
set y_cascode   [expr {$y_npn_top + 1.22 + $cas_tab + $cas_finger / 2.0}]
set y_vdd_top   [expr {$y_cascode - $cas_finger / 2.0 - $cas_tab - 0.22}]
set y_drain     [expr {$y_cascode + $cas_finger / 2.0 + $cas_tab + $cas_lift + 0.1}]
set y_cpo_bot   [expr {$y_drain + 1.1}]
set y_cd_bot    [expr {$y_npn_bot - 2.34 - [max_of $cd_side]}]
set y_cpi_top   [expr {$y_cd_bot - 1.0}]
set y_rail_top  [expr {$y_cpo_bot + [max_of $cpo_side] + 2.2}]
set y_rail_bot  [expr {min($y_cpi_top - [max_of $cpi_side] - 3.2, $y_vdd_low - 3.5)}]
set rail_width  1.2

set pr_gds      $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
# TTD_CELL=ttd_tap4 draws one four-unit tap alone, for its own DRC and LVS.
set top         [expr {[info exists ::env(TTD_CELL)] ? $::env(TTD_CELL) : "ttd_core"}]
set out_gds     [expr {[info exists ::env(TTD_GDS)] ? $::env(TTD_GDS) : "ttd_core.gds"}]

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc centered {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Metal names and the via above each, from Metal1 up to TopMetal1
set metals {metal1 metal2 metal3 metal4 metal5 metal6}
set vias   {via1 via2 via3 via4 via5}

# Pads of 0.4 um keep Metal2 to Metal5 above their minimum area.
proc via {level x y {w 0.26} {h 0.26}} {
    global metals vias
    set lower [lindex $metals [expr {$level - 1}]]
    set upper [lindex $metals $level]
    if {$level == 5} {
        centered metal5 $x $y [expr {max($w, 0.62) + 0.2}] [expr {max($h, 0.62) + 0.2}]
        centered metal6 $x $y [expr {max($w, 0.62) + 1.1}] [expr {max($h, 0.62) + 1.1}]
        centered via5   $x $y [expr {max($w, 0.62)}] [expr {max($h, 0.62)}]
        return
    }
    centered $lower $x $y [expr {max($w + 0.14, 0.4)}] [expr {max($h + 0.14, 0.4)}]
    centered $upper $x $y [expr {max($w + 0.14, 0.4)}] [expr {max($h + 0.14, 0.4)}]
    centered [lindex $vias [expr {$level - 1}]] $x $y $w $h
}

proc stack {from to x y {w 0.26} {h 0.26}} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y $w $h
    }
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.4 0 0 0 c $layer
    select area label
    port make
    select clear
}

# Generated cells are placed by their own origin.
proc device {generator name x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    set def [instance list celldef]
    delete
    put_cell $def $name $x $y
}

proc put_cell {def name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc mos {generator name x y width args} {
    global gate_length
    device $generator $name $x $y w $width l $gate_length nf 1 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 {*}$args
}

proc cmim {name x y side} {
    device cap_cmim $name $x $y w $side l $side
}

# ---------------------------------------------------------------------------
# Start from a clean cell
# ---------------------------------------------------------------------------

drc off
units microns
snap internal
gds readonly true
gds read $pr_gds
file delete -force $top.mag $out_gds
load $top

# ---------------------------------------------------------------------------
# Tap
# ---------------------------------------------------------------------------

proc tap {index xr suffix} {
    global tap_units cd_side rb_length rb_width unit_pitch x_cascode x_cd
    global y_cascode y_drain y_cd_bot y_rb_top y_gate y_bias y_vdd_top y_sense
    global y_vss_low y_vb y_vdd_low cas_finger cas_fingers cas_contact
    global cas_pitch cas_tab cas_lift
    global pass_width clamp_width invp_width invn_width gate_length
    global x_vss_strap x_vdd_strap y_rail_top y_rail_bot rail_width

    set units [lindex $tap_units $index]
    set shift [expr {-($units - 4) * $unit_pitch / 2.0}]
    set x0    [expr {$xr + $shift}]

    # npn13G2 row, main units then the sense unit
    for {set u 0} {$u <= $units} {incr u} {
        set xu [expr {$x0 + $u * $unit_pitch}]
        put_cell npn13G2 q${suffix}_$u $xu 0

        rect metal1 [expr {$xu - 0.975}] 1.02 [expr {$xu + 0.975}] 2.2
        centered via1 $xu 1.95 1.6 0.42
        rect metal1 [expr {$xu - 0.925}] -2.2 [expr {$xu + 0.925}] -1.01
        centered via1 $xu -1.95 1.5 0.42
        centered via2 $xu 0 1.4 1.0
        centered psc $xu -2.88 4.8 0.36
    }
    set x_last [expr {$x0 + $units * $unit_pitch}]

    # collector, base and sense straps
    rect metal2 [expr {$x0 - 0.975}] 1.64 [expr {$x_last - $unit_pitch + 0.975}] 2.26
    rect metal2 [expr {$x_last - 0.975}] 1.64 [expr {$x_last + 0.975}] 3.2
    centered via2 $x_last 2.85 1.0 0.5
    rect metal2 [expr {$x0 - 0.975}] -2.26 [expr {$x_last + 0.975}] -1.64

    # substrate ties on the unit rings
    rect metal1 [expr {$x0 - 2.6}] -3.11 [expr {$xr + $x_vss_strap + 0.4}] -2.65
    stack 1 4 [expr {$xr + $x_vss_strap}] -2.88

    # Cascode, gate at VDD, drawn here so that its contacts sit in diffusion
    # tabs beyond the channel, drain above and source below. Contacts inside
    # the fingers coupled 2 fF from the output node to the collector node,
    # which floats in an off tap.
    set xc    [expr {$xr + $x_cascode}]
    set half  [expr {$cas_fingers * $cas_pitch / 2.0}]
    set y_bot [expr {$y_cascode - $cas_finger / 2.0}]
    set y_top [expr {$y_cascode + $cas_finger / 2.0}]
    set y_pad [expr {$y_bot - $cas_tab - 0.22}]
    rect ndiff [expr {$xc - $half - 0.15}] $y_bot [expr {$xc + $half + 0.15}] $y_top

    # gate fingers, contacted below the source tabs
    for {set k 0} {$k < $cas_fingers} {incr k} {
        set xp [expr {$xc - $half + $cas_pitch * ($k + 0.5)}]
        rect nmos [expr {$xp - 0.065}] $y_bot [expr {$xp + 0.065}] $y_top
        rect poly [expr {$xp - 0.065}] $y_top [expr {$xp + 0.065}] [expr {$y_top + 0.18}]
        rect poly [expr {$xp - 0.065}] [expr {$y_pad + 0.15}] [expr {$xp + 0.065}] $y_bot
        centered poly     $xp $y_pad 0.3 0.3
        centered polycont $xp $y_pad 0.16 0.16
        centered metal1   $xp $y_pad 0.26 0.16
    }

    # contact tabs, drain up to the drain strap, source down on Metal2
    set y_plate  [expr {$y_pad - 0.08}]
    set y_source [expr {$y_bot - 0.07 - $cas_contact / 2.0}]
    for {set k 0} {$k <= $cas_fingers} {incr k} {
        set xs [expr {$xc - $half + $cas_pitch * $k}]
        if {$k % 2 == 1} {
            set y_dc [expr {$y_top + 0.07 + $cas_lift}]
            rect ndiff  [expr {$xs - 0.15}] $y_top [expr {$xs + 0.15}] [expr {$y_top + $cas_tab + $cas_lift}]
            rect ndiffc [expr {$xs - 0.08}] $y_dc [expr {$xs + 0.08}] [expr {$y_dc + $cas_contact}]
            rect metal1 [expr {$xs - 0.13}] $y_dc [expr {$xs + 0.13}] $y_drain
        } else {
            rect ndiff  [expr {$xs - 0.15}] [expr {$y_bot - $cas_tab}] [expr {$xs + 0.15}] $y_bot
            rect ndiffc [expr {$xs - 0.08}] [expr {$y_bot - 0.07 - $cas_contact}] [expr {$xs + 0.08}] [expr {$y_bot - 0.07}]
            rect metal1 [expr {$xs - 0.13}] [expr {$y_bot - 0.07 - $cas_contact}] [expr {$xs + 0.13}] [expr {$y_bot - 0.07}]
            rect via1   [expr {$xs - 0.13}] [expr {$y_source - 0.13}] [expr {$xs + 0.13}] [expr {$y_source + 0.13}]
            rect metal2 [expr {$xs - 0.13}] $y_plate [expr {$xs + 0.13}] [expr {$y_source + 0.15}]
        }
    }

    # drain strap above the tabs, source plate down to the collector strap
    set xa [expr {$xc - $half - 0.13}]
    set xb [expr {$xc + $half + 0.13}]
    rect metal1 [expr {$xa + $cas_pitch}] [expr {$y_drain - 0.2}] [expr {$xb - $cas_pitch}] [expr {$y_drain + 0.2}]
    rect metal2 [expr {$xa - 0.05}] 1.64 [expr {$xb + 0.05}] $y_plate
    set xg [expr {$xc - $half - 1.175}]
    rect metal1 $xg [expr {$y_pad - 0.08}] [expr {$xc + $half - $cas_pitch / 2.0 + 0.13}] [expr {$y_pad + 0.08}]
    rect metal1 [expr {$xg - 0.3}] [expr {$y_vdd_top - 0.275}] [expr {$xg + 0.3}] [expr {$y_vdd_top + 0.275}]
    stack 1 3 $xg $y_vdd_top

    # drain to the output line node
    stack 1 6 $xc $y_drain

    # base resistor, top end on the base strap
    set lb  [lindex $rb_length $index]
    set y_r2 [expr {$y_rb_top - $lb - 0.56}]
    device rppd rb$suffix $x0 [expr {($y_rb_top + $y_r2) / 2.0}] w $rb_width l $lb \
        guard 0 bar 0 vias 0
    foreach yt [list $y_rb_top $y_r2] {
        centered metal1 $x0 $yt 0.5 0.36
        via 1 $x0 $yt
    }
    rect metal2 [expr {$x0 - 0.2}] [expr {$y_rb_top - 0.2}] [expr {$x0 + 0.2}] -1.64

    # bias switches and select inverter
    set xs $x0
    set devices [list \
        mclmp sg13_lv_nmos 2.0 $clamp_width \
        mpass sg13_lv_pmos 4.0 $pass_width \
        mpi   sg13_lv_pmos 6.0 $invp_width \
        mni   sg13_lv_nmos 8.0 $invn_width]
    foreach {name generator dx width} $devices {
        mos $generator $name$suffix [expr {$xs + $dx}] \
            [expr {$y_gate - $width / 2.0 + 0.095}] $width
    }
    rect nwell [expr {$xs + 3.285}] -20.31 [expr {$xs + 6.715}] -15.19
    rect nsd   [expr {$xs + 5.495}] -19.07 [expr {$xs + 5.995}] -18.57
    rect nsc   [expr {$xs + 5.565}] -19.0  [expr {$xs + 5.925}] -18.64

    # gate bars
    rect metal1 [expr {$xs + 1.87}] [expr {$y_gate + 0.14}] [expr {$xs + 4.13}] [expr {$y_gate + 0.50}]
    rect metal1 [expr {$xs + 5.87}] [expr {$y_gate + 0.14}] [expr {$xs + 9.7}] [expr {$y_gate + 0.30}]
    rect metal1 [expr {$xs + 9.1}] [expr {$y_gate + 0.0}] [expr {$xs + 9.7}] [expr {$y_gate + 0.6}]

    # selb from the inverter drains to the switch gates
    rect metal1 [expr {$xs + 6.125}] [expr {$y_gate - 1.6}] [expr {$xs + 6.385}] [expr {$y_gate - 0.5}]
    rect metal1 [expr {$xs + 7.615}] [expr {$y_gate - 1.6}] [expr {$xs + 7.875}] [expr {$y_gate - 0.2}]
    rect metal1 [expr {$xs + 6.125}] [expr {$y_gate - 1.6}] [expr {$xs + 7.875}] [expr {$y_gate - 1.24}]
    via 1 [expr {$xs + 7.0}] [expr {$y_gate - 1.42}]
    rect metal2 [expr {$xs + 6.87}] [expr {$y_gate - 1.6}] [expr {$xs + 7.13}] [expr {$y_gate + 1.0}]
    rect metal2 [expr {$xs + 2.87}] [expr {$y_gate + 0.74}] [expr {$xs + 7.13}] [expr {$y_gate + 1.0}]
    rect metal2 [expr {$xs + 2.87}] [expr {$y_gate + 0.2}] [expr {$xs + 3.13}] [expr {$y_gate + 1.0}]
    via 1 [expr {$xs + 3.0}] [expr {$y_gate + 0.32}]

    # bias node: clamp and pass drains to the base resistor
    via 1 [expr {$xs + 1.745}] $y_bias
    via 1 [expr {$xs + 4.255}] $y_bias
    rect metal2 [expr {$x0 - 0.2}] [expr {$y_bias - 0.2}] [expr {$xs + 4.455}] [expr {$y_bias + 0.2}]
    rect metal2 [expr {$x0 - 0.2}] [expr {min($y_bias, $y_r2) - 0.2}] [expr {$x0 + 0.2}] [expr {max($y_bias, $y_r2) + 0.2}]

    # supply and VB drops to the lanes
    foreach {dx y_lane} [list 2.255 $y_vss_low 3.745 $y_vb 5.745 $y_vdd_low 8.255 $y_vss_low] {
        set xl [expr {$xs + $dx}]
        rect metal1 [expr {$xl - 0.13}] [expr {$y_lane}] [expr {$xl + 0.13}] [expr {$y_gate - 0.3}]
        stack 1 3 $xl $y_lane
    }

    # coupling capacitor, bottom plate on the base
    set side [lindex $cd_side $index]
    set xd [expr {$xr + $x_cd}]
    cmim cd$suffix $xd [expr {$y_cd_bot + $side / 2.0 + 0.6}] $side
    stack 2 5 $xd -1.95
    rect metal5 [expr {$xd - 1.0}] [expr {$y_cd_bot + $side + 0.6}] [expr {$xd + 1.0}] -1.75

    # column straps
    rect metal4 [expr {$xr + $x_vss_strap - 0.75}] $y_rail_bot \
        [expr {$xr + $x_vss_strap + 0.75}] [expr {$y_rail_top + $rail_width}]
    rect metal4 [expr {$xr + $x_vdd_strap - 0.6}] [expr {$y_vdd_low - 0.3}] \
        [expr {$xr + $x_vdd_strap + 0.6}] [expr {$y_vdd_top + 0.3}]
    foreach y [list 0 $y_vss_low] {
        centered via3 [expr {$xr + $x_vss_strap}] $y 1.2 0.4
    }
    foreach y [list $y_vdd_low $y_vdd_top] {
        centered via3 [expr {$xr + $x_vdd_strap}] $y 0.9 0.4
    }
    foreach y [list $y_rail_bot $y_rail_top] {
        centered via4 [expr {$xr + $x_vss_strap}] [expr {$y + $rail_width / 2.0}] 1.2 0.8
    }

    return [list [expr {$xs + 9.4}] [expr {$y_gate + 0.3}]]
}

# ---------------------------------------------------------------------------
# Line shunts
# ---------------------------------------------------------------------------

proc shunt_in {name x side} {
    global y_cpi_top y_rail_bot
    set yc [expr {$y_cpi_top - $side / 2.0 - 0.6}]
    cmim $name $x $yc $side
    rect metal5 [expr {$x - 0.5}] $y_rail_bot [expr {$x + 0.5}] $yc
    centered metal6 $x $yc 2.0 2.0
    return $yc
}

proc shunt_out {name x side} {
    global y_cpo_bot y_rail_top rail_width
    set yc [expr {$y_cpo_bot + $side / 2.0 + 0.6}]
    cmim $name $x $yc $side
    rect metal5 [expr {$x - 0.5}] $yc [expr {$x + 0.5}] [expr {$y_rail_top + $rail_width}]
    centered metal6 $x $yc 2.0 2.0
    return $yc
}

# ---------------------------------------------------------------------------
# Termination
# ---------------------------------------------------------------------------

# Metal1 over one contact row
proc head {x y width} {
    centered metal1 $x $y $width 0.36
}

# The T pad's series arm rises from the line node and its shunt arm sits
# right above it, so the pad node joins them across one short gap. These
# arms are 26 to 36 ohm and Magic extracts no wire resistance, so every
# node is a full-width plate with its vias spread along the contact rows.
proc termination {suffix x1 y0} {
    global pad_width arm_length leg_length rd_width rd_length term_pad

    # rsil alone, from the line node up to VDDT
    if {!$term_pad} {
        set y_rd1 [expr {$y0 + $rd_length + 0.4}]
        device rsil rd$suffix $x1 [expr {($y0 + $y_rd1) / 2.0}] \
            w $rd_width l $rd_length guard 0 bar 0 vias 0
        foreach y [list $y0 $y_rd1] {
            centered metal1 $x1 $y [expr {$rd_width + 0.2}] 0.4
            stack 1 6 $x1 $y [expr {$rd_width - 0.6}] 0.26
        }
        return [list $x1 $y_rd1 $y_rd1]
    }

    set x2     [expr {$x1 + $pad_width + 1.0}]
    set y_pad  [expr {$y0 + $arm_length + 0.56}]
    set y_leg  [expr {$y_pad + 1.06}]
    set y_top  [expr {$y_leg + $leg_length + 0.56}]
    set y_end  [expr {$y_pad + $arm_length + 0.56}]
    set y_rd0  [expr {$y_end + 1.2}]
    set y_rd1  [expr {$y_rd0 + $rd_length + 0.4}]
    set vias   [expr {$pad_width - 0.6}]

    # arms and rsil
    device rppd pa$suffix $x1 [expr {($y0 + $y_pad) / 2.0}] \
        w $pad_width l $arm_length guard 0 bar 0 vias 0
    device rppd ps$suffix $x1 [expr {($y_leg + $y_top) / 2.0}] \
        w $pad_width l $leg_length guard 0 bar 0 vias 0
    device rppd pb$suffix $x2 [expr {($y_pad + $y_end) / 2.0}] \
        w $pad_width l $arm_length guard 0 bar 0 vias 0
    device rsil rd$suffix $x2 [expr {($y_rd0 + $y_rd1) / 2.0}] \
        w $rd_width l $rd_length guard 0 bar 0 vias 0

    # line node up to TopMetal1
    head $x1 $y0 $pad_width
    stack 1 6 $x1 $y0 $vias 0.26

    # pad node, one plate over both columns
    foreach y [list $y_pad $y_leg] {
        head $x1 $y $pad_width
    }
    head $x2 $y_pad $pad_width
    rect metal1 [expr {$x1 - $pad_width / 2.0}] [expr {$y_pad - 0.18}] \
        [expr {$x1 + $pad_width / 2.0}] [expr {$y_leg + 0.18}]
    stack 1 4 $x1 [expr {($y_pad + $y_leg) / 2.0}] $vias [expr {$y_leg - $y_pad + 0.08}]
    set xb [expr {$x1 + $pad_width / 2.0 + 0.5}]
    stack 1 4 [expr {($xb + $x2 + $pad_width / 2.0) / 2.0}] [expr {($y0 + $y_pad) / 2.0 + 0.1}] \
        [expr {$x2 + $pad_width / 2.0 - $xb - 0.14}] [expr {$y_pad - $y0 + 0.04}]
    stack 1 4 $x2 $y_pad $vias 0.26
    foreach metal {metal1 metal2 metal3 metal4} {
        rect $metal [expr {$x1 + $pad_width / 2.0 - 0.5}] [expr {$y_pad - 0.2}] $xb [expr {$y_leg + 0.2}]
    }

    # end node, pad to rsil
    head $x2 $y_end $pad_width
    centered metal1 $x2 $y_rd0 [expr {$rd_width + 0.2}] 0.4
    stack 1 4 $x2 $y_end $vias 0.26
    stack 1 4 $x2 [expr {($y_end + $y_rd0) / 2.0}] [expr {$rd_width - 0.6}] [expr {$y_rd0 - $y_end}]

    # VDDT ends
    head $x1 $y_top $pad_width
    stack 1 6 $x1 $y_top $vias 0.26
    centered metal1 $x2 $y_rd1 [expr {$rd_width + 0.2}] 0.4
    stack 1 6 $x2 $y_rd1 [expr {$rd_width - 0.6}] 0.26
    rect metal6 [expr {$x1 - $pad_width / 2.0}] [expr {$y_top - 0.86}] [expr {$x2 + 1.0}] [expr {$y_top + 0.86}]

    return [list $x2 $y_top $y_rd1]
}

# ---------------------------------------------------------------------------
# Lossy stretch
# ---------------------------------------------------------------------------

# Offsets of stretch section k from its arm's left edge: node stack, first
# shunt segment, and the span to the next section
proc section_offsets {k} {
    global series_width shunt_arm
    set w [lindex $series_width $k]
    lassign [lindex $shunt_arm $k] shunt_w shunt_l shunt_n
    if {$shunt_n eq ""} { set shunt_n 1 }
    set cap_dx   [expr {max($w - 3.5, 5.2)}]
    set shunt_dx [expr {max($w + 2.0, $cap_dx + 1.5) + $shunt_w / 2.0}]
    set span     [expr {$shunt_dx + ($shunt_n - 1) * ($shunt_w + 1.5) + $shunt_w / 2.0 + 2.0}]
    return [list $cap_dx $shunt_dx $span]
}

# Left edge of a row that holds sections first to last with the last node's
# stack at x_last
proc row_left {first last x_last} {
    set x [expr {$x_last - [lindex [section_offsets $last] 0]}]
    for {set k $first} {$k < $last} {incr k} {
        set x [expr {$x - [lindex [section_offsets $k] 2]}]
    }
    return $x
}

# One row of sections beside a rail, holding list entries k_first to
# k_last, the taper starting at the left and the last node's stack at
# x_last. Each series arm lies along the row, its node shunt sits between it
# and the rail, and its shunt arm stands to its right, out to the VDDT bus
# along the row's far side. side is +1 or -1, the direction away from the
# rail. The row's height follows its longest shunt segment. Node positions
# go to stretch_pos, and the row's left edge and bus are returned.
proc stretch {name first x_last y_edge side k_first k_last} {
    global series_kind series_width series_length shunt_arm stretch_side
    global stretch_pos

    set y_arm [expr {$y_edge + $side * 10.0}]

    set longest 0.0
    foreach arm $shunt_arm {
        set longest [expr {max($longest, [lindex $arm 1])}]
    }
    set bus_offset [expr {max(15.0, 10.0 + $longest + 2.5)}]
    set y_bus [expr {$y_edge + $side * $bus_offset}]

    # left edges, placed from the last section back
    set x [expr {$x_last - [lindex [section_offsets $k_last] 0]}]
    set edges [list $x]
    for {set k [expr {$k_last - 1}]} {$k >= $k_first} {incr k -1} {
        set x [expr {$x - [lindex [section_offsets $k] 2]}]
        set edges [linsert $edges 0 $x]
    }

    for {set k $k_first} {$k <= $k_last} {incr k} {
        set n     [expr {$first + $k}]
        set x0    [lindex $edges [expr {$k - $k_first}]]
        set kind  [lindex $series_kind $k]
        set w     [lindex $series_width $k]
        set cap   [lindex $stretch_side $k]
        lassign [section_offsets $k] cap_dx shunt_dx
        set x_cap [expr {$x0 + $cap_dx}]
        set x_in  [expr {$x0 + 1.5}]
        set x_sh  [expr {$x0 + $shunt_dx}]
        set x_mid [expr {$x0 + $w / 2.0}]

        # series arm, node head toward the rail, its contact rows 0.2 um
        # beyond an rsil body and 0.28 um beyond an rppd one
        if {$kind eq "rsil"} {
            set head_offset [expr {$series_length / 2.0 + 0.2}]
            set y_node [expr {$y_arm - $side * $head_offset}]
            set y_line [expr {$y_arm + $side * $head_offset}]
            device rsil ${name}s$n $x_mid $y_arm \
                w $w l $series_length guard 0 bar 0 vias 0
            centered metal1 $x_mid $y_node [expr {$w + 0.2}] 0.4
            centered metal1 $x_mid $y_line [expr {$w + 0.2}] 0.4
        } else {
            set head_offset [expr {$series_length / 2.0 + 0.28}]
            set y_node [expr {$y_arm - $side * $head_offset}]
            set y_line [expr {$y_arm + $side * $head_offset}]
            device rppd ${name}s$n $x_mid $y_arm \
                w $w l $series_length guard 0 bar 0 vias 0
            head $x_mid $y_node $w
            head $x_mid $y_line $w
        }

        # node shunt, bottom plate to the rail, none where the arm and its
        # wiring already fill the section
        if {$cap > 0} {
            set yc [expr {$y_edge + $side * (1.8 + $cap / 2.0)}]
            cmim ${name}cp$n $x_cap $yc $cap
            rect metal5 [expr {$x_cap - 0.5}] $yc [expr {$x_cap + 0.5}] [expr {$y_edge - $side * 0.6}]
            rect metal6 [expr {$x_cap - 1.0}] $y_node [expr {$x_cap + 1.0}] $yc
        }
        stack 1 6 $x_cap $y_node
        stack 1 6 $x_in $y_line

        # shunt arm from the node head out to the bus. A long one is split
        # into an odd number of segments side by side, joined at alternate
        # ends, so that the row stays low.
        lassign [lindex $shunt_arm $k] shunt_w shunt_l shunt_n
        if {$shunt_n eq ""} { set shunt_n 1 }
        set y_far [expr {$y_node + $side * ($shunt_l + 0.56)}]
        set shunt_pitch [expr {$shunt_w + 1.5}]
        for {set j 0} {$j < $shunt_n} {incr j} {
            set x_seg [expr {$x_sh + $j * $shunt_pitch}]
            device rppd ${name}g${n}_$j $x_seg [expr {($y_node + $y_far) / 2.0}] \
                w $shunt_w l $shunt_l guard 0 bar 0 vias 0
            head $x_seg $y_node $shunt_w
            head $x_seg $y_far $shunt_w
            if {$j > 0} {
                set y_join [expr {$j % 2 ? $y_far : $y_node}]
                rect metal1 [expr {$x_seg - $shunt_pitch - $shunt_w / 2.0}] [expr {$y_join - 0.18}] \
                    [expr {$x_seg + $shunt_w / 2.0}] [expr {$y_join + 0.18}]
            }
        }
        rect metal1 [expr {$x0 + $w - 0.5}] [expr {$y_node - 0.18}] \
            [expr {$x_sh + $shunt_w / 2.0}] [expr {$y_node + 0.18}]
        rect metal1 [expr {$x_seg - 0.25}] $y_far [expr {$x_seg + 0.25}] $y_bus
        stack 1 6 $x_seg $y_bus

        pin [string toupper $name]L$n metal6 $x_in $y_line
        pin [string toupper $name]$n  metal6 $x_cap $y_node
        set stretch_pos($name,line,$n) [list $x_in $y_line]
        set stretch_pos($name,node,$n) [list $x_cap $y_node]
    }

    # VDDT bus
    rect metal6 [lindex $edges 0] [expr {$y_bus - 1.0}] [expr {$x_last + 8.0}] [expr {$y_bus + 1.0}]
    return [list [lindex $edges 0] $y_bus]
}

# ---------------------------------------------------------------------------
# Dummy loads
# ---------------------------------------------------------------------------

# Off-tap load below the bottom rail: C_D in series with a row of off
# npn13G2 units, their base on an rppd to VSS as in an off tap. The
# collectors go to the VDDT1 riser at x_riser, the only supply nearby. The
# node's own C_P is drawn beside C_D and carries its pin, because a route
# back to the line's column would add about 10 fF of wiring that no corner
# moves.
proc dummy_tap_load {name node x_riser cp_name cp_side} {
    global dummy_units dummy_cd dummy_rb dummy_drop unit_pitch rb_width
    global y_rail_bot

    set yr    [expr {$y_rail_bot - $dummy_drop}]
    set x_rb  [expr {$x_riser + 4.0}]
    set x0    [expr {$x_rb + 5.5}]
    set x_last [expr {$x0 + ($dummy_units - 1) * $unit_pitch}]

    # npn13G2 row
    for {set u 0} {$u < $dummy_units} {incr u} {
        set xu [expr {$x0 + $u * $unit_pitch}]
        put_cell npn13G2 ${name}q$u $xu $yr

        rect metal1 [expr {$xu - 0.975}] [expr {$yr + 1.02}] [expr {$xu + 0.975}] [expr {$yr + 2.2}]
        centered via1 $xu [expr {$yr + 1.95}] 1.6 0.42
        rect metal1 [expr {$xu - 0.925}] [expr {$yr - 2.2}] [expr {$xu + 0.925}] [expr {$yr - 1.01}]
        centered via1 $xu [expr {$yr - 1.95}] 1.5 0.42
        centered via2 $xu $yr 1.4 1.0
        centered psc $xu [expr {$yr - 2.88}] 4.8 0.36
    }

    # collector strap out to the riser, base strap on to C_D
    lassign $dummy_cd cd_w cd_l
    set x_cd [expr {$x_last + 6.0 + $cd_w / 2.0}]
    rect metal2 [expr {$x_riser - 0.2}] [expr {$yr + 1.64}] [expr {$x_last + 0.975}] [expr {$yr + 2.26}]
    stack 2 6 $x_riser [expr {$yr + 1.95}]
    rect metal2 [expr {$x_rb - 0.2}] [expr {$yr - 2.26}] [expr {$x_last + 4.0}] [expr {$yr - 1.64}]

    # VSS: emitters, substrate ring and the rail
    set x_tie [expr {$x_last + 2.4}]
    rect metal3 [expr {$x_rb - 0.2}] [expr {$yr - 0.7}] [expr {$x_tie + 0.2}] [expr {$yr + 0.7}]
    rect metal1 [expr {$x0 - 2.6}] [expr {$yr - 3.11}] [expr {$x_tie + 0.2}] [expr {$yr - 2.65}]
    stack 1 3 $x_tie [expr {$yr - 2.88}]
    set y_tap [expr {$y_rail_bot + 0.6}]
    rect metal3 [expr {$x_tie - 0.2}] [expr {$yr - 3.08}] [expr {$x_tie + 0.2}] $y_tap
    stack 3 5 $x_tie $y_tap

    # base resistor, top end on the base strap, bottom end on VSS
    set y_r1 [expr {$yr + 1.0}]
    set y_r2 [expr {$y_r1 - $dummy_rb - 0.56}]
    device rppd ${name}rb $x_rb [expr {($y_r1 + $y_r2) / 2.0}] w $rb_width l $dummy_rb \
        guard 0 bar 0 vias 0
    foreach yt [list $y_r1 $y_r2] {
        centered metal1 $x_rb $yt 0.5 0.36
    }
    via 1 $x_rb $y_r1
    rect metal2 [expr {$x_rb - 0.2}] [expr {$yr - 2.26}] [expr {$x_rb + 0.2}] $y_r1
    stack 1 3 $x_rb $y_r2
    rect metal3 [expr {$x_rb - 0.2}] $y_r2 [expr {$x_rb + 0.2}] $yr

    # C_D, bottom plate on the base strap
    set y_cd [expr {$yr - 1.0}]
    device cap_cmim ${name}cd $x_cd $y_cd w $cd_w l $cd_l
    stack 2 5 [expr {$x_last + 3.5}] [expr {$yr - 1.95}]
    rect metal5 [expr {$x_last + 3.1}] [expr {$yr - 2.36}] [expr {$x_cd - $cd_w / 2.0 + 1.0}] [expr {$yr - 1.54}]

    # the node: C_P beside C_D, bottom plate up to the rail
    set x_cp [expr {$x_cd + $cd_w / 2.0 + 3.0 + $cp_side / 2.0}]
    cmim $cp_name $x_cp $y_cd $cp_side
    rect metal5 [expr {$x_cp - 0.5}] $y_cd [expr {$x_cp + 0.5}] $y_rail_bot
    centered metal6 $x_cd $y_cd 2.0 2.0
    rect metal6 $x_cd [expr {$y_cd - 1.0}] $x_cp [expr {$y_cd + 1.0}]
    centered metal6 $x_cp $y_cd 2.0 2.0
    pin $node metal6 $x_cp $y_cd
}

# Cascode drain of a tap, drawn as in the tap and held off with gate and
# source at VDD, so that its node sees the same drain and overlap
# capacitance. Its source plate meets a VDD strip on Metal3 along the lane.
proc dummy_drain {name xc x_node y_node} {
    global y_cascode y_drain y_vdd_top cas_finger cas_fingers cas_contact
    global cas_pitch cas_tab cas_lift

    set half  [expr {$cas_fingers * $cas_pitch / 2.0}]
    set y_bot [expr {$y_cascode - $cas_finger / 2.0}]
    set y_top [expr {$y_cascode + $cas_finger / 2.0}]
    set y_pad [expr {$y_bot - $cas_tab - 0.22}]
    rect ndiff [expr {$xc - $half - 0.15}] $y_bot [expr {$xc + $half + 0.15}] $y_top

    # gate fingers, contacted below the source tabs
    for {set k 0} {$k < $cas_fingers} {incr k} {
        set xp [expr {$xc - $half + $cas_pitch * ($k + 0.5)}]
        rect nmos [expr {$xp - 0.065}] $y_bot [expr {$xp + 0.065}] $y_top
        rect poly [expr {$xp - 0.065}] $y_top [expr {$xp + 0.065}] [expr {$y_top + 0.18}]
        rect poly [expr {$xp - 0.065}] [expr {$y_pad + 0.15}] [expr {$xp + 0.065}] $y_bot
        centered poly     $xp $y_pad 0.3 0.3
        centered polycont $xp $y_pad 0.16 0.16
        centered metal1   $xp $y_pad 0.26 0.16
    }

    # contact tabs, drain up to the drain strap, source down on Metal2
    set y_plate  [expr {$y_pad - 0.08}]
    set y_source [expr {$y_bot - 0.07 - $cas_contact / 2.0}]
    for {set k 0} {$k <= $cas_fingers} {incr k} {
        set xs [expr {$xc - $half + $cas_pitch * $k}]
        if {$k % 2 == 1} {
            set y_dc [expr {$y_top + 0.07 + $cas_lift}]
            rect ndiff  [expr {$xs - 0.15}] $y_top [expr {$xs + 0.15}] [expr {$y_top + $cas_tab + $cas_lift}]
            rect ndiffc [expr {$xs - 0.08}] $y_dc [expr {$xs + 0.08}] [expr {$y_dc + $cas_contact}]
            rect metal1 [expr {$xs - 0.13}] $y_dc [expr {$xs + 0.13}] $y_drain
        } else {
            rect ndiff  [expr {$xs - 0.15}] [expr {$y_bot - $cas_tab}] [expr {$xs + 0.15}] $y_bot
            rect ndiffc [expr {$xs - 0.08}] [expr {$y_bot - 0.07 - $cas_contact}] [expr {$xs + 0.08}] [expr {$y_bot - 0.07}]
            rect metal1 [expr {$xs - 0.13}] [expr {$y_bot - 0.07 - $cas_contact}] [expr {$xs + 0.13}] [expr {$y_bot - 0.07}]
            rect via1   [expr {$xs - 0.13}] [expr {$y_source - 0.13}] [expr {$xs + 0.13}] [expr {$y_source + 0.13}]
            rect metal2 [expr {$xs - 0.13}] $y_plate [expr {$xs + 0.13}] [expr {$y_source + 0.15}]
        }
    }

    # drain strap, source plate onto the VDD strip, gate bar to VDD
    set xa [expr {$xc - $half - 0.13}]
    set xb [expr {$xc + $half + 0.13}]
    set y_low [expr {$y_vdd_top - 1.4}]
    rect metal1 [expr {$xa + $cas_pitch}] [expr {$y_drain - 0.2}] [expr {$xb - $cas_pitch}] [expr {$y_drain + 0.2}]
    rect metal2 [expr {$xa - 0.05}] $y_low [expr {$xb + 0.05}] $y_plate
    rect metal3 [expr {$xa - 0.05}] $y_low [expr {$xb + 0.05}] [expr {$y_vdd_top + 0.3}]
    rect via2 [expr {$xa + 0.3}] [expr {$y_low + 0.2}] [expr {$xb - 0.3}] [expr {$y_low + 0.6}]
    set xg [expr {$xc - $half - 1.175}]
    rect metal1 $xg [expr {$y_pad - 0.08}] [expr {$xc + $half - $cas_pitch / 2.0 + 0.13}] [expr {$y_pad + 0.08}]
    rect metal1 [expr {$xg - 0.3}] [expr {$y_vdd_top - 0.275}] [expr {$xg + 0.3}] [expr {$y_vdd_top + 0.275}]
    stack 1 3 $xg $y_vdd_top

    # substrate ties on the VSS lane below, as the tap's units give its cascode
    rect psc [expr {$xa + 0.3}] -0.18 [expr {$xb - 0.3}] 0.18
    rect metal1 [expr {$xa + 0.2}] -0.23 [expr {$xb - 0.2}] 0.23
    rect via1 [expr {$xa + 0.5}] -0.1 [expr {$xb - 0.5}] 0.1
    rect metal2 [expr {$xa + 0.2}] -0.23 [expr {$xb - 0.2}] 0.23
    rect via2 [expr {$xa + 0.5}] -0.1 [expr {$xb - 0.5}] 0.1

    # drain to the output line node, one plate up to the node so that the
    # jog leaves no notch under the shunt
    stack 1 6 $xc $y_drain
    rect metal6 [expr {min($xc, $x_node) - 1.0}] [expr {$y_drain - 0.86}] \
        [expr {max($xc, $x_node) + 1.0}] $y_node
}

# ---------------------------------------------------------------------------
# Supply, bias and sense lanes
# ---------------------------------------------------------------------------

proc lanes {x_left x_right} {
    global y_vdd_top y_sense y_vss_low y_vb y_vdd_low
    rect metal3 $x_left -0.7 $x_right 0.7
    rect metal3 $x_left [expr {$y_sense - 0.35}] $x_right [expr {$y_sense + 0.35}]
    foreach y [list $y_vdd_top $y_vss_low $y_vb $y_vdd_low] {
        rect metal3 $x_left [expr {$y - 0.3}] $x_right [expr {$y + 0.3}]
    }
    set x [expr {$x_left + 0.5}]
    pin VSS   metal3 $x 0
    pin VDD   metal3 $x $y_vdd_top
    pin SENSE metal3 $x $y_sense
    pin VB    metal3 $x $y_vb
}

# ---------------------------------------------------------------------------
# Core
# ---------------------------------------------------------------------------

if {$top eq "ttd_tap4"} {

    # one four-unit tap on its own
    set sel [tap 0 0 ""]
    set y_cd [expr {$y_cd_bot + [lindex $cd_side 0] / 2.0 + 0.6}]
    rect metal6 [expr {$x_cd - 1.0}] [expr {$y_cd - 3.0}] [expr {$x_cd + 1.0}] [expr {$y_cd + 3.0}]
    rect metal6 [expr {$x_cascode - 1.0}] [expr {$y_drain - 0.86}] [expr {$x_cascode + 1.0}] [expr {$y_drain + 2.2}]
    lanes -4.0 39.0
    foreach y [list $y_rail_bot $y_rail_top] {
        rect metal5 [expr {$x_vss_strap - 1.0}] $y [expr {$x_vss_strap + 1.0}] [expr {$y + $rail_width}]
    }
    pin IN    metal6 $x_cd $y_cd
    pin OUT   metal6 $x_cascode [expr {$y_drain + 1.5}]
    pin SEL   metal1 {*}$sel

} else {

    # eight taps at the line pitch
    for {set i 0} {$i < 8} {incr i} {
        set xr [expr {$i * $pitch}]
        set sel [tap $i $xr $i]
        pin SEL$i metal1 {*}$sel
    }

    # input line nodes, taps on nodes 1 to 8, IN9 with its dummy load
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {($k - 1) * $pitch + $x_cd}]
        set yc [shunt_in cpi$k $x [lindex $cpi_side $k]]
        if {$k >= 1 && $k <= 8} {
            rect metal6 [expr {$x - 1.0}] $yc [expr {$x + 1.0}] [expr {$y_cd_bot + 3.0}]
        }
        set y_in($k) $yc
        pin IN$k metal6 $x $yc
    }

    # output line nodes, with four offset sections past the last tap
    for {set k 0} {$k <= 13} {incr k} {
        set x [expr {($k - 1) * $pitch + $x_cascode}]
        set yc [shunt_out cpo$k $x [lindex $cpo_side $k]]
        if {$k >= 1 && $k <= 8} {
            rect metal6 [expr {$x - 1.0}] [expr {$y_drain - 0.86}] [expr {$x + 1.0}] $yc
        }
        set y_out($k) $yc
        pin OUT$k metal6 $x $yc
    }

    # lossy stretch, a row outside each rail, each row ending at its far end
    set x_dec2  [expr {8 * $pitch + 33.0}]
    set x_dec2_end [expr {$x_dec2 + $dec_count * ($dec_side + 2.2) - 2.2}]
    set x_t1    [expr {8 * $pitch + $x_cd}]
    set x_t2    [expr {$x_dec2 - 21.5}]
    set y_t1    [expr {$y_cpi_top + 2.0}]
    set y_t2    [expr {$y_rail_top + $rail_width + 1.2}]
    set x_feed1 [expr {$x_t1 + 5.39}]
    set x_feed2 [expr {$x_t2 - 15.5}]
    set last    [expr {[llength $series_width] - 1}]

    # A long stretch folds: its first sections go to a second row inside
    # the rail, left of the ports, split where both rows end alike.
    set x_left  [expr {-$pitch + 4.0}]
    set x_inner [expr {$x_left - 14.0}]
    set split   0
    set reach   [row_left 0 $last $x_feed1]
    for {set m 1} {$m <= $last} {incr m} {
        set edge [expr {min([row_left $m $last $x_feed1], [row_left 0 [expr {$m - 1}] $x_inner])}]
        if {$edge > $reach} {
            set reach $edge
            set split $m
        }
    }

    lassign [stretch in 10 $x_feed1 $y_rail_bot -1 $split $last] x_row1 y_bus1
    lassign [stretch out 14 $x_feed2 [expr {$y_rail_top + $rail_width}] 1 $split $last] x_row2 y_bus2
    if {$split > 0} {
        set x_fold [expr {min($x_row1, $x_row2) - 3.0}]
        set k_end [expr {$split - 1}]
        lassign [stretch in 10 $x_inner [expr {$y_rail_bot + $rail_width}] 1 0 $k_end] x_in1 y_in1
        lassign [stretch out 14 $x_inner $y_rail_top -1 0 $k_end] x_in2 y_in2
        set x_fold [expr {min($x_fold, $x_in1 - 3.0, $x_in2 - 3.0)}]

        # the inner buses join the outer ones beyond the rows' left ends
        foreach {y_a y_b x_a x_b} [list $y_bus1 $y_in1 $x_row1 $x_in1 $y_bus2 $y_in2 $x_row2 $x_in2] {
            rect metal6 [expr {$x_fold - 1.0}] [expr {$y_a - 1.0}] $x_a [expr {$y_a + 1.0}]
            rect metal6 [expr {$x_fold - 1.0}] [expr {$y_b - 1.0}] $x_b [expr {$y_b + 1.0}]
            rect metal6 [expr {$x_fold - 1.0}] [expr {min($y_a, $y_b)}] [expr {$x_fold + 1.0}] [expr {max($y_a, $y_b)}]
        }
    }

    # lanes and rails along the rows
    set x_rail  [expr {min($x_left, $x_row1, $x_row2) - 2.0}]
    if {$split > 0} {
        set x_rail [expr {min($x_rail, $x_fold - 3.0)}]
    }
    set x_right [expr {7 * $pitch + $x_vdd_strap + 1.6}]
    set x_dec1  [expr {8 * $pitch + $x_cd + 1.5 * $pad_width + 4.0}]
    set x_end   [expr {$x_dec1 + $dec_count * ($dec_side + 2.2)}]
    lanes $x_left $x_right
    rect metal5 $x_rail $y_rail_bot $x_end [expr {$y_rail_bot + $rail_width}]
    rect metal5 $x_rail $y_rail_top [expr {12 * $pitch + $x_cascode + 3.0}] [expr {$y_rail_top + $rail_width}]

    # terminations, the input end above its rail, the output end left of
    # its decaps, each fed from the last node of its stretch. Without the
    # pad the input rsil stands on the feed itself.
    if {$term_pad} {
        set x_head2 [expr {$x_t2 - 5.0}]
    } else {
        set x_t1 $x_feed1
        set x_head2 [expr {$x_t2 - 1.0}]
    }
    lassign [termination 1 $x_t1 $y_t1] x_r1 y_ps1 y_rd1
    lassign [termination 2 $x_t2 $y_t2] x_r2 y_ps2 y_rd2
    set y_node1 [lindex $stretch_pos(in,node,[expr {10 + $last}]) 1]
    set y_node2 [lindex $stretch_pos(out,node,[expr {14 + $last}]) 1]
    rect metal6 [expr {$x_feed1 - 0.86}] $y_node1 [expr {$x_feed1 + 0.86}] $y_t1
    rect metal6 [expr {$x_feed2 - 1.0}] $y_t2 [expr {$x_feed2 + 1.0}] $y_node2
    rect metal6 [expr {$x_feed2 - 0.86}] [expr {$y_t2 - 0.86}] $x_head2 [expr {$y_t2 + 0.86}]

    # decaps, each split into plates the generator can draw
    set y_dec1 [expr {$y_rail_bot + $rail_width + 0.5 + $dec_side / 2.0 + 0.6}]
    set y_dec2 [expr {$y_rail_top + $rail_width + 1.0 + $dec_side / 2.0 + 0.6}]
    for {set j 0} {$j < $dec_count} {incr j} {
        set dx [expr {$dec_side / 2.0 + 0.6 + $j * ($dec_side + 2.2)}]
        cmim dec1_$j [expr {$x_dec1 + $dx}] $y_dec1 $dec_side
        cmim dec2_$j [expr {$x_dec2 + $dx}] $y_dec2 $dec_side
    }
    set x_dec1_end [expr {$x_dec1 + $dec_count * ($dec_side + 2.2) - 2.2}]
    rect metal5 $x_dec1 $y_rail_bot $x_dec1_end [expr {$y_dec1 - $dec_side / 2.0}]
    rect metal5 $x_dec2 $y_rail_top $x_dec2_end [expr {$y_dec2 - $dec_side / 2.0}]

    # termination straps across the decap plates, and the stretch buses
    rect metal6 [expr {$x_r1 - 1.0}] [expr {min($y_ps1, $y_dec1)}] [expr {$x_r1 + 1.0}] $y_rd1
    rect metal6 [expr {$x_r1 - 1.0}] [expr {$y_dec1 - 1.0}] [expr {$x_dec1_end - 1.0}] [expr {$y_dec1 + 1.0}]
    set x_riser [expr {$x_dec1 + 15.0}]
    rect metal6 $x_feed1 [expr {$y_bus1 - 1.0}] [expr {$x_riser + 1.0}] [expr {$y_bus1 + 1.0}]
    rect metal6 [expr {$x_riser - 1.0}] $y_bus1 [expr {$x_riser + 1.0}] $y_dec1
    rect metal6 $x_feed2 [expr {$y_bus2 - 1.0}] [expr {$x_dec2 + 10.0}] [expr {$y_bus2 + 1.0}]
    rect metal6 [expr {$x_r2 - 1.0}] [expr {min($y_ps2, $y_dec2)}] [expr {$x_r2 + 1.0}] $y_rd2
    rect metal6 [expr {$x_r2 - 1.0}] [expr {$y_dec2 - 1.0}] [expr {$x_dec2_end - 1.0}] [expr {$y_dec2 + 1.0}]
    pin VDDT1 metal6 $x_r1 $y_dec1
    pin VDDT2 metal6 $x_r2 $y_dec2

    # dummy loads, the VDD and VSS lanes carried on for the drains
    set x_dummy [expr {$x_t1 - $pad_width / 2.0 - 7.6}]
    dummy_tap_load dti9 IN9 $x_riser cpi9 [lindex $cpi_side 9]
    for {set k 9} {$k <= 13} {incr k} {
        set x [expr {($k - 1) * $pitch + $x_cascode}]
        dummy_drain ddo$k [expr {$k == 9 ? $x_dummy : $x - 3.5}] $x $y_out($k)
    }
    rect metal3 $x_right [expr {$y_vdd_top - 0.3}] [expr {12 * $pitch + $x_cascode - 3.5}] [expr {$y_vdd_top + 0.3}]
    rect metal3 $x_right -0.7 [expr {12 * $pitch + $x_cascode + 3.0}] 0.7

    # VSS strap at the port end
    rect metal4 [expr {-$pitch + $x_vss_strap - 0.75}] $y_rail_bot \
        [expr {-$pitch + $x_vss_strap + 0.75}] [expr {$y_rail_top + $rail_width}]
    foreach y [list 0 $y_vss_low] {
        centered via3 [expr {-$pitch + $x_vss_strap}] $y 1.2 0.4
    }
    foreach y [list $y_rail_bot $y_rail_top] {
        centered via4 [expr {-$pitch + $x_vss_strap}] [expr {$y + $rail_width / 2.0}] 1.2 0.8
    }
}

# ---------------------------------------------------------------------------
# Write
# ---------------------------------------------------------------------------

select top cell
puts "bounding box: [box values]"
gds write $out_gds
quit -noprompt
