namespace eval ::ag::tile {}

# the probed cell of pair P: the far column, row 2p for even p and 2p+1 for odd p, so that a
# checkerboard puts both stored values among the probed cells
proc ::ag::tile::probe_cell {spec p} {
    return [list [expr {2 * $p + $p % 2}] [expr {[dict get $spec cols] - 1}]]
}

# place CELL with its origin at (x, y); flipped ("v") cells keep their footprint [y, y + h]
# the flat name of storage node NODE (q or qb) of cell (r, c): the tile's net for a probed cell,
# else the instance's net as a flattened netlist names it
proc ::ag::tile::node_name {spec r c node} {
    set p [expr {$r / 2}]
    if {[list $r $c] eq [probe_cell $spec $p]} { return ${node}_p$p }
    return xr${r}c${c}_$node
}

proc ::ag::tile::place {cell x y {orient ""} {h 0}} {
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [::ag::draw::u $x] [::ag::draw::u $y]
    } else {
        getcell $cell $orient child 0 0 parent [::ag::draw::u $x] [::ag::draw::u [expr {$y + $h}]]
    }
}

proc ::ag::tile::draw {spec sizes bitg perg sag colg} {
    namespace import -force ::ag::draw::*
    set rows [dict get $spec rows]; set cols [dict get $spec cols]
    set W [dict get $bitg w]; set H [dict get $bitg h]
    set wp [dict get $perg w]
    set vdd_x {-0.70 -0.30}
    set vss_x {-1.30 -0.90}
    set xp [expr {-1.60 - $wp}]
    set xr [expr {$cols * $W}]
    set ytop [expr {$rows * $H}]
    newcell ag_tile
    # -- array: row r at y = r H, odd rows flipped so that each pair shares its VDD rail
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            if {$r % 2} { place ag_bitcell [expr {$c * $W}] [expr {$r * $H}] v $H } else { place ag_bitcell [expr {$c * $W}] [expr {$r * $H}] }
            identify xr${r}c${c}
        }
    }
    # -- periphery column: footswitch in the lower half of each pair, clamp in the upper half
    for {set p 0} {$p < $rows / 2} {incr p} {
        place ag_footswitch $xp [expr {2 * $p * $H}]
        identify xfs$p
        place ag_clamp $xp [expr {(2 * $p + 1) * $H}]
        identify xcl$p
    }
    # -- straps and rail extensions in the top cell
    rect m2 {*}[lindex $vdd_x 0] 0 [lindex $vdd_x 1] $ytop
    rect m2 [lindex $vss_x 0] 0 [lindex $vss_x 1] $ytop
    set vxc [expr {[lindex $vss_x 0] - 0.30}]
    for {set r 0} {$r < $rows} {incr r} {
        set y0 [expr {$r * $H}]
        # cell-relative {y1 y2} -> tile y for row r
        foreach key {vx_y vss_y vdd_y wl_y} {
            lassign [dict get $bitg $key] a b
            if {$r % 2} { set ab [list [expr {$y0 + $H - $b}] [expr {$y0 + $H - $a}]] } else { set ab [list [expr {$y0 + $a}] [expr {$y0 + $b}]] }
            set Y($key) $ab
        }
        lassign $Y(vx_y) a b;  rect m1 [expr {$xp + $wp}] $a 0 $b
        lassign $Y(vdd_y) a b; rect m1 [lindex $vdd_x 0] $a 0 $b
        # the VDD rail of an odd row goes on across the column to a pfet clamp's ntap (its nwell)
        if {$r % 2 && [string index [dict get $sizes clamp type] 0] eq "p"} { rect m1 [expr {$xp + [dict get $perg x0]}] $a [lindex $vdd_x 0] [expr {$r * $H + 0.46}] }
        lassign $Y(vss_y) a b; rect m1 [expr {$xp + $wp}] $a 0 $b
    }
    # one via per merged rail: VDD at the middle of each pair, VSS on each pair boundary
    set xvdd [expr {([lindex $vdd_x 0] + [lindex $vdd_x 1]) / 2.0}]
    set xvss [expr {([lindex $vss_x 0] + [lindex $vss_x 1]) / 2.0}]
    set vssh [expr {[lindex [dict get $bitg vss_y] 1] / 2.0}]
    for {set p 0} {$p <= $rows / 2} {incr p} {
        if {$p < $rows / 2} { cut via1 $xvdd [expr {(2 * $p + 1) * $H}] }
        set y [expr {2 * $p * $H}]
        if {$p == 0} { set y $vssh } elseif {$p == $rows / 2} { set y [expr {$ytop - $vssh}] }
        cut via1 $xvss $y
    }
    # -- column periphery, above and below the array
    set pg [dict get $colg ag_precharge]; set wg [dict get $colg ag_write_driver]; set lg [dict get $colg ag_output_latch]
    set top [column_top $spec $bitg $pg $wg $ytop]
    set bot [column_bottom $spec $sizes $bitg $sag $lg]
    dict with top {}
    dict with bot {}
    set xa [expr {($cols + 1) * $W}]
    set xvp1 [expr {$xa + 0.40}]; set xvp2 [expr {$xa + 1.40}]
    set xvddp [expr {($xvp1 + $xvp2) / 2.0}]

    # VDDA: the array's strap up to the precharge rail
    lassign [dict get $pg vdda_y] a b
    rect m2 {*}[lindex $vdd_x 0] $ytop [lindex $vdd_x 1] [expr {$yP0 + $b}]
    rail $yP0 [dict get $pg vdda_y] [lindex $vdd_x 0] 0
    railvia $xvdd $yP0 [dict get $pg vdda_y]
    # VSS: the array's strap down to the latches and up to the write drivers
    lassign [dict get $wg vss_y] a b
    rect m2 [lindex $vss_x 0] [expr {$yL0 + [lindex [dict get $lg vss_y] 0]}] [lindex $vss_x 1] [expr {$yW0 + $b}]
    rail $yW0 [dict get $wg vss_y] [lindex $vss_x 0] 0
    railvia $xvss $yW0 [dict get $wg vss_y]
    rail $yL0 [dict get $lg vss_y] [lindex $vss_x 0] 0
    railvia $xvss $yL0 [dict get $lg vss_y]
    rail $ytap {-0.115 0.115} [lindex $vss_x 0] [expr {$cols * $W}]
    railvia $xvss $ytap {-0.115 0.115}
    foreach y0 [list $yA0 $yB0] x2 [list 0 $W] {
        rail $y0 [dict get $sag y_vss] [lindex $vss_x 0] $x2
        railvia $xvss $y0 [dict get $sag y_vss]
    }
    # VDDP: a strap right of row B from the latches up to the write drivers
    rect m2 $xvp1 [expr {$yL0 + [lindex [dict get $lg vddp_y] 0]}] $xvp2 [expr {$yW0 + [lindex [dict get $wg vddp_y] 1]}]
    rail $yW0 [dict get $wg vddp_y] [expr {$cols * $W}] $xvp2
    railvia $xvddp $yW0 [dict get $wg vddp_y]
    rail $yL0 [dict get $lg vddp_y] [expr {$cols * $W}] $xvp2
    railvia $xvddp $yL0 [dict get $lg vddp_y]
    foreach y0 [list $yA0 $yB0] x1 [list [expr {$cols * $W}] $xa] {
        rail $y0 [dict get $sag y_vdd] $x1 $xvp2
        railvia $xvddp $y0 [dict get $sag y_vdd]
    }
    # SAE: row B's strap joins row A's by metal2 left of the array; row A's runs on to the pin
    set ysa [expr {$yA0 + [dict get $sag y_sae]}]; set ysb [expr {$yB0 + [dict get $sag y_sae]}]
    set xs -0.46
    rect m1 $xp [expr {$ysa - 0.14}] 0 [expr {$ysa + 0.14}]
    rect m1 [expr {$xs - 0.16}] [expr {$ysb - 0.14}] $W [expr {$ysb + 0.14}]
    rect m2 [expr {$xs - 0.14}] [expr {$ysb - 0.20}] [expr {$xs + 0.14}] [expr {$ysa + 0.20}]
    foreach y [list $ysa $ysb] { cut via1 $xs $y }
    # PRE_B and WEN out to the left edge
    rail $yP0 [dict get $pg pre_b_y] $xp 0
    rail $yW0 [dict get $wg wen_y] $xp 0

    # -- labels: pins in port order DIN DOUT WL FS PRE_B WEN SAE VDDA VDDP VSS VSSA, then inner nets
    set idx 1
    set yt $yT
    for {set c 0} {$c < $cols} {incr c} {
        set x [expr {$c * $W + [dict get $wg x_din]}]
        pin DIN$c m2 [expr {$x - 0.14}] [expr {$yt - 0.30}] [expr {$x + 0.14}] $yt $idx; incr idx
    }
    for {set c 0} {$c < $cols} {incr c} {
        set x [expr {$c * $W + [dict get $lg x_dout]}]
        pin DOUT$c m2 [expr {$x - 0.14}] $yL0 [expr {$x + 0.14}] [expr {$yL0 + 0.30}] $idx; incr idx
    }
    for {set r 0} {$r < $rows} {incr r} {
        lassign [dict get $bitg wl_y] a b
        set y0 [expr {$r * $H}]
        if {$r % 2} { set ab [list [expr {$y0 + $H - $b}] [expr {$y0 + $H - $a}]] } else { set ab [list [expr {$y0 + $a}] [expr {$y0 + $b}]] }
        pin WL$r m1 [expr {$xr - 0.40}] [lindex $ab 0] $xr [lindex $ab 1] $idx; incr idx
    }
    lassign [dict get $perg fs_y] a b
    for {set p 0} {$p < $rows / 2} {incr p} {
        pin FS$p m1 $xp [expr {2 * $p * $H + $a}] [expr {$xp + 0.30}] [expr {2 * $p * $H + $b}] $idx; incr idx
    }
    lassign [dict get $pg pre_b_y] a b
    pin PRE_B m1 $xp [expr {$yP0 + $a}] [expr {$xp + 0.30}] [expr {$yP0 + $b}] $idx; incr idx
    lassign [dict get $wg wen_y] a b
    pin WEN m1 $xp [expr {$yW0 + $a}] [expr {$xp + 0.30}] [expr {$yW0 + $b}] $idx; incr idx
    pin SAE m1 $xp [expr {$ysa - 0.14}] [expr {$xp + 0.30}] [expr {$ysa + 0.14}] $idx; incr idx
    lassign [dict get $pg vdda_y] a b
    pin VDDA m2 {*}[lindex $vdd_x 0] [expr {$yP0 + $b - 0.30}] [lindex $vdd_x 1] [expr {$yP0 + $b}] $idx; incr idx
    pin VDDP m2 $xvp1 [expr {$yW0 + [lindex [dict get $wg vddp_y] 1] - 0.30}] $xvp2 [expr {$yW0 + [lindex [dict get $wg vddp_y] 1]}] $idx; incr idx
    lassign [dict get $wg vss_y] a b
    pin VSS m2 [lindex $vss_x 0] [expr {$yW0 + $b - 0.30}] [lindex $vss_x 1] [expr {$yW0 + $b}] $idx; incr idx
    lassign [dict get $perg vssa_x] a b
    # VSSA runs the tile's height in the top cell too, so that the pin stays on its net whatever the
    # column's cells hold
    rect m2 [expr {$xp + $a}] 0 [expr {$xp + $b}] $ytop
    pin VSSA m2 [expr {$xp + $a}] [expr {$ytop - 0.40}] [expr {$xp + $b}] $ytop $idx; incr idx
    lassign [dict get $perg bus_x] a b
    for {set p 0} {$p < $rows / 2} {incr p} {
        set yc [expr {(2 * $p + 1) * $H}]
        pin vxgnd$p m2 [expr {$xp + $a}] [expr {$yc - 0.10}] [expr {$xp + $b}] [expr {$yc + 0.10}]
    }
    # every storage node labelled in the top cell with its name in the flat netlist (xr<r>c<c>_q, or
    # q_p<p> for the probed cells), so that benches reach them under a layout fault too (DR-4)
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            foreach {node key} {q q_li qb qb_li} {
                set name [::ag::tile::node_name $spec $r $c $node]
                lassign [dict get $bitg $key] x1 y1 x2 y2
                if {$r % 2} { lassign [list [expr {$H - $y2}] [expr {$H - $y1}]] y1 y2 }
                rect li [expr {$c * $W + $x1}] [expr {$r * $H + $y1}] [expr {$c * $W + $x2}] [expr {$r * $H + $y2}]
                pin $name li [expr {$c * $W + $x1}] [expr {$r * $H + $y1}] [expr {$c * $W + $x2}] [expr {$r * $H + $y2}]
            }
        }
    }
    return [dict create w [expr {$xvp2 - $xp}] h [expr {$yt - $yL0}] xp $xp yL0 $yL0 ytop $yt yA0 $yA0 yB0 $yB0 yP0 $yP0 yW0 $yW0]
}

