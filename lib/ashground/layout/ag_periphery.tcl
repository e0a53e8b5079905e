namespace eval ::ag::periphery {
    # clamp: first contact row height (um) above the cell's bottom, under which the ntap and the VDD rail lie
    variable clamp_y0 0.80
}

# fingers of a clamp column that fit under the upper row's VXGND rail: NF fingers split into columns
# of at most that many, as evenly as possible; returns the list of fingers per column. netlist.tcl reads the
# same split, so the schematic's devices stay in the drawn columns.
proc ::ag::periphery::columns {sizes bitg} {
    variable clamp_y0
    # an nfet clamp lies on its side, fingers in a row along x: one column
    if {[string index [dict get $sizes clamp type] 0] eq "n"} { return [list [dict get $sizes clamp nf]] }
    set h [dict get $bitg h]
    set l [dict get $sizes clamp l]; set nf [dict get $sizes clamp nf]
    set top [expr {$h - [lindex [dict get $bitg vx_y] 1] - 0.14 - 0.13}]
    set per [expr {int(floor(($top - $clamp_y0 - 0.145) / (0.28 + $l)))}]
    if {$per < 1} { error "spec key 'clamp.l': value '$l' leaves no room for a finger in the pair's half height $h um" }
    set ncol [expr {($nf + $per - 1) / $per}]
    set cols {}
    for {set i 0} {$i < $ncol} {incr i} { lappend cols [expr {$nf / $ncol + ($i < $nf % $ncol)}] }
    return $cols
}

# length along x of an nfet clamp's diffusion: NF gates of length L between NF + 1 contact columns
proc ::ag::periphery::span {d} {
    return [expr {0.29 + [dict get $d nf] * (0.28 + [dict get $d l])}]
}

# common column geometry: VSSA met2 line on the left, poly bar(s), diffusion(s), VXGND met2 bus on the
# right; a pfet clamp's columns sit side by side, 0.85 um apart, and an nfet clamp takes the length of its
# row of fingers (span)
proc ::ag::periphery::geometry {sizes bitg} {
    set h [dict get $bitg h]
    set ncol [llength [columns $sizes $bitg]]
    if {[string index [dict get $sizes clamp type] 0] eq "n"} {
        set wc [span [dict get $sizes clamp]]
    } else {
        set wc [expr {$ncol * [dict get $sizes clamp w] + ($ncol - 1) * 0.85}]
    }
    set wmax [expr {max([dict get $sizes footswitch w], $wc)}]
    set g [dict create h $h ncol $ncol]
    dict set g vssa_x {0.15 0.55}
    dict set g xbar   1.00
    dict set g x0     1.40
    dict set g bus_x  [list [expr {1.40 + $wmax + 0.30}] [expr {1.40 + $wmax + 0.60}]]
    dict set g w      [expr {1.40 + $wmax + 0.75}]
    dict set g fs_y   [dict get $bitg wl_y]
    dict set g vx_lo  [dict get $bitg vx_y]
    dict set g vx_hi  [list [expr {$h - [lindex [dict get $bitg vx_y] 1]}] [expr {$h - [lindex [dict get $bitg vx_y] 0]}]]
    return $g
}

# metal1 stub of contact row at YC from X1 to X2 (0.23 um tall)
proc ::ag::periphery::stub {x1 x2 yc} {
    ::ag::draw::rect m1 $x1 [expr {$yc - 0.115}] $x2 [expr {$yc + 0.115}]
}

# via from a metal1 stub at YC down to the VSSA met2 line
proc ::ag::periphery::to_vssa {g yc} {
    namespace import -force ::ag::draw::*
    lassign [dict get $g vssa_x] a b
    set xc [expr {($a + $b) / 2.0}]
    rect m1 [expr {$xc - 0.16}] [expr {$yc - 0.13}] [expr {[dict get $g x0] + 0.30}] [expr {$yc + 0.13}]
    cut via1 $xc $yc
}

