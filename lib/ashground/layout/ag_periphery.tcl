# ag_footswitch (M_X, nfet from VXGND to VSSA, gate FS) and ag_clamp (M_y, diode-connected pfet from
# VXGND to VSSA in its own nwell tied to VXGND): one of each per pair of rows, stacked in the
# tile's left column (footswitch in the lower row's half, clamp in the upper). Called by layout.tcl.

namespace eval ::ag::periphery {}

# common column geometry: VSSA met2 line on the left, poly bar, diffusion, VXGND met1 bus on the right
proc ::ag::periphery::geometry {sizes bitg} {
    set h [dict get $bitg h]
    set wmax [expr {max([dict get $sizes footswitch w], [dict get $sizes clamp w])}]
    set g [dict create h $h]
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

proc ::ag::periphery::footswitch {sizes bitg} {
    namespace import -force ::ag::draw::*
    set g [geometry $sizes $bitg]
    dict with g {}
    set d [dict get $sizes footswitch]
    newcell ag_footswitch
    lassign $vssa_x a b
    rect m2 $a 0 $b $h
    lassign $bus_x bx1 bx2
    rect m1 $bx1 [lindex $vx_lo 0] $bx2 $h
    rect m1 $bx1 [lindex $vx_lo 0] $w [lindex $vx_lo 1]
    # ptap (VSS) along the bottom edge
    rect psd 0 0 $w 0.30
    cutrow psc 0.10 [expr {$w - 0.10}] 0.18
    rect li 0 0.095 $w 0.265
    cutrow mcon 0.10 [expr {$w - 0.10}] 0.18 0.36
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
        if {$k % 2} { stub $x0 $bx1 $yc } else { to_vssa $g $yc }
        incr k
    }
    if {[dict get $s top] > $h - 0.30} { error "spec key 'footswitch.nf': [dict get $d nf] fingers do not fit the pair's half height $h um" }
    pin VXGND m1 $bx1 2.0 $bx2 2.2 1
    pin VSSA m2 $a 2.0 $b 2.2 2
    pin FS m1 0 [lindex $fs_y 0] 0.3 [lindex $fs_y 1] 3
    pin VSS m1 0 0 0.3 0.30 4
    return $g
}

proc ::ag::periphery::clamp {sizes bitg} {
    namespace import -force ::ag::draw::*
    set g [geometry $sizes $bitg]
    dict with g {}
    set d [dict get $sizes clamp]
    set ispmos [string equal [string index [dict get $d type] 0] p]
    if {!$ispmos} { error "spec key 'clamp.type': value '[dict get $d type]': only a pfet clamp is drawn so far" }
    newcell ag_clamp
    lassign $vssa_x a b
    rect m2 $a 0 $b $h
    lassign $bus_x bx1 bx2
    rect m1 $bx1 0 $bx2 [lindex $vx_hi 1]
    rect m1 $bx1 [lindex $vx_hi 0] $w [lindex $vx_hi 1]
    set y0 0.58
    set s [stack [dict get $d type] $x0 $y0 [dict get $d w] [dict get $d l] [dict get $d nf] [expr {$x0 - 0.32}]]
    set xbar [expr {$x0 - 0.32}]
    # source rows (even) to VXGND, drain rows (odd) to VSSA; the gate joins the first drain row on li1
    set k 0
    foreach yc [dict get $s rows] {
        if {$k % 2} {
            to_vssa $g $yc
            if {$k == 1} {
                cut pc $xbar $yc
                rect li [expr {$xbar - 0.165}] [expr {$yc - 0.085}] [expr {$x0 + 0.04}] [expr {$yc + 0.085}]
                rect poly [expr {$xbar - 0.135}] [expr {$yc - 0.165}] [expr {$xbar + 0.135}] [expr {$yc + 0.165}]
            }
        } else { stub $x0 $bx1 $yc }
        incr k
    }
    set top [dict get $s top]
    if {$ispmos} {
        # own nwell with an ntap tied to VXGND
        set t1 [expr {$top + 0.30}]; set t2 [expr {$t1 + 0.30}]
        rect nsd $x0 $t1 [expr {$x0 + [dict get $d w]}] $t2
        set tc [expr {($t1 + $t2) / 2.0}]
        cutrow nsc [expr {$x0 + 0.12}] [expr {$x0 + [dict get $d w] - 0.12}] $tc
        rect li [expr {$x0 + 0.04}] [expr {$tc - 0.085}] [expr {$x0 + [dict get $d w] - 0.04}] [expr {$tc + 0.085}]
        cutrow mcon [expr {$x0 + 0.12}] [expr {$x0 + [dict get $d w] - 0.12}] $tc 0.36
        stub $x0 $bx1 $tc
        rect nwell [expr {$xbar - 0.40}] [expr {$y0 - 0.18}] [expr {$x0 + [dict get $d w] + 0.18}] [expr {$t2 + 0.18}]
        set top [expr {$tc + 0.115}]
    }
    if {$top > [lindex $vx_hi 0] - 0.14} { error "spec key 'clamp.nf': [dict get $d nf] fingers do not fit the pair's half height $h um" }
    pin VXGND m1 $bx1 1.0 $bx2 1.2 1
    pin VSSA m2 $a 1.0 $b 1.2 2
    return $g
}
