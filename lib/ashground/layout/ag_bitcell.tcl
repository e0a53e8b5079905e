namespace eval ::ag::bitcell {}

# geometry of the cell from the sizes dict (um); returns a dict the tile also reads (w, h, pin heights)
proc ::ag::bitcell::geometry {sizes} {
    foreach role {access pulldown pullup} {
        if {[dict get $sizes $role nf] != 1} {
            error "spec key '$role.nf': value '[dict get $sizes $role nf]': the bit cell draws one finger"
        }
    }
    set La [dict get $sizes access l];   set Wa [dict get $sizes access w]
    set Ld [dict get $sizes pulldown l]; set Wd [dict get $sizes pulldown w]
    set Lu [dict get $sizes pullup l];   set Wu [dict get $sizes pullup w]
    if {$Wa > $Wd} { error "spec key 'access.w': value '$Wa' is wider than pulldown.w '$Wd' (one NMOS strip)" }
    set e 0.14; set ec 0.06; set c 0.17; set s 0.055
    set g [dict create]
    # x along the NMOS strip; the step to pull-down width sits 0.075 um (poly.4) clear of the access gates, and
    # from it to the pull-down gate the source/drain is 0.25 um long (poly.7)
    set step  0.075
    set gapq  [expr {max($s + $c + $s, $step + 0.25)}]
    set xbl   [expr {$e + $ec + $c / 2.0}]
    set xa1   [expr {$e + $ec + $c + $s}]
    set xa2   [expr {$xa1 + $La}]
    set xq    [expr {$xa2 + $s + $c / 2.0}]
    set xg1   [expr {$xa2 + $gapq}]
    set gap   0.48
    set xm    [expr {$xg1 + $Ld + $gap / 2.0}]
    set xg2   [expr {$xg1 + $Ld + $gap}]
    set xb1   [expr {$xg2 + $Ld + $gapq}]
    set xqb   [expr {$xb1 - $s - $c / 2.0}]
    set xb2   [expr {$xb1 + $La}]
    set xblb  [expr {$xb2 + $s + $c / 2.0}]
    set w     [expr {$xblb + $c / 2.0 + $ec + $e}]
    # PMOS strip: gates widen outwards from the pull-down gates' outer edges
    set xpq   [expr {$xg1 + $Ld - $Lu - $s - $c / 2.0}]
    set xpqb  [expr {$xg2 + $Lu + $s + $c / 2.0}]
    if {$xpq - $c / 2.0 - $ec < $e} { error "spec key 'pullup.l': value '$Lu' does not fit the bit cell's strip" }
    # y from the bottom edge (VSS) up to the top edge (VDD)
    set yB  1.00
    set yN  [expr {$yB + $Wd}]
    set y1  [expr {$yN + 0.19}]
    set y2  [expr {$y1 + 0.54}]
    set yP  [expr {$y2 + $c + 0.235}]
    set yPt [expr {$yP + $Wu}]
    set yt1 [expr {$yPt + 0.30}]
    set yt2 [expr {$yt1 + 0.30}]
    set h   [expr {$yt2 + 0.18}]
    foreach v {La Wa Ld Wd Lu Wu step xbl xa1 xa2 xq xg1 xm xg2 xqb xb1 xb2 xblb w xpq xpqb yB yN y1 y2 yP yPt yt1 yt2 h} {
        dict set g $v [set $v]
    }
    dict set g wl_y   {0.49 0.75}
    dict set g vx_y   {0.89 1.15}
    dict set g vss_y  {0.00 0.35}
    dict set g vdd_y  [list [expr {$yt1 + 0.02}] $h]
    dict set g bl_x   [list [expr {$xbl - 0.14}] [expr {$xbl + 0.14}]]
    dict set g blb_x  [list [expr {$xblb - 0.14}] [expr {$xblb + 0.14}]]
    dict set g q_li   [list [expr {$xq - 0.085}] [expr {$y1}] [expr {$xq + 0.085}] [expr {$y1 + 0.17}]]
    dict set g qb_li  [list [expr {$xqb - 0.085}] [expr {$y2}] [expr {$xqb + 0.085}] [expr {$y2 + 0.17}]]
    return $g
}