# metal1 from X1 at YC to the VXGND met2 bus, with its via
proc ::ag::periphery::to_bus {g x1 yc} {
    namespace import -force ::ag::draw::*
    lassign [dict get $g bus_x] a b
    set xc [expr {($a + $b) / 2.0}]
    stub $x1 $xc $yc
    rect m1 [expr {$xc - 0.13}] [expr {$yc - 0.16}] [expr {$xc + 0.13}] [expr {$yc + 0.16}]
    cut via1 $xc $yc
}

proc ::ag::periphery::footswitch {sizes bitg} {
    namespace import -force ::ag::draw::*
    set g [geometry $sizes $bitg]
    dict with g {}
    set d [dict get $sizes footswitch]
    newcell ag_footswitch
    lassign $vssa_x a b
    rect m2 $a 0 $b $h
    lassign $bus_x bx1 bx2
    rect m2 $bx1 [expr {[lindex $vx_lo 0] - 0.05}] $bx2 $h
    rect m1 $bx1 [lindex $vx_lo 0] $w [lindex $vx_lo 1]
    set bc [expr {($bx1 + $bx2) / 2.0}]; set yv [expr {([lindex $vx_lo 0] + [lindex $vx_lo 1]) / 2.0}]
    rect m1 [expr {$bc - 0.16}] [expr {$yv - 0.13}] $w [expr {$yv + 0.13}]
    cut via1 $bc $yv
    # ptap (VSS) along the bottom edge
    rect psd 0 0 $w 0.30
    cutrow psc 0.13 [expr {$w - 0.13}] 0.18
    rect li 0 0.095 $w 0.265
    cutrow mcon 0.13 [expr {$w - 0.13}] 0.18 0.36
    lassign [dict get $bitg vss_y] a1 a2; rect m1 0 $a1 $w $a2
    # the transistor; gate bar runs down to the FS contact
    set yfs [expr {([lindex $fs_y 0] + [lindex $fs_y 1]) / 2.0}]
    set s [stack [dict get $d type] $x0 1.30 [dict get $d w] [dict get $d l] [dict get $d nf] $xbar [expr {$yfs - 0.165}]]
    rect poly [expr {$xbar - 0.135}] [expr {$yfs - 0.165}] [expr {$xbar + 0.135}] [expr {$yfs + 0.165}]
    cut pc $xbar $yfs
    rect li [expr {$xbar - 0.165}] [expr {$yfs - 0.085}] [expr {$xbar + 0.165}] [expr {$yfs + 0.085}]
    cut mcon $xbar $yfs
    rect m1 0 [lindex $fs_y 0] [expr {$xbar + 0.16}] [lindex $fs_y 1]
    set k 0
    foreach yc [dict get $s rows] {
        if {$k % 2} { to_bus $g $x0 $yc } else { to_vssa $g $yc }
        incr k
    }
    if {[dict get $s top] > $h - 0.60} { error "spec key 'footswitch.nf': [dict get $d nf] fingers do not fit the pair's half height $h um" }
    pin VXGND m2 $bx1 2.0 $bx2 2.2 1
    pin VSSA m2 $a 2.0 $b 2.2 2
    pin FS m1 0 [lindex $fs_y 0] 0.3 [lindex $fs_y 1] 3
    pin VSS m1 0 0 0.3 0.30 4
    return $g
}

