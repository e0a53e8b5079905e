namespace eval ::ag::sense {
    variable parts {input latchn latchp tail precharge}
}

# One diffusion island of vertical gates at one pitch: contact columns 0.145 um in from the ends, each
# finger {name gate drain source} centred between two columns. NETS holds the columns' nets left to right.
proc ::ag::sense::island {x0 pitch l nets fingers} {
    set cols {}; set gates {}
    set n [llength $fingers]
    for {set k 0} {$k <= $n} {incr k} { lappend cols [expr {$x0 + 0.145 + $k * $pitch}] }
    set k 0
    foreach f $fingers {
        set c [expr {$x0 + 0.145 + ($k + 0.5) * $pitch}]
        lappend gates [list [expr {$c - $l / 2.0}] [expr {$c + $l / 2.0}] {*}$f]
        incr k
    }
    dict create x0 $x0 x1 [expr {[lindex $cols end] + 0.145}] cols $cols nets $nets gates $gates
}

# x of the pc on a gate centred at G whose column at G + SIDE * HALF carries li1, for an li1 pad that
# reaches REACH from the pc: moved away from that column as far as li1 spacing needs
proc ::ag::sense::padx {g half side {reach 0.085}} {
    set room [expr {$half - 0.255 - $reach}]
    if {$room >= 0} { return $g }
    return [expr {$g + $side * $room}]
}

proc ::ag::sense::snap {x} { expr {round($x * 200.0) / 200.0} }

