namespace eval ::ag::draw { namespace export u rect cut cutrow cutcol pin newcell drcfull fettype stack }

# um -> Magic box argument on the 5 nm grid
proc ::ag::draw::u {x} {
    return [format %.3fum [expr {round($x * 200.0) / 200.0}]]
}

# paint one rectangle of LAYER from (x1,y1) to (x2,y2) um
proc ::ag::draw::rect {layer x1 y1 x2 y2} {
    if {$x2 < $x1} { lassign [list $x2 $x1] x1 x2 }
    if {$y2 < $y1} { lassign [list $y2 $y1] y1 y2 }
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# contact of TYPE (ndc pdc pc psc nsc mcon via1) centred at (cx,cy), one cut
proc ::ag::draw::cut {type cx cy} {
    set h [expr {$type eq "via1" ? 0.13 : 0.085}]
    rect $type [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
}

# a row of licon-type cuts along x from x1 to x2 at height cy, pitch 0.34 um, centred
proc ::ag::draw::cutrow {type x1 x2 cy {pitch 0.34}} {
    set n [expr {int(floor(($x2 - $x1 - 0.17) / $pitch)) + 1}]
    if {$n < 1} { error "cutrow: no room for a $type cut between $x1 and $x2 um" }
    set span [expr {($n - 1) * $pitch}]
    set x0 [expr {($x1 + $x2) / 2.0 - $span / 2.0}]
    for {set i 0} {$i < $n} {incr i} { cut $type [expr {$x0 + $i * $pitch}] $cy }
}

# a column of cuts along y
proc ::ag::draw::cutcol {type cx y1 y2 {pitch 0.34}} {
    set n [expr {int(floor(($y2 - $y1 - 0.17) / $pitch)) + 1}]
    if {$n < 1} { error "cutcol: no room for a $type cut between $y1 and $y2 um" }
    set span [expr {($n - 1) * $pitch}]
    set y0 [expr {($y1 + $y2) / 2.0 - $span / 2.0}]
    for {set i 0} {$i < $n} {incr i} { cut $type $cx [expr {$y0 + $i * $pitch}] }
}

# text label NAME on LAYER over the rectangle; as a port with index IDX when IDX > 0
proc ::ag::draw::pin {name layer x1 y1 x2 y2 {idx 0}} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    if {$idx > 0} { port make $idx }
}

# a new empty cell NAME, open for editing
proc ::ag::draw::newcell {name} {
    load $name -silent
    select top cell
    catch {delete}
    box 0 0 0 0
}

# DRC of the open cell in full style; returns a list {rule count ...}
proc ::ag::draw::drcfull {} {
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set out {}
    foreach {why boxes} [drc listall why] { lappend out $why [llength $boxes] }
    return $out
}

# Magic device type of a kit transistor name
proc ::ag::draw::fettype {type} {
    set map {nfet_01v8 nfet nfet_01v8_lvt nfetlvt pfet_01v8 pfet pfet_01v8_lvt pfetlvt pfet_01v8_hvt pfethvt}
    if {![dict exists $map $type]} { error "no Magic device type for '$type'" }
    return [dict get $map $type]
}

# A transistor with NF horizontal gate fingers over one diffusion of width W (x) at (x0, y0):
# contact rows k = 0..NF, source/drain alternating; gates joined by a vertical poly bar of
# centre XBAR left of the diffusion, which runs from the lowest to the highest gate (or to
# YBAR1/YBAR2 when given). Draws diffusion, gates, bar, contacts, li1 and metal1 strips over the
# diffusion. Returns a dict: rows (centre y of each contact row), gates ({y1 y2} each), top.
proc ::ag::draw::stack {type x0 y0 W L nf xbar {ybar1 ""} {ybar2 ""}} {
    set dev [fettype $type]
    set p [string equal [string index $type 0] p]
    set diff [expr {$p ? "pdiff" : "ndiff"}]
    set dc   [expr {$p ? "pdc" : "ndc"}]
    set pitch [expr {0.17 + 0.11 + $L}]
    set top [expr {$y0 + 0.12 + ($nf + 1) * 0.17 + $nf * (0.11 + $L)}]
    rect $diff $x0 $y0 [expr {$x0 + $W}] $top
    set rows {}; set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        set yc [expr {$y0 + 0.06 + 0.085 + $k * $pitch}]
        lappend rows $yc
        cutrow $dc [expr {$x0 + 0.12}] [expr {$x0 + $W - 0.12}] $yc
        rect li [expr {$x0 + 0.04}] [expr {$yc - 0.085}] [expr {$x0 + $W - 0.04}] [expr {$yc + 0.085}]
        cutrow mcon [expr {$x0 + 0.12}] [expr {$x0 + $W - 0.12}] $yc 0.36
        rect m1 [expr {$x0 + 0.01}] [expr {$yc - 0.115}] [expr {$x0 + $W - 0.01}] [expr {$yc + 0.115}]
        if {$k < $nf} {
            set g1 [expr {$yc + 0.085 + 0.055}]
            set g2 [expr {$g1 + $L}]
            lappend gates [list $g1 $g2]
            rect poly [expr {$xbar - 0.135}] $g1 [expr {$x0 + $W + 0.13}] $g2
            rect $dev $x0 $g1 [expr {$x0 + $W}] $g2
        }
    }
    if {$ybar1 eq ""} { set ybar1 [lindex $gates 0 0] }
    if {$ybar2 eq ""} { set ybar2 [lindex $gates end 1] }
    rect poly [expr {$xbar - 0.135}] $ybar1 [expr {$xbar + 0.135}] $ybar2
    return [dict create rows $rows gates $gates top $top]
}