# one nfet strip (bl|acc|q|pd|vxgnd|pd|qb|acc|blb) and one pfet strip (q|pu|vdd|pu|qb), cross-coupled on li1
proc ::ag::bitcell::draw {sizes} {
    namespace import -force ::ag::draw::*
    set g [geometry $sizes]
    dict with g {}
    newcell ag_bitcell
    set fa [fettype [dict get $sizes access type]]
    set fd [fettype [dict get $sizes pulldown type]]
    set fu [fettype [dict get $sizes pullup type]]
    set c2 0.085
    # -- NMOS strip: end parts at access width, middle at pull-down width
    # the step to pull-down width sits step, 0.075 um (poly.4), clear of the access gates
    rect ndiff 0.14 [expr {$yN - $Wa}] [expr {$w - 0.14}] $yN
    rect ndiff [expr {$xa2 + $step}] $yB [expr {$xb1 - $step}] $yN
    # -- PMOS strip
    set xp1 [expr {$xpq - $c2 - 0.06}]
    set xp2 [expr {$xpqb + $c2 + 0.06}]
    rect pdiff $xp1 $yP $xp2 $yPt
    # -- poly: access gates with WL contacts below the strip
    set ywl 0.62
    foreach {a1 a2} [list $xa1 $xa2 $xb1 $xb2] {
        set ac [expr {($a1 + $a2) / 2.0}]
        rect poly $a1 [expr {$ywl - 0.165}] $a2 [expr {$yN + 0.13}]
        rect poly [expr {$ac - 0.135}] [expr {$ywl - 0.165}] [expr {$ac + 0.135}] [expr {$ywl + 0.165}]
        rect $fa $a1 [expr {$yN - $Wa}] $a2 $yN
        cut pc $ac $ywl
        rect li [expr {$ac - 0.165}] [expr {$ywl - $c2}] [expr {$ac + 0.165}] [expr {$ywl + $c2}]
        cut mcon $ac $ywl
    }
    # -- poly: QB gate (left pair) and Q gate (right pair); pull-ups widen outwards
    set xg1b [expr {$xg1 + $Ld}]
    set xg2b [expr {$xg2 + $Ld}]
    # each gate is pull-down long over the NMOS strip and pull-up long from 0.13 um below the PMOS strip,
    # the two parts aligned on the edge that faces the middle contact
    rect poly $xg1 [expr {$yB - 0.13}] $xg1b [expr {$yP - 0.13}]
    rect poly [expr {$xg1b - $Lu}] [expr {$yP - 0.13}] $xg1b [expr {$yPt + 0.13}]
    rect poly $xg2 [expr {$yB - 0.13}] $xg2b [expr {$yP - 0.13}]
    rect poly $xg2 [expr {$yP - 0.13}] [expr {$xg2 + $Lu}] [expr {$yPt + 0.13}]
    rect $fd $xg1 $yB $xg1b $yN
    rect $fd $xg2 $yB $xg2b $yN
    rect $fu [expr {$xg1b - $Lu}] $yP $xg1b $yPt
    rect $fu $xg2 $yP [expr {$xg2 + $Lu}] $yPt
    # gate contacts in the gap: Q gate's pad reaches left at y1, QB gate's pad reaches right at y2
    rect poly [expr {$xg2 - 0.27}] [expr {$y1 - 0.08}] $xg2 [expr {$y1 + 0.25}]
    cut pc [expr {$xg2 - 0.135}] [expr {$y1 + $c2}]
    rect poly $xg1b [expr {$y2 - 0.08}] [expr {$xg1b + 0.27}] [expr {$y2 + 0.25}]
    cut pc [expr {$xg1b + 0.135}] [expr {$y2 + $c2}]
    # -- diffusion contacts
    set yc [expr {$yN - $Wa / 2.0}]
    foreach x [list $xbl $xq $xqb $xblb] { cut ndc $x $yc }
    cutcol ndc $xm [expr {$yB + 0.06}] [expr {$yN - 0.06}]
    set ypc [expr {($yP + $yPt) / 2.0}]
    foreach x [list $xpq $xpqb] { cut pdc $x $ypc }
    cutcol pdc $xm [expr {$yP + 0.06}] [expr {$yPt - 0.06}]
    # -- li1: Q node (left), QB node (right), cross-coupled to the opposite gates
    set ylo [expr {$yc - $c2 - 0.08}]
    set yhi [expr {$ypc + $c2 + 0.08}]
    rect li [expr {$xq - $c2}] $ylo [expr {$xq + $c2}] [expr {$y1 + 0.17}]
    rect li [expr {min($xpq, $xq) - $c2}] $y1 [expr {max($xpq, $xq) + $c2}] $yhi
    rect li [expr {$xq - $c2}] $y1 [expr {$xg2 - 0.05 + 0.08}] [expr {$y1 + 0.17}]
    rect li [expr {$xqb - $c2}] $ylo [expr {$xqb + $c2}] [expr {$y1 + 0.17}]
    rect li [expr {min($xqb, $xpqb) - $c2}] $y1 [expr {max($xqb, $xpqb) + $c2}] $yhi
    rect li [expr {$xg1b + 0.05 - 0.08}] $y2 [expr {$xqb + $c2}] [expr {$y2 + 0.17}]
    # -- li1: bitline pads, vxgnd column, vdd column
    foreach x [list $xbl $xblb] {
        rect li [expr {$x - $c2}] $ylo [expr {$x + $c2}] [expr {$yc + $c2 + 0.08}]
        cut mcon $x $yc
        rect m1 [expr {$x - 0.13}] [expr {$yc - 0.20}] [expr {$x + 0.13}] [expr {$yc + 0.20}]
        cut via1 $x $yc
        rect m2 [expr {$x - 0.14}] 0 [expr {$x + 0.14}] $h
    }
    lassign [dict get $g vx_y] v1 v2
    set yvx [expr {($v1 + $v2) / 2.0}]
    rect li [expr {$xm - $c2}] [expr {$yvx - $c2}] [expr {$xm + $c2}] [expr {$yN - 0.06 + 0.08}]
    cut mcon $xm $yvx
    set ytc [expr {($yt1 + $yt2) / 2.0}]
    rect li [expr {$xm - $c2}] [expr {$yP + 0.06 - 0.08}] [expr {$xm + $c2}] [expr {$ytc + $c2}]
    # -- taps: ptap (VSS) along the bottom edge, ntap (VDD) along the top
    # contacts 0.18 um up, so that a mirrored neighbour's are 0.19 um away (mcon.2)
    rect psd 0 0 $w 0.30
    cutrow psc 0.10 [expr {$w - 0.10}] 0.18
    rect li 0 0.095 $w 0.265
    cutrow mcon 0.10 [expr {$w - 0.10}] 0.18 0.36
    rect nsd 0.18 $yt1 [expr {$w - 0.18}] $yt2
    cutrow nsc 0.24 [expr {$w - 0.24}] $ytc
    rect li 0.18 [expr {$ytc - $c2}] [expr {$w - 0.18}] [expr {$ytc + $c2}]
    cutrow mcon 0.24 [expr {$w - 0.24}] $ytc 0.36
    rect nwell 0 [expr {$yP - 0.33}] $w $h
    # -- metal1 rails
    lassign [dict get $g wl_y] a b;   rect m1 0 $a $w $b
    rect m1 0 $v1 $w $v2
    lassign [dict get $g vss_y] a b;  rect m1 0 $a $w $b
    lassign [dict get $g vdd_y] a b;  rect m1 0 $a $w $b
    # -- labels: ports in the order BL BLB WL VDD VXGND VSS; storage nodes Q QB on li1
    lassign [dict get $g bl_x] a b;   pin BL  m2 $a 1.6 $b 1.8 1
    lassign [dict get $g blb_x] a b;  pin BLB m2 $a 1.6 $b 1.8 2
    lassign [dict get $g wl_y] a b;   pin WL  m1 1.0 $a 1.2 $b 3
    lassign [dict get $g vdd_y] a b;  pin VDD m1 1.0 $a 1.2 $b 4
    pin VXGND m1 1.0 $v1 1.2 $v2 5
    lassign [dict get $g vss_y] a b;  pin VSS m1 1.0 $a 1.2 $b 6
    pin Q  li {*}[dict get $g q_li]
    pin QB li {*}[dict get $g qb_li]
    return $g
}