# Floor plan, bottom to top: VDD rail, precharge row, latch pfets, latch nfets, input pair, tail, SAE and
# VSS rails, two bit-cell pitches wide. Pure Tcl, so that netlist.tcl reads the same rows.
proc ::ag::sense::geometry {sizes bitg} {
    variable parts
    if {![dict exists $sizes sense_amp]} { error "spec key 'sense_amp': the sizes hold no sense amplifier" }
    foreach part $parts {
        foreach key {type w l nf} { set D($part,$key) [dict get $sizes sense_amp $part $key] }
    }
    set nf $D(input,nf)
    if {$nf % 4 != 2} {
        error "spec key 'sense_amp.input.nf': value '$nf': the halves run B A A B .. from the centre and must end on A, so each device needs 2, 6, 10 .. fingers"
    }
    foreach part {latchn latchp} {
        if {$D($part,nf) != 2} { error "spec key 'sense_amp.$part.nf': value '$D($part,nf)': the latch rows draw N1 N2 N2 N1, two fingers a device" }
    }
    if {$D(precharge,nf) != 1} { error "spec key 'sense_amp.precharge.nf': value '$D(precharge,nf)': the precharge row draws one finger a device" }
    if {$D(tail,nf) % 2} { error "spec key 'sense_amp.tail.nf': value '$D(tail,nf)': the tail row needs its VSS column at the centre, so an even count of fingers" }

    set w [expr {2 * [dict get $bitg w]}]
    set xc [expr {$w / 2.0}]
    # diffusion 0.135 um or more from the cell's sides keeps abutted cells 0.27 um apart
    set edge 0.14
    set g [dict create w $w xc $xc]

    # -- input row: one island, the halves mirrored about a centre dummy
    # Read outwards from the centre each half runs B A A B .., so X2 shares diffusion with the centre dummy
    # exactly as X1 does with the end dummies, and both drains get the same columns and neighbours.
    set pitch [expr {0.28 + $D(input,l)}]
    set n [expr {2 * $nf + 3}]
    set len [expr {0.29 + $n * $pitch}]
    if {$len > $w - 2 * $edge} {
        error [format "spec key 'sense_amp.input.nf': value '%d': %d fingers of l %.2f um make a row %.2f um long, and the cell is %.2f um wide (two bit-cell pitches)" $nf $n $D(input,l) $len $w]
    }
    set half {}
    for {set j 0} {$j < $nf} {incr j} {
        set half [linsert $half 0 [expr {$j % 4 == 0 || $j % 4 == 3 ? "B" : "A"}]]
    }
    set order [concat D $half M [lreverse $half] D]
    set drain {A X1 B X2 M X2}
    set nets [list VSS]
    foreach f [lrange $order 0 end-1] next [lrange $order 1 end] {
        if {$f eq "D"} { lappend nets [dict get $drain $next] } elseif {$next eq "D" || $f eq $next || "M" in [list $f $next]} {
            lappend nets [dict get $drain $f]
        } else { lappend nets TAIL }
    }
    lappend nets VSS
    set fingers {}
    set ka 0; set kb 0; set kd 0
    foreach f $order left [lrange $nets 0 end-1] right [lrange $nets 1 end] {
        switch $f {
            A { lappend fingers [list a$ka INP X1 TAIL]; incr ka }
            B { lappend fingers [list b$kb INN X2 TAIL]; incr kb }
            M { lappend fingers {dummy_in2 VSS X2 X2} }
            D { lappend fingers [list dummy_in$kd VSS [expr {$kd ? $left : $right}] VSS]; incr kd }
        }
    }
    set I(input) [list [island [snap [expr {$xc - $len / 2.0}]] $pitch $D(input,l) $nets $fingers]]
    dict set g x_inp [expr {$xc - $pitch / 2.0}]
    dict set g x_inn [expr {$xc + $pitch / 2.0}]

    # -- tail row, VSS on the centre column and every second one from it
    set pitch [expr {0.28 + $D(tail,l)}]
    set len [expr {0.29 + $D(tail,nf) * $pitch}]
    set nets {}; set fingers {}
    for {set k 0} {$k <= $D(tail,nf)} {incr k} { lappend nets [expr {($k - $D(tail,nf) / 2) % 2 ? "TAIL" : "VSS"}] }
    for {set k 0} {$k < $D(tail,nf)} {incr k} { lappend fingers [list tail$k SAE TAIL VSS] }
    set I(tail) [list [island [snap [expr {$xc - $len / 2.0}]] $pitch $D(tail,l) $nets $fingers]]

    # -- latch rows, gates of N1/P1 and N2/P2 shared. N1 and N2 have no node in common, so a diffusion break
    # parts them. The nfet row is laid out like the input row, X1 shared with the end dummies and X2 with the
    # centre one, and OUTN and OUTP each end two islands. The pfet row has no dummies, which keeps it inside
    # the nwell's 0.18 um enclosure.
    set pitch [expr {0.28 + max($D(latchn,l), $D(latchp,l))}]
    set long [expr {0.29 + 2 * $pitch}]
    set mid [expr {0.29 + 3 * $pitch}]
    set len [expr {2 * $long + $mid + 2 * 0.27}]
    if {$len > $w - 2 * $edge} {
        set part [expr {$D(latchp,l) > $D(latchn,l) ? "latchp" : "latchn"}]
        set most [expr {floor(100.0 * (($w - 2 * $edge - 3 * 0.29 - 2 * 0.27) / 7.0 - 0.28) + 1e-6) / 100.0}]
        error [format "spec key 'sense_amp.%s.l': value '%s': the latch rows need %.2f um, and the cell is %.2f um wide (l %.2f um at most)" $part $D($part,l) $len $w $most]
    }
    set x0 [snap [expr {$xc - $len / 2.0}]]
    set x1 [expr {$x0 + $long + 0.27}]
    set x2 [expr {$x1 + $mid + 0.27}]
    set I(latchn) [list \
        [island $x0 $pitch $D(latchn,l) {VSS X1 OUTN} {{dummy_n0 VSS X1 VSS} {n1_0 OUTP OUTN X1}}] \
        [island $x1 $pitch $D(latchn,l) {OUTP X2 X2 OUTP} {{n2_0 OUTN OUTP X2} {dummy_n2 VSS X2 X2} {n2_1 OUTN OUTP X2}}] \
        [island $x2 $pitch $D(latchn,l) {OUTN X1 VSS} {{n1_1 OUTP OUTN X1} {dummy_n1 VSS X1 VSS}}]]
    set I(latchp) [list \
        [island [expr {$x0 + $pitch}] $pitch $D(latchp,l) {VDD OUTN} {{p1_0 OUTP OUTN VDD}}] \
        [island $x1 $pitch $D(latchp,l) {OUTP VDD} {{p2_0 OUTN OUTP VDD}}] \
        [island [expr {$x1 + 2 * $pitch}] $pitch $D(latchp,l) {VDD OUTP} {{p2_1 OUTN OUTP VDD}}] \
        [island $x2 $pitch $D(latchp,l) {OUTN VDD} {{p1_1 OUTP OUTN VDD}}]]

    # -- precharge row: two islands mirrored about the centre, the SAE pc in the gap between them
    set pitch [expr {0.28 + $D(precharge,l)}]
    set len [expr {0.29 + 2 * $pitch}]
    set gap 0.60
    set left [island [snap [expr {$xc - $gap / 2.0 - $len}]] $pitch $D(precharge,l) {X1 VDD OUTN} \
        {{pre_x1 SAE X1 VDD} {pre_outn SAE OUTN VDD}}]
    set right [island [snap [expr {$xc + $gap / 2.0}]] $pitch $D(precharge,l) {OUTP VDD X2} \
        {{pre_outp SAE OUTP VDD} {pre_x2 SAE X2 VDD}}]
    set I(precharge) [list $left $right]

    # -- metal2 tracks
    dict set g x_sae 0.40
    dict set g x_x1 [lindex [dict get $left cols] 0]
    dict set g x_x2 [lindex [dict get $right cols] 2]
    dict set g x_outn [lindex [dict get $left cols] 2]
    dict set g x_outp [lindex [dict get $right cols] 0]

    # -- heights, bottom to top
    set y(vdd) {0.00 0.50}
    set y(spc) 0.81
    set y(p0) 1.13
    set y(p1) [expr {$y(p0) + $D(precharge,w)}]
    set y(jog) [expr {$y(p1) + 0.30}]
    set y(outn) [expr {$y(jog) + 0.42}]
    set y(vstrap) [expr {$y(outn) + 0.42}]
    set y(lp0) [expr {$y(vstrap) + 0.30}]
    set y(lp1) [expr {$y(lp0) + $D(latchp,w)}]
    set y(crossp) [expr {$y(lp1) + 0.33}]
    set y(crossn) [expr {$y(crossp) + 0.42}]
    set y(ln0) [expr {$y(crossn) + 0.33}]
    set y(ln1) [expr {$y(ln0) + $D(latchn,w)}]
    set y(sjog) [expr {$y(ln1) + 0.35}]
    set y(x2) [expr {$y(sjog) + 0.42}]
    set y(x1) [expr {$y(x2) + 0.42}]
    set y(lpc) [expr {$y(x2) + 0.43}]
    set y(bbar) [expr {$y(x1) + 0.52}]
    set y(in0) [expr {$y(bbar) + 0.785}]
    set y(dpc) [expr {$y(in0) - 0.275}]
    set y(in1) [expr {$y(in0) + $D(input,w)}]
    set y(mpc) [expr {$y(in1) + 0.275}]
    set y(abar) [expr {$y(in1) + 0.785}]
    set y(tail) [expr {$y(abar) + 0.43}]
    set y(t0) [expr {$y(tail) + 0.30}]
    set y(t1) [expr {$y(t0) + $D(tail,w)}]
    set y(sae) [expr {$y(t1) + 0.275}]
    set y(h) [expr {$y(sae) + 0.63}]
    set y(vss) [list [expr {$y(h) - 0.35}] $y(h)]
    foreach k [array names y] { dict set g y_$k $y($k) }
    dict set g h $y(h)

    foreach {row y0 y1} [list input $y(in0) $y(in1) tail $y(t0) $y(t1) latchn $y(ln0) $y(ln1) \
        latchp $y(lp0) $y(lp1) precharge $y(p0) $y(p1)] {
        dict set g rows $row [dict create type $D($row,type) w $D($row,w) l $D($row,l) y0 $y0 y1 $y1 islands $I($row)]
    }

    # -- what the sizes can push into each other
    set in [lindex $I(input) 0]
    if {[dict get [lindex $I(tail) 0] x0] + 0.06 < [lindex [dict get $in cols] 0] + 0.255} {
        error "spec key 'sense_amp.tail.nf': value '$D(tail,nf)': the tail row reaches over the input row's end contacts"
    }
    if {abs([dict get $g x_x1] - [dict get $g x_inp]) < 0.42} {
        error "spec key 'sense_amp.input.l': value '$D(input,l)': INP's metal2 meets X1's"
    }
    # li1 columns that cross the channel between the input and latch rows, {x end net}: the input row's
    # run down to their end, the latch's up. The VSS spine of each side jogs from the input row's end
    # contact to the latch's under the dummies' pcs, or else just above the latch row.
    set down {}; set up {}
    foreach x [dict get $in cols] net [dict get $in nets] {
        if {$net in {X1 X2}} { lappend down $x $y([string tolower $net]) $net }
    }
    foreach isl $I(latchn) {
        foreach x [dict get $isl cols] net [dict get $isl nets] {
            if {$net in {X1 X2}} { lappend up $x $y([string tolower $net]) $net }
        }
    }
    set ends [list [lindex [dict get $in cols] 0] [lindex [dict get [lindex $I(latchn) 0] cols] 0] \
        [lindex [dict get $in cols] end] [lindex [dict get [lindex $I(latchn) end] cols] end]]
    foreach spine [list $y(dpc) $y(sjog)] {
        set bad ""
        set d $down; set u $up
        foreach {ie ne} $ends { lappend d $ie $spine VSS; lappend u $ne $spine VSS }
        foreach {xa low na} $d {
            foreach {xb high nb} $u {
                if {$na ne $nb && $low < $high && abs($xa - $xb) < 0.34} { set bad [list $nb $xb $na] }
            }
        }
        foreach {ie ne} $ends {
            set x1 [expr {min($ie, $ne) - 0.34}]; set x2 [expr {max($ie, $ne) + 0.34}]
            foreach {x low net} $d { if {$low < $spine + 0.34 && $x > $x1 && $x < $x2 && $net ne "VSS"} { set bad [list VSS $ie $net] } }
            foreach {x high net} $u { if {$high > $spine - 0.34 && $x > $x1 && $x < $x2 && $net ne "VSS"} { set bad [list $net $x VSS] } }
        }
        if {$bad eq ""} { break }
    }
    if {$bad ne ""} {
        error [format "spec key 'sense_amp.latchn.l': value '%s': the latch's %s contact at x %.3f um comes within li1 spacing of the input row's %s contact" $D(latchn,l) {*}$bad]
    }
    dict set g y_spine $spine
    return $g
}