# the clamp: fingers in columns with aligned rows; source rows (even) to the VXGND bus, drain rows (odd)
# to VSSA; each column's gate bar joins its first drain row on li1; an ntap strip along the bottom ties
# the nwell to VDD, where the tile's VDD rail crosses the column
proc ::ag::periphery::clamp {sizes bitg} {
    variable clamp_y0
    if {[string index [dict get $sizes clamp type] 0] eq "n"} { return [nclamp $sizes $bitg] }
    namespace import -force ::ag::draw::*
    set g [geometry $sizes $bitg]
    dict with g {}
    set d [dict get $sizes clamp]
    set wf [dict get $d w]
    newcell ag_clamp
    lassign $vssa_x a b
    rect m2 $a 0 $b $h
    lassign $bus_x bx1 bx2
    rect m2 $bx1 0 $bx2 [expr {[lindex $vx_hi 1] + 0.05}]
    rect m1 $bx1 [lindex $vx_hi 0] $w [lindex $vx_hi 1]
    set bc [expr {($bx1 + $bx2) / 2.0}]; set yv [expr {([lindex $vx_hi 0] + [lindex $vx_hi 1]) / 2.0}]
    rect m1 [expr {$bc - 0.16}] [expr {$yv - 0.13}] $w [expr {$yv + 0.13}]
    cut via1 $bc $yv
    set top 0.0; set xr $x0; set i 0; set rows {}
    foreach n [columns $sizes $bitg] {
        set xc [expr {$x0 + $i * ($wf + 0.85)}]
        set xb [expr {$xc - 0.32}]
        set s [stack [dict get $d type] $xc $clamp_y0 $wf [dict get $d l] $n $xb]
        set yc1 [lindex [dict get $s rows] 1]
        cut pc $xb $yc1
        rect poly [expr {$xb - 0.135}] [expr {$yc1 - 0.165}] [expr {$xb + 0.135}] [expr {$yc1 + 0.165}]
        rect li [expr {$xb - 0.165}] [expr {$yc1 - 0.085}] [expr {$xc + 0.04}] [expr {$yc1 + 0.085}]
        if {[llength [dict get $s rows]] > [llength $rows]} { set rows [dict get $s rows] }
        set top [expr {max($top, [dict get $s top])}]
        set xr [expr {$xc + $wf}]
        incr i
    }
    # rows run across every column: drains to VSSA on the left, sources to the bus on the right
    set k 0
    foreach yc $rows {
        if {$k % 2} { to_vssa $g $yc; stub $x0 [expr {$xr - 0.01}] $yc } else { to_bus $g $x0 $yc }
        incr k
    }
    # ntap (VDD) under the columns
    set t1 0.08; set t2 0.38; set tc 0.23
    rect nsd $x0 $t1 $xr $t2
    cutrow nsc [expr {$x0 + 0.12}] [expr {$xr - 0.12}] $tc
    rect li [expr {$x0 + 0.04}] [expr {$tc - 0.085}] [expr {$xr - 0.04}] [expr {$tc + 0.085}]
    cutrow mcon [expr {$x0 + 0.12}] [expr {$xr - 0.12}] $tc 0.36
    stub $x0 $xr $tc
    rect nwell [expr {$x0 - 0.32 - 0.40}] [expr {$t1 - 0.18}] [expr {$xr + 0.18}] [expr {$top + 0.18}]
    if {[lindex $rows end] + 0.13 > [lindex $vx_hi 0] - 0.14} { error "spec key 'clamp.nf': [dict get $d nf] fingers do not fit the pair's half height $h um" }
    pin VXGND m2 $bx1 1.0 $bx2 1.2 1
    pin VSSA m2 $a 1.0 $b 1.2 2
    pin VDD m1 $x0 [expr {$tc - 0.115}] [expr {$x0 + 0.3}] [expr {$tc + 0.115}] 3
    return $g
}

