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

proc ::ag::tile::draw {spec sizes bitg perg} {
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
    # -- labels: pins in port order BL0 BLB0 .. WL0 .. FS0 .. VDD VSS VSSA, then inner nets
    set idx 1
    for {set c 0} {$c < $cols} {incr c} {
        lassign [dict get $bitg bl_x] a b
        pin BL$c m2 [expr {$c * $W + $a}] [expr {$ytop - 0.40}] [expr {$c * $W + $b}] $ytop $idx; incr idx
        lassign [dict get $bitg blb_x] a b
        pin BLB$c m2 [expr {$c * $W + $a}] [expr {$ytop - 0.40}] [expr {$c * $W + $b}] $ytop $idx; incr idx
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
    pin VDD m2 {*}[lindex $vdd_x 0] [expr {$ytop - 0.40}] [lindex $vdd_x 1] $ytop $idx; incr idx
    pin VSS m2 [lindex $vss_x 0] [expr {$ytop - 0.40}] [lindex $vss_x 1] $ytop $idx; incr idx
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
    return [dict create w [expr {$xr - $xp}] h $ytop xp $xp]
}