# DRAWING

# li1 column 0.17 um wide at X from Y1 to Y2
proc ::ag::sense::lic {x y1 y2} {
    ::ag::draw::rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# metal1 strap 0.28 um tall at Y from X1 to X2
proc ::ag::sense::strap {x1 x2 y} {
    ::ag::draw::rect m1 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
}

# mcon, metal1 pad and via1 stacked at (X, Y)
proc ::ag::sense::stackvia {x y} {
    ::ag::draw::cut mcon $x $y
    ::ag::draw::rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    ::ag::draw::cut via1 $x $y
}

# pc at (X, Y) with an li1 pad 0.17 x 0.35 um along y (v) or x (h), and a poly pad 0.27 x 0.33 um unless
# the pc sits on a bar
proc ::ag::sense::pcpad {x y {along v} {pad 1}} {
    namespace import -force ::ag::draw::*
    if {$pad} { rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}] }
    cut pc $x $y
    lassign [expr {$along eq "v" ? {0.085 0.175} : {0.175 0.085}}] a b
    rect li [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
}

# pcpad at (X, Y) beside GATE, its poly pad widened to reach the gate
proc ::ag::sense::gatepad {gate x y {along v}} {
    lassign $gate g1 g2
    ::ag::draw::rect poly [expr {min($g1, $x - 0.135)}] [expr {$y - 0.165}] [expr {max($g2, $x + 0.135)}] [expr {$y + 0.165}]
    pcpad $x $y $along 0
}