# the nfet clamp lies on its side: gates run along y (L along x), the fingers share one diffusion in a
# row under the upper row's VXGND rail. Even contact columns are sources, strapped on metal1 to VSSA;
# odd columns (drains) and a row of gate contacts join on an li1 strap under the rail, which runs on to
# the bus. A ptap strip along the top edge ties the body to the row's VSS rail.
proc ::ag::periphery::nclamp {sizes bitg} {
    namespace import -force ::ag::draw::*
    set g [geometry $sizes $bitg]
    dict with g {}
    set d [dict get $sizes clamp]
    set wf [dict get $d w]; set l [dict get $d l]; set nf [dict get $d nf]
    set dev [fettype [dict get $d type]]
    newcell ag_clamp
    lassign $vssa_x a b
    rect m2 $a 0 $b $h
    lassign $bus_x bx1 bx2
    rect m2 $bx1 0 $bx2 [expr {[lindex $vx_hi 1] + 0.05}]
    set bc [expr {($bx1 + $bx2) / 2.0}]; set yv [expr {([lindex $vx_hi 0] + [lindex $vx_hi 1]) / 2.0}]

    # diffusion 0.19 um (licon to diff) below the gate contacts, which sit under the rail
    set y2 [expr {$yv - 0.085 - 0.19}]
    set y1 [expr {$y2 - $wf}]
    if {$y1 - 0.13 < 0.30} { error "spec key 'clamp.w': value '$wf' does not fit under the VXGND rail in the pair's half height $h um" }
    set x2 [expr {$x0 + [span $d]}]
    rect ndiff $x0 $y1 $x2 $y2

    # contact columns and gates
    set pitch [expr {0.28 + $l}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [expr {$x0 + 0.145 + $k * $pitch}]
        cutcol ndc $xc [expr {$y1 + 0.12}] [expr {$y2 - 0.12}]
        if {$k % 2} {
            rect li [expr {$xc - 0.085}] [expr {$y1 + 0.04}] [expr {$xc + 0.085}] [expr {$yv + 0.085}]
        } else {
            rect li [expr {$xc - 0.085}] [expr {$y1 + 0.04}] [expr {$xc + 0.085}] [expr {$y2 - 0.04}]
            cutcol mcon $xc [expr {$y1 + 0.12}] [expr {$y2 - 0.12}] 0.36
            rect m1 [expr {$xc - 0.115}] [expr {$y1 + 0.06}] [expr {$xc + 0.115}] [expr {$y2 - 0.06}]
            set xs $xc
        }
        if {$k < $nf} {
            set g1 [expr {$xc + 0.14}]; set g2 [expr {$g1 + $l}]
            rect poly $g1 [expr {$y1 - 0.13}] $g2 [expr {$yv + 0.165}]
            rect $dev $g1 $y1 $g2 $y2
            cutrow pc [expr {$g1 + 0.08}] [expr {$g2 - 0.08}] $yv
        }
    }

    # sources to VSSA
    set ys [expr {($y1 + $y2) / 2.0}]
    to_vssa $g $ys
    stub $x0 [expr {$xs + 0.115}] $ys

    # gates and drains to the VXGND rail and bus
    rect li [expr {$x0 + 0.06}] [expr {$yv - 0.085}] [expr {$x2 - 0.06}] [expr {$yv + 0.085}]
    cutrow mcon [expr {$x0 + 0.12}] [expr {$x2 - 0.12}] $yv 0.36
    rect m1 [expr {$x0 + 0.06}] [lindex $vx_hi 0] $w [lindex $vx_hi 1]
    rect m1 [expr {$bc - 0.16}] [expr {$yv - 0.13}] [expr {$bc + 0.16}] [expr {$yv + 0.13}]
    cut via1 $bc $yv

    # ptap (VSS) along the top edge, under the row's VSS rail
    rect psd 0 [expr {$h - 0.30}] $w $h
    cutrow psc 0.13 [expr {$w - 0.13}] [expr {$h - 0.18}]
    rect li 0 [expr {$h - 0.265}] $w [expr {$h - 0.095}]
    cutrow mcon 0.13 [expr {$w - 0.13}] [expr {$h - 0.18}] 0.36
    lassign [dict get $bitg vss_y] a1 a2; rect m1 0 [expr {$h - $a2}] $w [expr {$h - $a1}]

    pin VXGND m2 $bx1 1.0 $bx2 1.2 1
    pin VSSA m2 $a 1.0 $b 1.2 2
    pin VSS m1 0 [expr {$h - 0.30}] 0.3 $h 3
    return $g
}
