namespace eval ::ag::sense {
    variable parts {input latchn latchp tail precharge}
}

# One diffusion island of vertical gates at one pitch: contact columns END um in from the ends, each
# finger {name gate drain source} centred between two columns. NETS holds the columns' nets left to right.
proc ::ag::sense::island {x0 pitch l nets fingers {end 0.145}} {
    set cols {}; set gates {}
    set n [llength $fingers]
    for {set k 0} {$k <= $n} {incr k} { lappend cols [expr {$x0 + $end + $k * $pitch}] }
    set k 0
    foreach f $fingers {
        set c [expr {$x0 + $end + ($k + 0.5) * $pitch}]
        lappend gates [list [expr {$c - $l / 2.0}] [expr {$c + $l / 2.0}] {*}$f]
        incr k
    }
    dict create x0 $x0 x1 [expr {[lindex $cols end] + $end}] cols $cols nets $nets gates $gates
}

# Islands and dummy gates left to right from X0: each item is {island PITCH L NETS FINGERS END}, or
# {dummy NAME L} for poly of length L over field, SPACE from the diffusion beside it; islands are 0.27 um
# apart. Returns {islands dummies x}, x the right end.
proc ::ag::sense::strip {x0 items space} {
    set islands {}; set dummies {}
    set x $x0
    set last ""
    foreach item $items {
        set kind [lindex $item 0]
        if {$last ne ""} { set x [expr {$x + ($kind eq "island" && $last eq "island" ? 0.27 : $space)}] }
        if {$kind eq "dummy"} {
            lassign $item - name l
            lappend dummies [list $x [expr {$x + $l}] $name]
            set x [expr {$x + $l}]
        } else {
            lappend islands [island $x {*}[lrange $item 1 end]]
            set x [dict get [lindex $islands end] x1]
        }
        set last $kind
    }
    list $islands $dummies $x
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
    set end 0.14                        ;# island end past its contact column, input and latch rows
    set field 0.075                     ;# dummy poly over field to diffusion (poly.4)
    set g [dict create w $w xc $xc]

    # -- input row: the halves mirrored about the centre, each one island
    # Read outwards from the centre each half runs B A A B .., so X1 ends both islands at the outside and X2
    # at the centre. The dummies are poly over field, one beyond each end and one between the halves, so no
    # dummy touches X1 or X2. Island ends 0.14 um past their contact columns make an end column exactly as
    # large as a shared one, so X1 and X2 carry equal diffusion whatever nf is.
    set l $D(input,l)
    set pitch [expr {0.28 + $l}]
    set half {}
    for {set j 0} {$j < $nf} {incr j} {
        set half [linsert $half 0 [expr {$j % 4 == 0 || $j % 4 == 3 ? "B" : "A"}]]
    }
    set drain {A X1 B X2}
    set nets [list X1]
    foreach f [lrange $half 0 end-1] next [lrange $half 1 end] {
        lappend nets [expr {$f eq $next ? [dict get $drain $f] : "TAIL"}]
    }
    lappend nets X2
    set fingers {}
    set ka 0; set kb 0
    foreach f [concat $half [lreverse $half]] {
        if {$f eq "A"} { lappend fingers [list a$ka INP X1 TAIL]; incr ka } else { lappend fingers [list b$kb INN X2 TAIL]; incr kb }
    }
    set items [list [list dummy dummy_in0 $l] \
        [list island $pitch $l $nets [lrange $fingers 0 [expr {$nf - 1}]] $end] [list dummy dummy_in2 $l] \
        [list island $pitch $l [lreverse $nets] [lrange $fingers $nf end] $end] [list dummy dummy_in1 $l]]
    set len [lindex [strip 0 $items $field] 2]
    if {$len > $w - 2 * $edge} {
        error [format "spec key 'sense_amp.input.nf': value '%d': %d fingers of l %.2f um and three dummies make a row %.2f um long, and the cell is %.2f um wide (two bit-cell pitches)" $nf [expr {2 * $nf}] $l $len $w]
    }
    lassign [strip [snap [expr {$xc - $len / 2.0}]] $items $field] I(input) M(input)
    dict set g x_inp [expr {$xc - $pitch / 2.0}]
    dict set g x_inn [expr {$xc + $pitch / 2.0}]

    # -- tail row, VSS on the centre column and every second one from it
    set pitch [expr {0.28 + $D(tail,l)}]
    set len [expr {0.29 + $D(tail,nf) * $pitch}]
    set nets {}; set fingers {}
    for {set k 0} {$k <= $D(tail,nf)} {incr k} { lappend nets [expr {($k - $D(tail,nf) / 2) % 2 ? "TAIL" : "VSS"}] }
    for {set k 0} {$k < $D(tail,nf)} {incr k} { lappend fingers [list tail$k SAE TAIL VSS] }
    set I(tail) [list [island [snap [expr {$xc - $len / 2.0}]] $pitch $D(tail,l) $nets $fingers]]

    # -- latch rows, gates of N1/P1 and N2/P2 shared. N1 and N2 have no node in common, so every device is
    # an island of its own, X1 at the outer ends and X2 at the centre, with dummies over field as in the
    # input row. The pfet row has no dummies, which keeps it inside the nwell's 0.18 um enclosure.
    set ln $D(latchn,l)
    set pitch [expr {0.28 + max($ln, $D(latchp,l))}]
    set items [list [list dummy dummy_n0 $ln] \
        [list island $pitch $ln {X1 OUTN} {{n1_0 OUTP OUTN X1}} $end] \
        [list island $pitch $ln {OUTP X2} {{n2_0 OUTN OUTP X2}} $end] [list dummy dummy_n2 $ln] \
        [list island $pitch $ln {X2 OUTP} {{n2_1 OUTN OUTP X2}} $end] \
        [list island $pitch $ln {OUTN X1} {{n1_1 OUTP OUTN X1}} $end] [list dummy dummy_n1 $ln]]
    set len [lindex [strip 0 $items $field] 2]
    if {$len > $w - 2 * $edge} {
        set part [expr {$D(latchp,l) > $ln ? "latchp" : "latchn"}]
        set most [expr {floor(100.0 * ($w - 2 * $edge - 8 * $end - 4 * 0.28 - 2 * 0.27 - 4 * $field) / 7.0 + 1e-6) / 100.0}]
        error [format "spec key 'sense_amp.%s.l': value '%s': the latch rows need %.2f um, and the cell is %.2f um wide (l %.2f um at most)" $part $D($part,l) $len $w $most]
    }
    lassign [strip [snap [expr {$xc - $len / 2.0}]] $items $field] I(latchn) M(latchn)
    set I(latchp) {}
    foreach isl $I(latchn) nets {{VDD OUTN} {OUTP VDD} {VDD OUTP} {OUTN VDD}} name {p1_0 p2_0 p2_1 p1_1} {
        set drain [lindex {OUTN OUTP} [string match p2* $name]]
        set gate [lindex {OUTP OUTN} [string match p2* $name]]
        lappend I(latchp) [island [dict get $isl x0] $pitch $D(latchp,l) $nets [list [list $name $gate $drain VDD]] $end]
    }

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
    dict set g x_sae 0.33
    dict set g x_x1 [lindex [dict get $left cols] 0]
    dict set g x_x2 [lindex [dict get $right cols] 2]
    dict set g x_outn [lindex [dict get $left cols] 2]
    dict set g x_outp [lindex [dict get $right cols] 0]

    # -- heights, bottom to top
    set y(vdd) {0.00 0.50}
    set y(spc) 0.81
    set y(p0) 1.13
    set y(p1) [expr {$y(p0) + $D(precharge,w)}]
    set y(vstrap) [expr {$y(p1) + 0.30}]
    set y(lp0) [expr {$y(vstrap) + 0.30}]
    set y(lp1) [expr {$y(lp0) + $D(latchp,w)}]
    set y(glow) [expr {$y(lp1) + 0.33}]
    set y(crossp) [expr {$y(glow) + 0.42}]
    set y(crossn) [expr {$y(crossp) + 0.42}]
    set y(ghigh) [expr {$y(crossn) + 0.42}]
    set y(ln0) [expr {$y(ghigh) + 0.33}]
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
        if {![info exists M($row)]} { set M($row) {} }
        dict set g rows $row [dict create type $D($row,type) w $D($row,w) l $D($row,l) y0 $y0 y1 $y1 \
            islands $I($row) dummies $M($row)]
    }

    # -- what the sizes can push into each other
    # The VSS columns run down each side over the end dummies of the input row, and on over those of the
    # latch nfets below the channel.
    array set mid {0 {} end {}}
    foreach row {input latchn} {
        foreach k {0 end} {
            lassign [lindex $M($row) $k] a b
            lappend mid($k) [expr {($a + $b) / 2.0}]
        }
    }
    if {[dict get [lindex $I(tail) 0] x0] < [lindex $mid(0) 0] + 0.195} {
        error "spec key 'sense_amp.tail.nf': value '$D(tail,nf)': the tail row reaches over the VSS column beside the input row"
    }
    if {abs([dict get $g x_x1] - [dict get $g x_inp]) < 0.42} {
        error "spec key 'sense_amp.input.l': value '$D(input,l)': INP's metal2 meets X1's"
    }
    # li1 columns that cross the channel between the input and latch rows, {x end net}: the input row's
    # run down to their end, the latch's up. The VSS column of each side jogs from the input row's dummy
    # to the latch's under the dummies' pcs, or else just above the latch row.
    set down {}; set up {}
    foreach row {input latchn} {
        foreach isl $I($row) {
            foreach x [dict get $isl cols] net [dict get $isl nets] {
                if {$net ni {X1 X2}} { continue }
                if {$row eq "input"} { lappend down $x $y([string tolower $net]) $net } else { lappend up $x $y([string tolower $net]) $net }
            }
        }
    }
    set ends [concat $mid(0) $mid(end)]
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
        error [format "spec key 'sense_amp.latchn.l': value '%s': the latch's %s column at x %.3f um comes within li1 spacing of the input row's %s column" $D(latchn,l) {*}$bad]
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