# diffusion, gates with 0.13 um end caps, and contact columns with their li1 for every island of row R
proc ::ag::sense::row {r} {
    namespace import -force ::ag::draw::*
    set type [dict get $r type]
    set p [string equal [string index $type 0] p]
    set dev [fettype $type]
    set y0 [dict get $r y0]; set y1 [dict get $r y1]
    foreach isl [dict get $r islands] {
        rect [expr {$p ? "pdiff" : "ndiff"}] [dict get $isl x0] $y0 [dict get $isl x1] $y1
        foreach x [dict get $isl cols] {
            cutcol [expr {$p ? "pdc" : "ndc"}] $x [expr {$y0 + 0.12}] [expr {$y1 - 0.12}]
            lic $x [expr {$y0 + 0.04}] [expr {$y1 - 0.04}]
        }
        foreach gate [dict get $isl gates] {
            lassign $gate g1 g2
            rect poly $g1 [expr {$y0 - 0.13}] $g2 [expr {$y1 + 0.13}]
            rect $dev $g1 $y0 $g2 $y1
        }
    }
}

proc ::ag::sense::cols {r net} {
    set out {}
    foreach isl [dict get $r islands] {
        foreach x [dict get $isl cols] n [dict get $isl nets] { if {$n eq $net} { lappend out $x } }
    }
    return $out
}