# COLUMN PERIPHERY

# metal2 to metal3 via at (x, y): its metal2 pad reaches 0.045 um past the cut along y, its metal3 pad
# 0.33 um square
proc ::ag::tile::via2 {x y} {
    ::ag::draw::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    ::ag::draw::rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    ::ag::draw::rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# metal2 up to metal4 at (x, y); the metal3 pad is 0.50 um square to meet metal3's least area
proc ::ag::tile::via24 {x y} {
    via2 $x $y
    ::ag::draw::rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    ::ag::draw::rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    ::ag::draw::rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# a vertical run of LAYER centred at X from Y1 to Y2, WIDTH wide
proc ::ag::tile::vline {layer x y1 y2 {width 0.28}} {
    ::ag::draw::rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# a horizontal run of LAYER centred at Y from X1 to X2, each end reaching half the width past its x
proc ::ag::tile::hline {layer y x1 x2 {width 0.28}} {
    set h [expr {$width / 2.0}]
    ::ag::draw::rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

# metal2 from (x1, y0) down to y, across to x2 and down to y3: a jog of one net between two columns
proc ::ag::tile::jog {x1 y0 y x2 y3} {
    vline m2 $x1 [expr {$y - 0.14}] $y0
    hline m2 $y $x1 $x2
    vline m2 $x2 $y3 [expr {$y + 0.14}]
}

# Floor plan below the array, top down: gap 1, the sense amplifiers of the even columns (row A), gap 2, those
# of the odd columns (row B, one pitch to the right), gap 3, the output latches, one a column. Each amplifier
# is two pitches wide with its inputs at the top and its outputs at the bottom.
# - gap 1: an even column's bitlines jog on metal2 to its amplifier's inputs; an odd column's go up to metal3,
#   BL moved right clear of the even amplifier's outputs, and run down over row A
# - gap 2: the odd column's bitlines come down to metal2 and jog to row B's inputs; row A's outputs go up
#   to metal4 and run down over row B
# - gap 3: every column's outputs come to metal2 and jog to its latch
# Returns a dict of the rows' y.
proc ::ag::tile::column_bottom {spec sizes bitg sag lag} {
    namespace import -force ::ag::draw::*
    set cols [dict get $spec cols]
    set W [dict get $bitg w]
    set hs [dict get $sag h]
    set xbl [expr {([lindex [dict get $bitg bl_x] 0] + [lindex [dict get $bitg bl_x] 1]) / 2.0}]
    set xblb [expr {([lindex [dict get $bitg blb_x] 0] + [lindex [dict get $bitg blb_x] 1]) / 2.0}]
    set xinp [dict get $sag x_inp]; set xinn [dict get $sag x_inn]
    set xon [dict get $sag x_outn]; set xop [dict get $sag x_outp]
    # an odd column's BL over row A: clear of the even amplifier's output stacks by metal3 spacing
    set xbl3 [expr {$xop + 0.25 + 0.30 + 0.15 + 0.05}]

    set yA1 -2.00; set yA0 [expr {$yA1 - $hs}]
    set yB1 [expr {$yA0 - 2.00}]; set yB0 [expr {$yB1 - $hs}]
    set yL1 [expr {$yB0 - 2.00}]; set yL0 [expr {$yL1 - [dict get $lag h]}]

    for {set c 0} {$c < $cols} {incr c} {
        set x0 [expr {$c * $W}]
        if {$c % 2 == 0} {
            place ag_sense_amp $x0 $yA0
            identify xsa$c
            # gap 1: BLB jogs first, above BL's jog, so that the two never cross
            jog [expr {$x0 + $xblb}] 0 -0.85 [expr {$x0 + $xinn}] $yA1
            jog [expr {$x0 + $xbl}] 0 -1.55 [expr {$x0 + $xinp}] $yA1
            # gap 2: outputs up to metal4
            foreach x [list $xon $xop] {
                vline m2 [expr {$x0 + $x}] [expr {$yA0 - 0.55}] $yA0
                via24 [expr {$x0 + $x}] [expr {$yA0 - 0.40}]
                vline m4 [expr {$x0 + $x}] [expr {$yB0 - 0.55}] [expr {$yA0 - 0.40}] 0.30
                via24 [expr {$x0 + $x}] [expr {$yB0 - 0.40}]
            }
        } else {
            place ag_sense_amp $x0 $yB0
            identify xsa$c
            # gap 1: up to metal3, BL moved right
            foreach x [list $xbl $xblb] {
                vline m2 [expr {$x0 + $x}] -0.485 0
                via2 [expr {$x0 + $x}] -0.30
            }
            hline m3 -0.30 [expr {$x0 + $xbl}] [expr {$x0 + $xbl3 - $W}] 0.33
            vline m3 [expr {$x0 + $xbl3 - $W}] [expr {$yA0 - 1.30}] -0.30 0.30
            vline m3 [expr {$x0 + $xblb}] [expr {$yA0 - 0.50}] -0.30 0.30
            # gap 2: down to metal2, BLB above BL again
            via2 [expr {$x0 + $xblb}] [expr {$yA0 - 0.50}]
            jog [expr {$x0 + $xblb}] [expr {$yA0 - 0.50}] [expr {$yA0 - 0.50}] [expr {$x0 + $xinn}] $yB1
            via2 [expr {$x0 + $xbl3 - $W}] [expr {$yA0 - 1.30}]
            jog [expr {$x0 + $xbl3 - $W}] [expr {$yA0 - 1.30}] [expr {$yA0 - 1.30}] [expr {$x0 + $xinp}] $yB1
            # gap 3: the outputs' metal2 leaves row B at its bottom
            foreach x [list $xon $xop] { vline m2 [expr {$x0 + $x}] [expr {$yB0 - 0.55}] $yB0 }
        }
        # gap 3: OUTN jogs above OUTP to the latch's inputs
        place ag_output_latch $x0 $yL0
        identify xol$c
        jog [expr {$x0 + $xon}] [expr {$yB0 - 0.40}] [expr {$yB0 - 0.90}] [expr {$x0 + [dict get $lag x_outn]}] $yL1
        jog [expr {$x0 + $xop}] [expr {$yB0 - 0.40}] [expr {$yB0 - 1.50}] [expr {$x0 + [dict get $lag x_outp]}] $yL1
        pin outn$c m2 [expr {$x0 + $xon - 0.14}] [expr {$yB0 - 0.90 - 0.14}] [expr {$x0 + $xon + 0.14}] [expr {$yB0 - 0.90 + 0.14}]
        pin outp$c m2 [expr {$x0 + $xop - 0.14}] [expr {$yB0 - 1.50 - 0.14}] [expr {$x0 + $xop + 0.14}] [expr {$yB0 - 1.50 + 0.14}]
        pin bl$c m2 [expr {$x0 + $xbl - 0.14}] -0.30 [expr {$x0 + $xbl + 0.14}] -0.10
        pin blb$c m2 [expr {$x0 + $xblb - 0.14}] -0.30 [expr {$x0 + $xblb + 0.14}] -0.10
    }
    # gap 3: a ptap strip over the latches. Row B's nwell and the latches' close a strip of substrate
    # around the latches' NAND nfets whose only taps are at the row's ends, and Magic counts LU.2 inside
    # such a strip (43 nfets past 15 um).
    set yt [expr {$yL1 + 0.50}]
    rect psd 0 [expr {$yt - 0.15}] [expr {$cols * $W}] [expr {$yt + 0.15}]
    cutrow psc 0.13 [expr {$cols * $W - 0.13}] $yt
    rect li 0 [expr {$yt - 0.085}] [expr {$cols * $W}] [expr {$yt + 0.085}]
    cutrow mcon 0.13 [expr {$cols * $W - 0.13}] $yt 0.36
    dict create yA0 $yA0 yA1 $yA1 yB0 $yB0 yB1 $yB1 yL0 $yL0 yL1 $yL1 ytap $yt
}

# Above the array: the precharge row abuts the array's top edge and the write drivers abut the precharge row;
# returns a dict of the rows' y
proc ::ag::tile::column_top {spec bitg pg wg ytop} {
    set cols [dict get $spec cols]
    set W [dict get $bitg w]
    set yP0 $ytop
    set yW0 [expr {$yP0 + [dict get $pg h]}]
    for {set c 0} {$c < $cols} {incr c} {
        set x0 [expr {$c * $W}]
        place ag_precharge $x0 $yP0
        identify xpre$c
        place ag_write_driver $x0 $yW0
        identify xwd$c
    }
    dict create yP0 $yP0 yW0 $yW0 yT [expr {$yW0 + [dict get $wg h]}]
}

# a horizontal metal1 rail {y1 y2} of a row at Y0 from X1 to X2
proc ::ag::tile::rail {y0 r x1 x2} {
    lassign $r a b
    ::ag::draw::rect m1 $x1 [expr {$y0 + $a}] $x2 [expr {$y0 + $b}]
}

# via1 at (x, the rail's middle) with its metal1 and metal2 pads
proc ::ag::tile::railvia {x y0 r} {
    lassign $r a b
    set y [expr {$y0 + ($a + $b) / 2.0}]
    ::ag::draw::rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    ::ag::draw::cut via1 $x $y
}