# diffusion, gates with 0.13 um end caps, and contact columns with their li1 for every island of row R;
# the dummies' poly as long as the gates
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
    foreach dummy [dict get $r dummies] {
        lassign $dummy g1 g2
        rect poly $g1 [expr {$y0 - 0.13}] $g2 [expr {$y1 + 0.13}]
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
    # as the row of A fingers and as far from it. INP leaves over the innermost finger left of the centre
    # and INN over the one right of it, each by a pc, an mcon, a metal1 pad and a via to metal2 half a pitch
    # from the centre that runs to the top edge; INP's metal2 goes on down to the depth of INN's via, so
    # that both gate nets are drawn alike.
    set ag [gates $input INP]; set bg [gates $input INN]
    set ax1 [lindex $ag 0 0]; set ax2 [lindex $ag end 1]
    foreach gate $ag { rect poly [lindex $gate 0] $y_in1 [lindex $gate 1] $y_abar }
    foreach gate $bg { rect poly [lindex $gate 0] $y_bbar [lindex $gate 1] $y_in0 }
    rect poly $ax1 [expr {$y_abar - 0.135}] $ax2 [expr {$y_abar + 0.135}]
    rect poly $ax1 [expr {$y_bbar - 0.135}] $ax2 [expr {$y_bbar + 0.135}]
    set inner [lmap k {0 end} i {end 0} {
        lassign [lindex [dict get [lindex [dict get $input islands] $k] gates] $i] g1 g2
        expr {($g1 + $g2) / 2.0}
    }]
    # INN's pc stands as far right of the right B finger as INP's stands right of the left A finger, so
    # that each pc is 0.78 and 2.49 um along its bar from its two fingers at nf 2. Over the inner B finger
    # INN's gate resistances were 395 and 611 Ohm against INP's 488 and 793 Ohm, which cost 1.4 mV of
    # systematic offset. Both metal1 runs are as long as INN's, INP's reaching past its mcon.
    set a0 [expr {([lindex $ag 0 0] + [lindex $ag 0 1]) / 2.0}]
    set xb [expr {[lindex $inner 1] + [lindex $inner 0] - $a0}]
    set run [expr {$xb - $x_inn + 0.305}]
    foreach {xp xv yb s} [list [lindex $inner 0] $x_inp $y_abar -1 $xb $x_inn $y_bbar 1] {
        pcpad $xp $yb v 0
        cut mcon $xp $yb
        set e [expr {$xv - $s * 0.16}]
        rect m1 [expr {min($e, $e + $s * $run)}] [expr {$yb - 0.13}] [expr {max($e, $e + $s * $run)}] [expr {$yb + 0.13}]
        cut via1 $xv $yb
        rect m2 [expr {$xv - 0.14}] [expr {$y_bbar - 0.20}] [expr {$xv + 0.14}] $h
    }

    # -- centre dummies: the input row's pc sits between the row and the A bar, the latch's above the X2
    # strap, where the X2 columns no longer crowd the centre. One li1 column joins both and runs up between
    # the input row's halves and across the TAIL strap to the tail row's centre VSS column. It also runs
    # down over the latch's centre dummy, so that the X2 columns have VSS beside them as the X1 columns
    # have at the sides (otherwise X1 carries 2 fF more to VSS in the extraction).
    set md [lindex [dict get $input dummies] 1]
    rect poly [lindex $md 0] $y_in1 [lindex $md 1] [expr {$y_mpc + 0.165}]
    gatepad $md $xc $y_mpc v
    set md [lindex [dict get $latchn dummies] 1]
    rect poly [lindex $md 0] $y_ln1 [lindex $md 1] [expr {$y_lpc + 0.165}]
    gatepad $md $xc $y_lpc v
    lic $xc [expr {$y_ln0 + 0.04}] [expr {$y_t0 + 0.05}]

    # -- end dummies: a pc on each, under the input row and above the latch nfets, on a VSS li1 column
    # down each side from the ptap rail over both dummies to a ptap under the latch nfets. The column jogs
    # between the two dummies at y_spine. A ptap in the channel and the one under the latch nfets keep every
    # nfet within 15 um of a tap (LU.2).
    foreach k {0 end} {
        lassign [lindex [dict get $input dummies] $k] a b
        set xi [expr {($a + $b) / 2.0}]
        rect poly $a [expr {$y_dpc - 0.165}] $b $y_in0
        gatepad [list $a $b] $xi $y_dpc h
        lic $xi $y_spine [expr {$h - 0.095}]

        lassign [lindex [dict get $latchn dummies] $k] a b
        set xn [expr {($a + $b) / 2.0}]
        set yd [expr {$y_ln1 + 0.275}]
        rect poly $a $y_ln1 $b [expr {$yd + 0.165}]
        gatepad [list $a $b] $xn $yd v
        rect li [expr {min($xi, $xn) - 0.085}] [expr {$y_spine - 0.085}] [expr {max($xi, $xn) + 0.085}] [expr {$y_spine + 0.085}]

        set xt [expr {$y_spine == $y_dpc ? $xn : $xi}]
        set tap1 [expr {$y_ln1 + 0.70}]
        set tap2 [expr {$y_bbar - 0.20}]
        rect psd [expr {$xt - 0.145}] $tap1 [expr {$xt + 0.145}] $tap2
        cutcol psc $xt [expr {$tap1 + 0.12}] [expr {$tap2 - 0.12}]

        set tap2 [expr {$y_ln0 - 0.27}]
        set tap1 [expr {$tap2 - 0.42}]
        rect psd [expr {$xn - 0.145}] $tap1 [expr {$xn + 0.145}] $tap2
        cutcol psc $xn [expr {$tap1 + 0.12}] [expr {$tap2 - 0.12}]
        lic $xn [expr {$tap1 + 0.04}] $y_spine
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

    # -- SAE: metal2 down both sides from the rail to a metal1 strap under the precharge row, which feeds
    # the precharge gates' pc at the centre, and metal2 from that pc up the centre over the latch rows
    # The centre track couples SAE to the N2 gates (OUTN) and the X2 columns beside it, and each side track
    # to an N1 gate (OUTP) and an X1 column, like the centre's image about the gap between N1 and N2. With
    # only the centre track over the latch rows OUTN had 64 aF more to SAE than OUTP, with all three 16 aF.
    # The side tracks stand 0.15 um further out than the image, which leaves X1 34 aF over X2, not 72 aF.
    foreach xt [list $x_sae [expr {$w - $x_sae}]] s {1 -1} {
        cut via1 $xt $y_sae
        rect m2 [expr {$xt - 0.14}] [expr {$y_spc - 0.165}] [expr {$xt + 0.14}] [expr {$y_sae + 0.20}]
        # via clear of the VDD metal1 down the side
        set xv [expr {$xt + $s * 0.24}]
        rect m2 [expr {min($xt - 0.14, $xv - 0.16)}] [expr {$y_spc - 0.165}] [expr {max($xt + 0.14, $xv + 0.16)}] [expr {$y_spc + 0.165}]
        rect m1 [expr {$xv - 0.13}] [expr {$y_spc - 0.16}] [expr {$xv + 0.13}] [expr {$y_spc + 0.16}]
        cut via1 $xv $y_spc
    }
    strap [expr {$x_sae + 0.11}] [expr {$w - $x_sae - 0.11}] $y_spc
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

    # -- VDD strap under the latch pfets, and one each side of the output straps in the gap, so that OUTP
    # and OUTN have the same neighbours there (otherwise OUTP, next to the pfet row, carries 0.17 fF more
    # to VDD than OUTN); metal1 down both sides to the rail
    drop $latchp VDD $y_vstrap
    foreach yy [list $y_vstrap $y_glow $y_ghigh] { strap 0 $w $yy }
    rect m1 0 0 0.30 [expr {$y_ghigh + 0.14}]
    rect m1 [expr {$w - 0.30}] 0 $w [expr {$y_ghigh + 0.14}]

    # -- outputs: metal2 from the bottom edge over each precharge drain, where a via stack lands it, up to
    # the output's strap in the latch gap. Both run up to the upper strap, so that OUTP and OUTN carry the
    # same metal2; the straps already join each output's latch columns.
    set top [expr {$y_crossn + 0.20}]
    foreach xv [list $x_outn $x_outp] yv [list $y_crossn $y_crossp] {
        stackvia $xv [expr {($y_p0 + $y_p1) / 2.0}]
        rect m2 [expr {$xv - 0.14}] 0 [expr {$xv + 0.14}] $top
        cut via1 $xv $yv
    }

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