proc ::ag::sense::gates {r net} {
    set out {}
    foreach isl [dict get $r islands] {
        foreach gate [dict get $isl gates] { if {[lindex $gate 3] eq $net} { lappend out $gate } }
    }
    return $out
}

# the li1 columns of NET in row R run on out of the row to Y, with an mcon there
proc ::ag::sense::drop {r net y} {
    set y0 [dict get $r y0]; set y1 [dict get $r y1]
    foreach x [cols $r $net] {
        if {$y < $y0} { lic $x [expr {$y - 0.085}] [expr {$y0 + 0.05}] } else { lic $x [expr {$y1 - 0.05}] [expr {$y + 0.085}] }
        ::ag::draw::cut mcon $x $y
    }
}

# li1 of the columns UPPER (leaving a row above at UY) and LOWER (a row below at LY) run to a strap at Y,
# with an mcon each; columns of one net closer than an mcon pitch are joined on li1 and share one.
# Returns the x of every mcon.
proc ::ag::sense::land {upper uy lower ly y} {
    foreach x $upper { lic $x [expr {$y - 0.085}] [expr {$uy + 0.05}] }
    foreach x $lower { lic $x [expr {$ly - 0.05}] [expr {$y + 0.085}] }
    set xs {}
    set last ""
    foreach x [lsort -real [concat $upper $lower]] {
        if {$last ne "" && $x - $last < 0.36} {
            ::ag::draw::rect li [expr {$last - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            continue
        }
        ::ag::draw::cut mcon $x $y
        lappend xs $x
        set last $x
    }
    return $xs
}

proc ::ag::sense::span {xs} {
    list [expr {[::tcl::mathfunc::min {*}$xs] - 0.16}] [expr {[::tcl::mathfunc::max {*}$xs] + 0.16}]
}

proc ::ag::sense::draw {sizes bitg} {
    namespace import -force ::ag::draw::*
    set g [geometry $sizes $bitg]
    dict with g {}
    foreach row {input tail latchn latchp precharge} { set $row [dict get $rows $row] }
    newcell ag_sense_amp
    foreach row {input tail latchn latchp precharge} { row [set $row] }

    # -- rails: ntap and VDD along the bottom, ptap and VSS along the top
    rect nwell 0 0 $w [expr {$y_lp1 + 0.18}]
    rect nsd 0.18 0.18 [expr {$w - 0.18}] 0.48
    cutrow nsc 0.24 [expr {$w - 0.24}] 0.33
    rect li 0.18 0.245 [expr {$w - 0.18}] 0.415
    cutrow mcon 0.24 [expr {$w - 0.24}] 0.33 0.36
    rect m1 0 [lindex $y_vdd 0] $w [lindex $y_vdd 1]
    rect psd 0 [expr {$h - 0.30}] $w $h
    cutrow psc 0.10 [expr {$w - 0.10}] [expr {$h - 0.18}]
    rect li 0 [expr {$h - 0.265}] $w [expr {$h - 0.095}]
    cutrow mcon 0.10 [expr {$w - 0.10}] [expr {$h - 0.18}] 0.36
    rect m1 0 [lindex $y_vss 0] $w $h

    # -- tail gates joined above the row, pc over the TAIL column nearest the centre, SAE rail on it
    set isl [lindex [dict get $tail islands] 0]
    set tg [dict get $isl gates]
    set xp ""
    foreach x [cols $tail TAIL] { if {$xp eq "" || abs($x - $xc) < abs($xp - $xc)} { set xp $x } }
    foreach gate $tg { rect poly [lindex $gate 0] $y_t1 [lindex $gate 1] $y_sae }
    rect poly [expr {min([lindex $tg 0 0], $xp - 0.165)}] [expr {$y_sae - 0.135}] \
        [expr {max([lindex $tg end 1], $xp + 0.165)}] [expr {$y_sae + 0.135}]
    pcpad $xp $y_sae h 0
    cut mcon $xp $y_sae
    strap 0 $w $y_sae
    foreach x [cols $tail VSS] { lic $x [expr {$y_t1 - 0.05}] [expr {$h - 0.095}] }

    # -- TAIL strap
    strap {*}[span [land [cols $tail TAIL] $y_t0 [cols $input TAIL] $y_in1 $y_tail]] $y_tail

    # -- input pair: A gates up to a bar above the row, B gates down to a bar below it, both bars as long
    # as the row of A fingers and as far from it. INP leaves one pitch left of the centre and INN one pitch
    # right, each by a pc, an mcon, a metal1 pad half a pitch long and a via to metal2 that runs to the top
    # edge; INP's metal2 goes on down to the depth of INN's via, so that both gate nets are drawn alike.
    set ag [gates $input INP]; set bg [gates $input INN]
    set ax1 [lindex $ag 0 0]; set ax2 [lindex $ag end 1]
    foreach gate $ag { rect poly [lindex $gate 0] $y_in1 [lindex $gate 1] $y_abar }
    foreach gate $bg { rect poly [lindex $gate 0] $y_bbar [lindex $gate 1] $y_in0 }
    rect poly $ax1 [expr {$y_abar - 0.135}] $ax2 [expr {$y_abar + 0.135}]
    rect poly $ax1 [expr {$y_bbar - 0.135}] $ax2 [expr {$y_bbar + 0.135}]
    set pitch [expr {$x_inn - $x_inp}]
    foreach {xp xv yb s} [list [expr {$xc - $pitch}] $x_inp $y_abar -1 [expr {$xc + $pitch}] $x_inn $y_bbar 1] {
        pcpad $xp $yb v 0
        cut mcon $xp $yb
        rect m1 [expr {min($xv - $s * 0.16, $xp + $s * 0.145)}] [expr {$yb - 0.13}] \
            [expr {max($xv - $s * 0.16, $xp + $s * 0.145)}] [expr {$yb + 0.13}]
        cut via1 $xv $yb
        rect m2 [expr {$xv - 0.14}] [expr {$y_bbar - 0.20}] [expr {$xv + 0.14}] $h
    }

    # -- centre dummies: the input row's pc sits between the row and the A bar, the latch's above the X2
    # strap, where the X2 columns no longer crowd the centre. One li1 column joins both and runs up across
    # the input row and the TAIL strap to the tail row's centre VSS column.
    set md [lindex [gates $input VSS] 1]
    rect poly [lindex $md 0] $y_in1 [lindex $md 1] [expr {$y_mpc + 0.165}]
    gatepad $md $xc $y_mpc v
    set md [lindex [gates $latchn VSS] 1]
    rect poly [lindex $md 0] $y_ln1 [lindex $md 1] [expr {$y_lpc + 0.165}]
    gatepad $md $xc $y_lpc v
    lic $xc [expr {$y_lpc - 0.175}] [expr {$y_t0 + 0.05}]

    # -- dummies of the input row and the latch nfets: a pc beside the row on each dummy gate, tied on
    # li1 to the end contact; the end contacts join the VSS spine up to the ptap. A ptap beside the spine
    # and one under the latch nfets keep every nfet within 15 um of a tap (LU.2).
    set isl [lindex [dict get $input islands] 0]
    set ic [dict get $isl cols]
    set ig [dict get $isl gates]
    foreach side {0 1} {
        set s [expr {$side ? -1 : 1}]
        set end [expr {$side ? "end" : 0}]
        set ie [lindex $ic $end]
        set id [lindex $ig $end]
        set dc [padx [expr {([lindex $id 0] + [lindex $id 1]) / 2.0}] [expr {$pitch / 2.0}] $s 0.175]
        rect poly [lindex $id 0] [expr {$y_dpc - 0.165}] [lindex $id 1] $y_in0
        gatepad $id $dc $y_dpc h
        lic $ie $y_spine [expr {$h - 0.095}]
        rect li [expr {min($ie, $dc) - 0.085}] [expr {$y_dpc - 0.085}] [expr {max($ie, $dc) + 0.085}] [expr {$y_dpc + 0.085}]

        set nisl [lindex [dict get $latchn islands] $end]
        set nc [dict get $nisl cols]
        set ne [lindex $nc $end]
        set nd [lindex [dict get $nisl gates] $end]
        set yd [expr {$y_ln1 + 0.275}]
        set dn [padx [expr {([lindex $nd 0] + [lindex $nd 1]) / 2.0}] [expr {([lindex $nc 1] - [lindex $nc 0]) / 2.0}] $s 0.175]
        rect poly [lindex $nd 0] $y_ln1 [lindex $nd 1] $yd
        gatepad $nd $dn $yd h
        rect li [expr {min($ne, $dn) - 0.085}] [expr {$yd - 0.085}] [expr {max($ne, $dn) + 0.085}] [expr {$yd + 0.085}]
        lic $ne [expr {$y_ln1 - 0.05}] $y_spine
        rect li [expr {min($ie, $ne) - 0.085}] [expr {$y_spine - 0.085}] [expr {max($ie, $ne) + 0.085}] [expr {$y_spine + 0.085}]

        set xt [expr {$y_spine == $y_dpc ? $ne : $ie}]
        set tap1 [expr {$y_ln1 + 0.70}]
        set tap2 [expr {$y_bbar - 0.20}]
        rect psd [expr {$xt - 0.145}] $tap1 [expr {$xt + 0.145}] $tap2
        cutcol psc $xt [expr {$tap1 + 0.12}] [expr {$tap2 - 0.12}]

        # a second ptap under the row, for latch fingers too tall for the one above to cover
        set tap2 [expr {$y_ln0 - 0.27}]
        set tap1 [expr {$tap2 - 0.42}]
        rect psd [expr {$ne - 0.145}] $tap1 [expr {$ne + 0.145}] $tap2
        cutcol psc $ne [expr {$tap1 + 0.12}] [expr {$tap2 - 0.12}]
        lic $ne [expr {$tap1 + 0.04}] [expr {$y_ln0 + 0.05}]
    }

    # -- X1 and X2 straps under the input row, metal2 down to the precharge drains
    set yp [expr {($y_p0 + $y_p1) / 2.0}]
    foreach {net yy xv} [list X1 $y_x1 $x_x1 X2 $y_x2 $x_x2] {
        set xs [land [cols $input $net] $y_in0 [cols $latchn $net] $y_ln1 $yy]
        strap {*}[span [concat $xs $xv]] $yy
        cut via1 $xv $yy
        rect m2 [expr {$xv - 0.14}] [expr {$yp - 0.20}] [expr {$xv + 0.14}] [expr {$yy + 0.20}]
        stackvia $xv $yp
    }

    # -- SAE: metal2 down the left side from the rail, a metal1 jog to the centre, metal2 down to the
    # precharge gates' bar
    cut via1 $x_sae $y_sae
    rect m2 [expr {$x_sae - 0.14}] [expr {$y_sjog - 0.20}] [expr {$x_sae + 0.14}] [expr {$y_sae + 0.20}]
    strap [expr {$x_sae - 0.16}] [expr {$xc + 0.16}] $y_sjog
    cut via1 $x_sae $y_sjog
    cut via1 $xc $y_sjog
    rect m2 [expr {$xc - 0.14}] [expr {$y_spc - 0.20}] [expr {$xc + 0.14}] [expr {$y_sjog + 0.20}]
    set pg [concat {*}[lmap isl [dict get $precharge islands] { dict get $isl gates }]]
    foreach gate $pg { rect poly [lindex $gate 0] $y_spc [lindex $gate 1] $y_p0 }
    rect poly [lindex $pg 0 0] [expr {$y_spc - 0.135}] [lindex $pg end 1] [expr {$y_spc + 0.135}]
    pcpad $xc $y_spc v 0
    stackvia $xc $y_spc

    # -- latch: gates shared through the gap, each with a pc moved clear of its drain column. N1/P1 take
    # OUTP on a metal1 strap low in the gap, N2/P2 take OUTN on one above it; both straps span the N1 pcs
    # so that the two outputs carry the same metal1.
    # the gap's poly takes the longer gate length, kept 0.075 um off the row of the shorter gates
    set ln [dict get $latchn l]; set lp [dict get $latchp l]
    set half [expr {max($ln, $lp) / 2.0}]
    set low [expr {$y_lp1 + ($lp < $ln ? 0.075 : 0)}]
    set high [expr {$y_ln0 - ($ln < $lp ? 0.075 : 0)}]
    set ends {}
    foreach isl [dict get $latchn islands] {
        set k 0
        foreach gate [dict get $isl gates] {
            lassign $gate g1 g2 name net drain
            incr k
            if {[string match dummy* $name]} { continue }
            set gc [expr {($g1 + $g2) / 2.0}]
            set side [expr {[lindex [dict get $isl nets] $k] eq $drain ? 1 : -1}]
            set xp [padx $gc [expr {([lindex [dict get $isl cols] 1] - [lindex [dict get $isl cols] 0]) / 2.0}] $side]
            set yp [expr {$net eq "OUTP" ? $y_crossp : $y_crossn}]
            rect poly [expr {$gc - $half}] $low [expr {$gc + $half}] $high
            gatepad [list [expr {$gc - $half}] [expr {$gc + $half}]] $xp $yp
            cut mcon $xp $yp
            if {$net eq "OUTP"} { lappend ends $xp }
        }
    }
    foreach net {OUTP OUTN} yp [list $y_crossp $y_crossn] {
        foreach x [cols $latchn $net] {
            lic $x [expr {$y_lp1 - 0.05}] [expr {$y_ln0 + 0.05}]
            cut mcon $x $yp
        }
        lassign [span $ends] a b
        rect m1 $a [expr {$yp - 0.13}] $b [expr {$yp + 0.13}]
    }

    # -- VDD strap under the latch pfets, metal1 down both sides to the rail
    drop $latchp VDD $y_vstrap
    strap 0 $w $y_vstrap
    rect m1 0 0 0.30 $y_vstrap
    rect m1 [expr {$w - 0.30}] 0 $w $y_vstrap

    # -- OUTN strap over both latch columns and the precharge drain; OUTP jogs to its precharge drain;
    # metal2 from each to the bottom edge
    drop $latchp OUTN $y_outn
    lic $x_outn [expr {$y_p1 - 0.05}] [expr {$y_outn + 0.085}]
    cut mcon $x_outn $y_outn
    strap {*}[span [cols $latchn OUTN]] $y_outn
    cut via1 $x_outn $y_outn
    rect m2 [expr {$x_outn - 0.14}] 0 [expr {$x_outn + 0.14}] [expr {$y_outn + 0.20}]
    drop $latchp OUTP $y_jog
    lic $x_outp [expr {$y_p1 - 0.05}] [expr {$y_jog + 0.085}]
    cut mcon $x_outp $y_jog
    strap {*}[span [concat [cols $latchp OUTP] $x_outp]] $y_jog
    cut via1 $x_outp $y_jog
    rect m2 [expr {$x_outp - 0.14}] 0 [expr {$x_outp + 0.14}] [expr {$y_jog + 0.20}]

    # -- precharge sources to the ntap
    foreach x [cols $precharge VDD] { lic $x 0.30 [expr {$y_p0 + 0.05}] }

    # -- labels: ports in the order INP INN SAE OUTP OUTN VDD VSS, then the inner nets
    pin INP m2 [expr {$x_inp - 0.14}] [expr {$h - 0.40}] [expr {$x_inp + 0.14}] $h 1
    pin INN m2 [expr {$x_inn - 0.14}] [expr {$h - 0.40}] [expr {$x_inn + 0.14}] $h 2
    pin SAE m1 0.80 [expr {$y_sae - 0.14}] 1.00 [expr {$y_sae + 0.14}] 3
    pin OUTP m2 [expr {$x_outp - 0.14}] 0 [expr {$x_outp + 0.14}] 0.40 4
    pin OUTN m2 [expr {$x_outn - 0.14}] 0 [expr {$x_outn + 0.14}] 0.40 5
    pin VDD m1 1.00 0 1.20 [lindex $y_vdd 1] 6
    pin VSS m1 1.00 [lindex $y_vss 0] 1.20 $h 7
    set xt [lindex [cols $input TAIL] 0]
    pin TAIL m1 [expr {$xt - 0.10}] [expr {$y_tail - 0.14}] [expr {$xt + 0.10}] [expr {$y_tail + 0.14}]
    pin X1 m1 [expr {$x_x1 - 0.10}] [expr {$y_x1 - 0.14}] [expr {$x_x1 + 0.10}] [expr {$y_x1 + 0.14}]
    pin X2 m1 [expr {$x_x2 - 0.10}] [expr {$y_x2 - 0.14}] [expr {$x_x2 + 0.10}] [expr {$y_x2 + 0.14}]
    return $g
}
