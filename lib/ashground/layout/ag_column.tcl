namespace eval ::ag::column {}

proc ::ag::column::snap {x} { expr {round($x * 200.0) / 200.0} }

# The device of column part PART (spec key periphery.PART), of the polarity KIND (n or p). The precharge and
# the write driver draw 1 to 8 fingers of 0.42 to 2.00 um, the equaliser and the logic devices one finger.
proc ::ag::column::device {sizes part kind} {
    if {![dict exists $sizes $part]} { error "spec key 'periphery.$part': the sizes hold no $part" }
    set d [dict get $sizes $part]
    set type [dict get $d type]
    set want [expr {$kind eq "p" ? "pfet" : "nfet"}]
    if {![string match ${want}_* $type]} {
        error "spec key 'periphery.$part.type': value '$type': the $part is drawn with ${want}s"
    }
    if {[catch {::ag::draw::fettype $type}]} { error "spec key 'periphery.$part.type': value '$type': no Magic device for it" }
    set w [dict get $d w]; set nf [dict get $d nf]
    if {$part in {precharge write_driver}} {
        if {![string is integer -strict $nf] || $nf < 1 || $nf > 8} {
            error "spec key 'periphery.$part.nf': value '$nf': the column cells draw 1 to 8 fingers a device"
        }
        if {![string is double -strict $w] || $w < 0.42 - 1e-9 || $w > 2.00 + 1e-9} {
            error "spec key 'periphery.$part.w': value '$w': a finger must be 0.42 to 2.00 um wide to fit the bit-cell pitch"
        }
    } else {
        if {$nf != 1} { error "spec key 'periphery.$part.nf': value '$nf': the column cells draw the $part as one finger" }
        if {![string is double -strict $w] || $w < 0.42 - 1e-9} {
            error "spec key 'periphery.$part.w': value '$w': a finger must be at least 0.42 um wide"
        }
    }
    return $d
}

# One diffusion island: its gates run across AXIS (y: horizontal gates stacked up a column, x: vertical gates
# side by side), the diffusion starts at LO along the axis and spans W from A0 across it. Contacts sit at a
# pitch of 0.28 um plus L, NETS gives their nets, and each finger is {name gate drain source}.
proc ::ag::column::island {axis lo a0 w l type body nets fingers} {
    set a1 [snap [expr {$a0 + $w}]]
    set pitch [expr {0.28 + $l}]
    set pos {}; set gates {}
    for {set k 0} {$k <= [llength $fingers]} {incr k} { lappend pos [snap [expr {$lo + 0.145 + $k * $pitch}]] }
    set k 0
    foreach f $fingers {
        set e1 [snap [expr {[lindex $pos $k] + 0.14}]]
        lappend gates [list $e1 [snap [expr {$e1 + $l}]] {*}$f]
        incr k
    }
    dict create axis $axis lo $lo hi [snap [expr {[lindex $pos end] + 0.145}]] a0 $a0 a1 $a1 \
        w $w l $l type $type body $body pos $pos nets $nets gates $gates
}

# contact positions of NET in island I
proc ::ag::column::at {i net} {
    set out {}
    foreach p [dict get $i pos] n [dict get $i nets] { if {$n eq $net} { lappend out $p } }
    return $out
}

# gates {e1 e2} of island I driven by NET
proc ::ag::column::driven {i net} {
    set out {}
    foreach gate [dict get $i gates] { if {[lindex $gate 3] eq $net} { lappend out [lrange $gate 0 1] } }
    return $out
}

# metal2 run {net x1 y1 x2 y2} of a track 0.28 um wide at X from Y1 to Y2
proc ::ag::column::strap {net x y1 y2} {
    list $net [snap [expr {$x - 0.14}]] [snap $y1] [snap [expr {$x + 0.14}]] [snap $y2]
}

# Rows of a series stack of two devices of NF fingers each between TOP and the source SRC: rows run
# SRC MID TOP MID SRC .., so every finger shares its rows with the next. Fingers between SRC and MID take
# gate LOWER, those between MID and TOP gate UPPER. Returns {nets fingers}.
proc ::ag::column::series {nf src mid top lower upper prefix} {
    set nets {}
    for {set k 0} {$k <= 2 * $nf} {incr k} {
        lappend nets [expr {$k % 2 ? $mid : ($k % 4 ? $top : $src)}]
    }
    set fingers {}
    set i 0; set j 0
    for {set k 0} {$k < 2 * $nf} {incr k} {
        if {$src in [lrange $nets $k [expr {$k + 1}]]} {
            lappend fingers [list ${prefix}_[string tolower $lower]$i $lower $mid $src]; incr i
        } else {
            lappend fingers [list ${prefix}_[string tolower $upper]$j $upper $top $mid]; incr j
        }
    }
    list $nets $fingers
}

# GEOMETRY

# ag_precharge, bottom to top: PRE_B rail, equaliser across the centre, the BL and BLB pfets as one column of
# horizontal fingers (BL's below the centre VDDA row, BLB's above it), ntap and VDDA rail. The cell keeps
# nwell 0.50 um and metal1 0.20 um off its bottom edge, over the array's VSS rail and ptap strip.
proc ::ag::column::precharge {sizes bitg} {
    set d [device $sizes precharge p]
    set e [device $sizes equaliser p]
    set W [dict get $bitg w]
    set xc [snap [expr {$W / 2.0}]]
    set g [dict create w $W bl_x [dict get $bitg bl_x] blb_x [dict get $bitg blb_x]]
    dict set g pre_b_y {0.25 0.53}
    dict set g x_bar 0.385                  ;# the fingers' poly bar, clear of a 2.00 um finger by poly.4

    # -- equaliser: vertical gate at the centre, BL contact left of it and BLB right
    set le [dict get $e l]; set we [dict get $e w]
    set lo [snap [expr {$xc - $le / 2.0 - 0.285}]]
    if {$lo < [dict get $g x_bar] + 0.135 + 0.075} {
        error "spec key 'periphery.equaliser.l': value '$le': the equaliser reaches the precharge fingers' poly bar"
    }
    set eq [island x $lo 0.71 $we $le [dict get $e type] VDDA {BL BLB} {{eq PRE_B BL BLB}}]

    # -- precharge fingers: rows from the centre VDDA row alternate outwards to BL (below) and BLB (above)
    set nf [dict get $d nf]
    set nets {}; set fingers {}
    for {set k 0} {$k <= 2 * $nf} {incr k} {
        set off [expr {abs($k - $nf)}]
        lappend nets [expr {$off % 2 == 0 ? "VDDA" : ($k < $nf ? "BL" : "BLB")}]
    }
    for {set k 0} {$k < 2 * $nf} {incr k} {
        if {$k < $nf} { lappend fingers [list pre_bl$k PRE_B BL VDDA] } else { lappend fingers [list pre_blb[expr {$k - $nf}] PRE_B BLB VDDA] }
    }
    set a0 [snap [expr {$xc - [dict get $d w] / 2.0}]]
    set y0 [snap [expr {[dict get $eq a1] + 0.27}]]
    set stack [island y $y0 $a0 [dict get $d w] [dict get $d l] [dict get $d type] VDDA $nets $fingers]

    # -- ntap under the VDDA rail; nwell 0.20 um below the top edge, where the write driver's ptap abuts
    set top [dict get $stack hi]
    set yt [snap [expr {$top + 0.42}]]
    dict set g tap_y [list [snap [expr {$yt - 0.15}]] [snap [expr {$yt + 0.15}]]]
    dict set g vdda_y [list [snap [expr {$yt - 0.175}]] [snap [expr {$yt + 0.175}]]]
    dict set g nwell_y [list 0.50 [snap [expr {$yt + 0.33}]]]
    dict set g h [snap [expr {$yt + 0.53}]]
    set low [lindex [at $stack VDDA] 0]
    dict set g m2 [list [list BL [lindex [dict get $g bl_x] 0] 0 [lindex [dict get $g bl_x] 1] [dict get $g h]] \
        [list BLB [lindex [dict get $g blb_x] 0] 0 [lindex [dict get $g blb_x] 1] [dict get $g h]] \
        [strap VDDA $xc [expr {$low - 0.16}] [expr {$yt + 0.16}]]]
    dict set g islands [list $eq $stack]
    return $g
}

# ag_write_driver, bottom to top: VSS rail and ptap at the edge (against the precharge), the BL stack, DINB's
# gate contact, WEN rail, the BLB stack, DIN's gate contact, a second VSS rail and ptap, the DIN inverter,
# ntap and VDDP rail. WEN fingers join on a poly bar at the left side, DINB and DIN fingers on bars at the
# right side. Metal2 tracks between the bitlines: VSS, DIN (to the top edge), DINB and the stack nodes.
proc ::ag::column::write_driver {sizes bitg} {
    set d [device $sizes write_driver n]
    set dn [device $sizes logic_n n]
    set dp [device $sizes logic_p p]
    if {abs([dict get $dn l] - [dict get $dp l]) > 1e-6} {
        error "spec key 'periphery.logic_p.l': value '[dict get $dp l]': the inverters share one gate, so logic_p.l must equal logic_n.l ([dict get $dn l])"
    }
    set W [dict get $bitg w]
    set xc [snap [expr {$W / 2.0}]]
    lassign [dict get $bitg bl_x] b1 b2
    lassign [dict get $bitg blb_x] c1 c2
    set g [dict create w $W bl_x [list $b1 $b2] blb_x [list $c1 $c2]]
    dict set g x_bl [snap [expr {($b1 + $b2) / 2.0}]]
    dict set g x_blb [snap [expr {($c1 + $c2) / 2.0}]]
    dict set g x_vss [snap [expr {$b2 + 0.28}]]
    dict set g x_din $xc
    dict set g x_dinb [snap [expr {$xc + 0.42}]]
    dict set g x_stack [snap [expr {$c1 - 0.28}]]
    dict set g bar_l {0.105 0.255}
    dict set g bar_r [list [snap [expr {$W - 0.255}]] [snap [expr {$W - 0.105}]]]
    dict set g vss_y {0.00 0.35}

    set nf [dict get $d nf]; set l [dict get $d l]; set type [dict get $d type]
    set a0 [snap [expr {$xc - [dict get $d w] / 2.0}]]
    set wd [dict get $d w]
    lassign [series $nf VSS STACK_BL BL DINB WEN bl] nets fingers
    set sbl [island y 0.57 $a0 $wd $l $type VSS $nets $fingers]
    set y_dinb [snap [expr {[dict get $sbl hi] + 0.275}]]
    set y_wen [snap [expr {$y_dinb + 0.445}]]
    dict set g wen_y [list [snap [expr {$y_wen - 0.14}]] [snap [expr {$y_wen + 0.14}]]]
    lassign [series $nf VSS STACK_BLB BLB DIN WEN blb] nets fingers
    set sblb [island y [snap [expr {$y_wen + 0.28}]] $a0 $wd $l $type VSS $nets $fingers]
    set y_din [snap [expr {[dict get $sblb hi] + 0.275}]]
    set y_vss2 [snap [expr {$y_din + 0.48}]]
    dict set g vss2_y [list [snap [expr {$y_vss2 - 0.175}]] [snap [expr {$y_vss2 + 0.175}]]]
    dict set g y_pc [list $y_dinb $y_din]

    # -- inverter: vertical gate; DIN's contact in the gap at x_din, drains on the DINB track
    set li [dict get $dn l]
    set xg [snap [expr {$xc + 0.28 - $li / 2.0}]]
    set lo [snap [expr {$xg - $li / 2.0 - 0.285}]]
    if {$lo < 0.135} {
        error "spec key 'periphery.logic_n.l': value '$li': the DIN inverter reaches the cell's side, where the next column's diffusion is"
    }
    set n0 [snap [expr {$y_vss2 + 0.42}]]
    set inv_n [island x $lo $n0 [dict get $dn w] $li [dict get $dn type] VSS {VSS DINB} {{inv_n DIN DINB VSS}}]
    set y_gap [snap [expr {[dict get $inv_n a1] + 0.275}]]
    set p0 [snap [expr {$y_gap + 0.32}]]
    set inv_p [island x $lo $p0 [dict get $dp w] $li [dict get $dp type] VDDP {VDDP DINB} {{inv_p DIN DINB VDDP}}]
    dict set g x_gate $xg
    dict set g y_gap $y_gap

    set yt [snap [expr {[dict get $inv_p a1] + 0.42}]]
    dict set g vddp_y [list [snap [expr {$yt - 0.175}]] [snap [expr {$yt + 0.175}]]]
    dict set g tap_y [list [snap [expr {$yt - 0.15}]] [snap [expr {$yt + 0.15}]]]
    dict set g h [snap [expr {$yt + 0.33}]]
    dict set g nwell_y [list [snap [expr {$p0 - 0.18}]] [dict get $g h]]
    set h [dict get $g h]
    set m2 [list [list BL $b1 0 $b2 $h] [list BLB $c1 0 $c2 $h] \
        [strap VSS [dict get $g x_vss] 0.015 [expr {$y_vss2 + 0.16}]]]
    foreach i [list $sbl $sblb] mid {STACK_BL STACK_BLB} {
        set mids [at $i $mid]
        if {[llength $mids] > 1} { lappend m2 [strap $mid [dict get $g x_stack] [expr {[lindex $mids 0] - 0.16}] [expr {[lindex $mids end] + 0.16}]] }
    }
    lappend m2 [strap DINB [dict get $g x_dinb] [expr {$y_dinb - 0.16}] [expr {$y_gap + 0.16}]]
    lappend m2 [strap DIN $xc [expr {$y_din - 0.16}] $h]
    dict set g m2 $m2
    dict set g islands [list $sbl $sblb $inv_n $inv_p]
    return $g
}

# ag_output_latch, bottom to top: VSS rail and ptap, the output inverter (DOUT's contacts over x_dout), ntap
# and VDDP rail, the two NAND2s as one pfet row and one nfet row sharing vertical gates, and the OUTN and OUTP
# gate contacts under the top edge. Gates left to right: OUTN, DB (NAND to D), D, OUTP (NAND to DB).
proc ::ag::column::output_latch {sizes bitg} {
    set dn [device $sizes logic_n n]
    set dp [device $sizes logic_p p]
    set l [dict get $dn l]
    if {abs($l - [dict get $dp l]) > 1e-6} {
        error "spec key 'periphery.logic_p.l': value '[dict get $dp l]': the latch's devices share their gates, so logic_p.l must equal logic_n.l ($l)"
    }
    set wn [dict get $dn w]; set wp [dict get $dp w]
    set W [dict get $bitg w]
    set pitch [expr {0.28 + $l}]
    set len [expr {0.29 + 4 * $pitch}]
    if {$len > $W - 0.27 + 1e-9} {
        error [format "spec key 'periphery.logic_n.l': value '%s': the NAND row is %.3f um long, and the cell is %.2f um wide" $l $len $W]
    }
    set xs [snap [expr {($W - $len) / 2.0}]]
    set g [dict create w $W x_outp 2.00 x_outn 1.20 x_dout 1.60 x_vss 0.28 vss_y {0.00 0.35}]

    # -- output inverter: DOUT left of the gate, VSS and VDDP right of it
    set xo [dict get $g x_dout]
    set xg [snap [expr {$xo + 0.14 + $l / 2.0}]]
    set lo [snap [expr {$xo - 0.145}]]
    set inv_n [island x $lo 0.57 $wn $l [dict get $dn type] VSS {DOUT VSS} {{out_n DB DOUT VSS}}]
    set y_gap [snap [expr {[dict get $inv_n a1] + 0.275}]]
    set p0 [snap [expr {$y_gap + 0.32}]]
    set inv_p [island x $lo $p0 $wp $l [dict get $dp type] VDDP {DOUT VDDP} {{out_p DB DOUT VDDP}}]
    set yt [snap [expr {[dict get $inv_p a1] + 0.42}]]
    dict set g vddp_y [list [snap [expr {$yt - 0.175}]] [snap [expr {$yt + 0.175}]]]
    dict set g tap_y [list [snap [expr {$yt - 0.15}]] [snap [expr {$yt + 0.15}]]]
    dict set g x_gate $xg

    # -- NAND rows
    set p0 [snap [expr {$yt + 0.42}]]
    set nand_p [island x $xs $p0 $wp $l [dict get $dp type] VDDP {VDDP D VDDP DB VDDP} \
        {{d_outn_p OUTN D VDDP} {d_db_p DB D VDDP} {db_d_p D DB VDDP} {db_outp_p OUTP DB VDDP}}]
    set top [dict get $nand_p a1]
    set y_db [snap [expr {$top + 0.215}]]
    set y_d [snap [expr {$y_db + 0.34}]]
    set y_fb [snap [expr {$y_d + 0.54}]]
    set n0 [snap [expr {$y_fb + 0.275}]]
    set nand_n [island x $xs $n0 $wn $l [dict get $dn type] VSS {D STACK_D VSS STACK_DB DB} \
        {{d_outn_n OUTN D STACK_D} {d_db_n DB STACK_D VSS} {db_d_n D STACK_DB VSS} {db_outp_n OUTP DB STACK_DB}}]
    set y_in [snap [expr {[dict get $nand_n a1] + 0.275}]]
    dict set g x_db [lindex [dict get $nand_n pos] 4]
    dict set g y_gap $y_gap
    dict set g y_route [list $y_db $y_d $y_fb]
    dict set g y_in $y_in
    dict set g nwell_y [list [snap [expr {[dict get $inv_p a0] - 0.18}]] [snap [expr {$n0 - 0.34}]]]
    set h [snap [expr {$y_in + 0.30}]]
    dict set g h $h
    set ym [expr {($n0 + [dict get $nand_n a1]) / 2.0}]
    set yo [expr {([dict get $inv_n a0] + [dict get $inv_n a1]) / 2.0}]
    dict set g m2 [list [strap VSS [dict get $g x_vss] 0.015 [expr {$ym + 0.16}]] [strap DOUT $xo 0 [expr {$yo + 0.16}]] \
        [strap DB [dict get $g x_db] [expr {$y_gap - 0.16}] [expr {$y_db + 0.16}]] \
        [strap OUTN [dict get $g x_outn] [expr {$y_in - 0.16}] $h] [strap OUTP [dict get $g x_outp] [expr {$y_in - 0.16}] $h]]
    dict set g islands [list $inv_n $inv_p $nand_p $nand_n]
    return $g
}

# DRAWING

# A line of TYPE cuts from C1 to C2 across, centred at C (x when ALONG is x, else y), at PITCH. Unlike
# ::ag::draw::cutrow the first centre is snapped to the 5 nm grid, so a diffusion of odd width keeps every
# cut 0.17 um square and its neighbours at the full pitch.
proc ::ag::column::cuts {type along c1 c2 c {pitch 0.34}} {
    set n [expr {int(floor(($c2 - $c1 - 0.17) / $pitch + 1e-9)) + 1}]
    if {$n < 1} { error "cuts: no room for a $type cut between $c1 and $c2 um" }
    set first [snap [expr {($c1 + $c2) / 2.0 - ($n - 1) * $pitch / 2.0}]]
    for {set i 0} {$i < $n} {incr i} {
        set p [expr {$first + $i * $pitch}]
        if {$along eq "x"} { ::ag::draw::cut $type $p $c } else { ::ag::draw::cut $type $c $p }
    }
}

# diffusion, contacts, li1 over each contact and the gates (0.13 um end caps) of island I
proc ::ag::column::paint {i} {
    namespace import -force ::ag::draw::*
    set p [string equal [string index [dict get $i type] 0] p]
    set diff [expr {$p ? "pdiff" : "ndiff"}]
    set dc [expr {$p ? "pdc" : "ndc"}]
    set dev [fettype [dict get $i type]]
    dict with i {}
    if {$axis eq "y"} {
        rect $diff $a0 $lo $a1 $hi
        foreach y $pos {
            cuts $dc x [expr {$a0 + 0.12}] [expr {$a1 - 0.12}] $y
            rect li [expr {$a0 + 0.04}] [expr {$y - 0.085}] [expr {$a1 - 0.04}] [expr {$y + 0.085}]
        }
        foreach gate $gates {
            lassign $gate e1 e2
            rect poly [expr {$a0 - 0.13}] $e1 [expr {$a1 + 0.13}] $e2
            rect $dev $a0 $e1 $a1 $e2
        }
    } else {
        rect $diff $lo $a0 $hi $a1
        foreach x $pos {
            cuts $dc y [expr {$a0 + 0.12}] [expr {$a1 - 0.12}] $x
            rect li [expr {$x - 0.085}] [expr {$a0 + 0.04}] [expr {$x + 0.085}] [expr {$a1 - 0.04}]
        }
        foreach gate $gates {
            lassign $gate e1 e2
            rect poly $e1 [expr {$a0 - 0.13}] $e2 [expr {$a1 + 0.13}]
            rect $dev $e1 $a0 $e2 $a1
        }
    }
}

# mcons and a metal1 strip (0.23 um tall) over the contact row at Y of column island I, the strip widened
# to X1 and X2 when they lie outside the diffusion
proc ::ag::column::row_m1 {i y {x1 ""} {x2 ""}} {
    set a0 [dict get $i a0]; set a1 [dict get $i a1]
    cuts mcon x [expr {$a0 + 0.12}] [expr {$a1 - 0.12}] $y 0.36
    if {$x1 eq "" || $x1 > $a0 + 0.01} { set x1 [expr {$a0 + 0.01}] }
    if {$x2 eq "" || $x2 < $a1 - 0.01} { set x2 [expr {$a1 - 0.01}] }
    ::ag::draw::rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# via1 at (X, Y) on a metal1 pad reaching 0.03 um past it along x, where a 0.23 um strip lands on it
proc ::ag::column::via {x y} {
    ::ag::draw::cut via1 $x $y
    ::ag::draw::rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

# tap strip of TYPE (psd or nsd) from X1 to X2 centred at Y, 0.30 um tall, with its li1 and mcons
proc ::ag::column::tap {type x1 x2 y} {
    namespace import -force ::ag::draw::*
    set cut [expr {$type eq "psd" ? "psc" : "nsc"}]
    rect $type $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    cuts $cut x [expr {$x1 + 0.10}] [expr {$x2 - 0.10}] $y
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    cuts mcon x [expr {$x1 + 0.10}] [expr {$x2 - 0.10}] $y 0.36
}

# pc at (X, Y) on a poly pad 0.27 x 0.33 um (long along y) with its li1 pad along DIR (v or h) and an mcon
proc ::ag::column::gate_contact {x y {dir v}} {
    namespace import -force ::ag::draw::*
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    cut pc $x $y
    if {$dir eq "v"} {
        rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    } else {
        rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    }
    cut mcon $x $y
}

proc ::ag::column::draw_precharge {sizes bitg} {
    namespace import -force ::ag::draw::*
    set g [precharge $sizes $bitg]
    dict with g {}
    lassign $islands eq stack
    set xc [snap [expr {$w / 2.0}]]
    set xbl [snap [expr {([lindex $bl_x 0] + [lindex $bl_x 1]) / 2.0}]]
    set xblb [snap [expr {([lindex $blb_x 0] + [lindex $blb_x 1]) / 2.0}]]
    newcell ag_precharge
    paint $eq
    paint $stack

    # -- PRE_B rail, a gate contact on the fingers' bar and one under the equaliser's gate
    lassign $pre_b_y r1 r2
    set yp [expr {($r1 + $r2) / 2.0}]
    rect m1 0 $r1 $w $r2
    set gates [dict get $stack gates]
    rect poly [expr {$x_bar - 0.135}] [expr {$yp - 0.165}] [expr {$x_bar + 0.135}] [lindex $gates end 1]
    foreach gate $gates { rect poly [expr {$x_bar - 0.135}] [lindex $gate 0] [expr {[dict get $stack a1] + 0.13}] [lindex $gate 1] }
    gate_contact $x_bar $yp h
    lassign [lindex [dict get $eq gates] 0] e1 e2
    rect poly $e1 [expr {$yp - 0.165}] $e2 [dict get $eq a0]
    gate_contact $xc $yp h

    # -- equaliser contacts to the bitlines on metal1, level with the equaliser
    set ye [expr {([dict get $eq a0] + [dict get $eq a1]) / 2.0}]
    lassign [dict get $eq pos] xl xr
    foreach x [list $xl $xr] { cut mcon $x $ye }
    rect m1 [expr {$xbl - 0.16}] [expr {$ye - 0.145}] [expr {$xl + 0.115}] [expr {$ye + 0.145}]
    rect m1 [expr {$xr - 0.115}] [expr {$ye - 0.145}] [expr {$xblb + 0.16}] [expr {$ye + 0.145}]
    cut via1 $xbl $ye
    cut via1 $xblb $ye

    # -- finger rows: BL to the left bitline, BLB to the right one, VDDA up a metal2 strap at the centre
    foreach y [dict get $stack pos] net [dict get $stack nets] {
        switch -- $net {
            BL { row_m1 $stack $y [expr {$xbl - 0.16}]; via $xbl $y }
            BLB { row_m1 $stack $y "" [expr {$xblb + 0.16}]; via $xblb $y }
            VDDA { row_m1 $stack $y; via $xc $y }
        }
    }

    # -- ntap and VDDA rail
    lassign $tap_y t1 t2
    set yt [expr {($t1 + $t2) / 2.0}]
    tap nsd 0.18 [expr {$w - 0.18}] $yt
    lassign $vdda_y v1 v2
    rect m1 0 $v1 $w $v2
    cut via1 $xc $yt
    rect nwell 0 [lindex $nwell_y 0] $w [lindex $nwell_y 1]

    # -- metal2: bitlines straight through, the VDDA strap
    foreach run $m2 { rect m2 {*}[lrange $run 1 4] }

    # -- labels: ports in the order BL BLB PRE_B VDDA
    set ym [expr {$h / 2.0}]
    pin BL m2 [lindex $bl_x 0] [expr {$ym - 0.10}] [lindex $bl_x 1] [expr {$ym + 0.10}] 1
    pin BLB m2 [lindex $blb_x 0] [expr {$ym - 0.10}] [lindex $blb_x 1] [expr {$ym + 0.10}] 2
    pin PRE_B m1 2.20 $r1 2.40 $r2 3
    pin VDDA m1 2.20 $v1 2.40 $v2 4
    return $g
}

proc ::ag::column::draw_write_driver {sizes bitg} {
    namespace import -force ::ag::draw::*
    set g [write_driver $sizes $bitg]
    dict with g {}
    lassign $islands sbl sblb inv_n inv_p
    lassign $y_pc y_dinb y_din
    newcell ag_write_driver
    foreach i $islands { paint $i }

    # -- VSS rail and ptap along the bottom edge, the second ones under the inverter
    tap psd 0 $w 0.15
    rect m1 0 [lindex $vss_y 0] $w [lindex $vss_y 1]
    lassign $vss2_y v1 v2
    set yv2 [expr {($v1 + $v2) / 2.0}]
    tap psd 0 $w $yv2
    rect m1 0 $v1 $w $v2
    cut via1 $x_vss 0.175
    cut via1 $x_vss $yv2

    # -- stack rows: bitline rows to their bitline, VSS rows to the VSS track, the inner rows joined on the
    # stack track when there are more than one
    foreach i [list $sbl $sblb] bit {BL BLB} mid {STACK_BL STACK_BLB} {
        set mids [at $i $mid]
        foreach y [dict get $i pos] net [dict get $i nets] {
            if {$net eq $bit && $bit eq "BL"} { row_m1 $i $y [expr {$x_bl - 0.16}]; via $x_bl $y }
            if {$net eq $bit && $bit eq "BLB"} { row_m1 $i $y "" [expr {$x_blb + 0.16}]; via $x_blb $y }
            if {$net eq "VSS"} { row_m1 $i $y [expr {$x_vss - 0.16}]; via $x_vss $y }
            if {$net eq $mid} {
                if {[llength $mids] > 1} { row_m1 $i $y "" [expr {$x_stack + 0.16}]; via $x_stack $y } else { row_m1 $i $y }
            }
        }
    }

    # -- gates: WEN fingers on the left bar, DINB and DIN fingers on the right bars
    lassign $bar_l l1 l2
    lassign $bar_r r1 r2
    set wen [concat [driven $sbl WEN] [driven $sblb WEN]]
    rect poly $l1 [lindex $wen 0 0] $l2 [lindex $wen end 1]
    foreach i [list $sbl $sblb] {
        foreach gate [dict get $i gates] {
            lassign $gate e1 e2 name net
            if {$net eq "WEN"} { rect poly $l1 $e1 [expr {[dict get $i a1] + 0.13}] $e2 } else { rect poly [expr {[dict get $i a0] - 0.13}] $e1 $r2 $e2 }
        }
    }
    lassign $wen_y w1 w2
    set yw [expr {($w1 + $w2) / 2.0}]
    rect m1 0 $w1 $w $w2
    rect poly $l1 [expr {$yw - 0.165}] [expr {$l1 + 0.27}] [expr {$yw + 0.165}]
    cut pc [expr {$l1 + 0.135}] $yw
    rect li [expr {$l1 + 0.05}] [expr {$yw - 0.165}] [expr {$l1 + 0.22}] [expr {$yw + 0.165}]
    cut mcon [expr {$l1 + 0.135}] $yw
    set xp [expr {$r2 - 0.135}]
    foreach i [list $sbl $sblb] net {DINB DIN} yc [list $y_dinb $y_din] xt [list $x_dinb $x_din] {
        rect poly $r1 [lindex [driven $i $net] 0 0] $r2 [expr {$yc + 0.165}]
        rect poly [expr {$r2 - 0.27}] [expr {$yc - 0.165}] $r2 [expr {$yc + 0.165}]
        cut pc $xp $yc
        rect li [expr {$xp - 0.085}] [expr {$yc - 0.165}] [expr {$xp + 0.085}] [expr {$yc + 0.165}]
        cut mcon $xp $yc
        rect m1 [expr {$xt - 0.16}] [expr {$yc - 0.145}] [expr {$xp + 0.115}] [expr {$yc + 0.145}]
        cut via1 $xt $yc
    }

    # -- inverter: sources to the taps on li1, drains joined on li1, DIN's contact left of the gate
    set xs [lindex [dict get $inv_n pos] 0]
    set xd [lindex [dict get $inv_n pos] 1]
    rect poly [expr {$x_gate - [dict get $inv_n l] / 2.0}] [expr {[dict get $inv_n a0] - 0.13}] \
        [expr {$x_gate + [dict get $inv_n l] / 2.0}] [expr {[dict get $inv_p a1] + 0.13}]
    rect poly [expr {$x_din - 0.165}] [expr {$y_gap - 0.135}] [expr {$x_gate + [dict get $inv_n l] / 2.0}] [expr {$y_gap + 0.135}]
    cut pc $x_din $y_gap
    rect li [expr {$x_din - 0.165}] [expr {$y_gap - 0.085}] [expr {$x_din + 0.165}] [expr {$y_gap + 0.085}]
    cut mcon $x_din $y_gap
    rect m1 [expr {$x_din - 0.13}] [expr {$y_gap - 0.16}] [expr {$x_din + 0.13}] [expr {$y_gap + 0.16}]
    cut via1 $x_din $y_gap
    rect li [expr {$xs - 0.085}] $yv2 [expr {$xs + 0.085}] [expr {[dict get $inv_n a1] - 0.04}]
    lassign $tap_y t1 t2
    set yt [expr {($t1 + $t2) / 2.0}]
    rect li [expr {$xs - 0.085}] [expr {[dict get $inv_p a0] + 0.04}] [expr {$xs + 0.085}] $yt
    rect li [expr {$xd - 0.085}] [expr {[dict get $inv_n a0] + 0.04}] [expr {$xd + 0.085}] [expr {[dict get $inv_p a1] - 0.04}]
    cut mcon $xd $y_gap
    rect m1 [expr {$x_dinb - 0.13}] [expr {$y_gap - 0.16}] [expr {$x_dinb + 0.13}] [expr {$y_gap + 0.16}]
    cut via1 $x_dinb $y_gap

    # -- ntap and VDDP rail
    tap nsd 0.18 [expr {$w - 0.18}] $yt
    rect m1 0 [lindex $vddp_y 0] $w [lindex $vddp_y 1]
    rect nwell 0 [lindex $nwell_y 0] $w [lindex $nwell_y 1]

    # -- metal2: bitlines straight through, VSS, stack, DINB and DIN tracks
    foreach run $m2 { rect m2 {*}[lrange $run 1 4] }

    # -- labels: ports in the order BL BLB WEN DIN VDDP VSS; both VSS rails carry the port
    set ym [expr {$h / 2.0}]
    pin BL m2 [lindex $bl_x 0] [expr {$ym - 0.10}] [lindex $bl_x 1] [expr {$ym + 0.10}] 1
    pin BLB m2 [lindex $blb_x 0] [expr {$ym - 0.10}] [lindex $blb_x 1] [expr {$ym + 0.10}] 2
    pin WEN m1 1.00 $w1 1.20 $w2 3
    pin DIN m2 [expr {$x_din - 0.14}] [expr {$h - 0.30}] [expr {$x_din + 0.14}] $h 4
    pin VDDP m1 1.00 [lindex $vddp_y 0] 1.20 [lindex $vddp_y 1] 5
    pin VSS m1 1.00 [lindex $vss_y 0] 1.20 [lindex $vss_y 1] 6
    pin VSS m1 1.00 $v1 1.20 $v2 6
    pin DINB m2 [expr {$x_dinb - 0.14}] [expr {$y_gap - 0.60}] [expr {$x_dinb + 0.14}] [expr {$y_gap - 0.40}]
    return $g
}

proc ::ag::column::draw_output_latch {sizes bitg} {
    namespace import -force ::ag::draw::*
    set g [output_latch $sizes $bitg]
    dict with g {}
    lassign $islands inv_n inv_p nand_p nand_n
    lassign $y_route y_db y_d y_fb
    set l [dict get $inv_n l]
    newcell ag_output_latch
    foreach i $islands { paint $i }

    # -- VSS rail and ptap along the bottom edge; VSS of the NAND row comes down the metal2 track at x_vss
    tap psd 0 $w 0.15
    rect m1 0 [lindex $vss_y 0] $w [lindex $vss_y 1]
    cut via1 $x_vss 0.175
    set ym [expr {([dict get $nand_n a0] + [dict get $nand_n a1]) / 2.0}]
    set xv [lindex [dict get $nand_n pos] 2]
    cut mcon $xv $ym
    rect m1 [expr {$x_vss - 0.16}] [expr {$ym - 0.13}] [expr {$xv + 0.145}] [expr {$ym + 0.13}]
    cut via1 $x_vss $ym

    # -- ntap and VDDP rail; every VDDP contact column runs to it on li1
    lassign $tap_y t1 t2
    set yt [expr {($t1 + $t2) / 2.0}]
    tap nsd 0.18 [expr {$w - 0.18}] $yt
    rect m1 0 [lindex $vddp_y 0] $w [lindex $vddp_y 1]
    rect nwell 0 [lindex $nwell_y 0] $w [lindex $nwell_y 1]
    foreach x [at $nand_p VDDP] { rect li [expr {$x - 0.085}] $yt [expr {$x + 0.085}] [expr {[dict get $nand_p a1] - 0.04}] }

    # -- output inverter: VSS and VDDP columns to the taps, DOUT columns joined on li1 and down metal2 to
    # the bottom edge; DB's contact in the gap right of the gate, under DB's metal2
    set xo [lindex [dict get $inv_n pos] 0]
    set xr [lindex [dict get $inv_n pos] 1]
    rect li [expr {$xr - 0.085}] 0.15 [expr {$xr + 0.085}] [expr {[dict get $inv_n a1] - 0.04}]
    rect li [expr {$xr - 0.085}] [expr {[dict get $inv_p a0] + 0.04}] [expr {$xr + 0.085}] $yt
    rect li [expr {$xo - 0.085}] [expr {[dict get $inv_n a0] + 0.04}] [expr {$xo + 0.085}] [expr {[dict get $inv_p a1] - 0.04}]
    set yo [expr {([dict get $inv_n a0] + [dict get $inv_n a1]) / 2.0}]
    cut mcon $xo $yo
    rect m1 [expr {$x_dout - 0.13}] [expr {$yo - 0.16}] [expr {$x_dout + 0.13}] [expr {$yo + 0.16}]
    cut via1 $x_dout $yo
    rect poly [expr {$x_gate - $l / 2.0}] [expr {[dict get $inv_n a0] - 0.13}] [expr {$x_gate + $l / 2.0}] [expr {[dict get $inv_p a1] + 0.13}]
    rect poly [expr {$x_gate - $l / 2.0}] [expr {$y_gap - 0.135}] [expr {$x_db + 0.165}] [expr {$y_gap + 0.135}]
    cut pc $x_db $y_gap
    rect li [expr {$x_db - 0.165}] [expr {$y_gap - 0.085}] [expr {$x_db + 0.165}] [expr {$y_gap + 0.085}]
    cut mcon $x_db $y_gap
    rect m1 [expr {$x_db - 0.13}] [expr {$y_gap - 0.16}] [expr {$x_db + 0.13}] [expr {$y_gap + 0.16}]
    cut via1 $x_db $y_gap

    # -- NAND gates from the pfet row up through the nfet row; OUTN and OUTP go on to contacts above it
    set top [dict get $nand_n a1]
    foreach gate [dict get $nand_n gates] {
        lassign $gate e1 e2 name net
        set y2 [expr {$net in {OUTN OUTP} ? $y_in : $top + 0.13}]
        rect poly $e1 [expr {[dict get $nand_p a0] - 0.13}] $e2 $y2
        set gx($net) [expr {($e1 + $e2) / 2.0}]
    }

    # -- D: nfet and pfet columns joined on li1 in the channel, on to the contact of the NAND to DB
    set cn [dict get $nand_n pos]; set cp [dict get $nand_p pos]
    rect li [expr {[lindex $cn 0] - 0.085}] [expr {$y_d - 0.085}] [expr {[lindex $cn 0] + 0.085}] [expr {$top - 0.04}]
    rect li [expr {[lindex $cp 1] - 0.085}] [expr {[dict get $nand_p a0] + 0.04}] [expr {[lindex $cp 1] + 0.085}] [expr {$y_d + 0.085}]
    rect li [expr {[lindex $cn 0] - 0.085}] [expr {$y_d - 0.085}] [expr {$gx(D) + 0.165}] [expr {$y_d + 0.085}]
    rect poly [expr {$gx(D) - 0.135}] [expr {$y_d - 0.165}] [expr {$gx(D) + 0.135}] [expr {$y_d + 0.165}]
    cut pc $gx(D) $y_d

    # -- DB: nfet and pfet columns joined on li1 low in the channel, metal1 up to the contact of the NAND to
    # D and the via down to the inverter
    rect li [expr {[lindex $cp 3] - 0.085}] [expr {[dict get $nand_p a0] + 0.04}] [expr {[lindex $cp 3] + 0.085}] [expr {$y_db + 0.085}]
    rect li [expr {[lindex $cp 3] - 0.085}] [expr {$y_db - 0.085}] [expr {[lindex $cn 4] + 0.085}] [expr {$y_db + 0.085}]
    rect li [expr {[lindex $cn 4] - 0.085}] [expr {$y_db - 0.085}] [expr {[lindex $cn 4] + 0.085}] [expr {$top - 0.04}]
    cut mcon $x_db $y_db
    gate_contact $gx(DB) $y_fb h
    rect m1 [expr {$x_db - 0.13}] [expr {$y_db - 0.16}] [expr {$x_db + 0.13}] [expr {$y_fb + 0.115}]
    rect m1 [expr {$gx(DB) - 0.145}] [expr {$y_fb - 0.115}] [expr {$x_db + 0.13}] [expr {$y_fb + 0.115}]
    cut via1 $x_db $y_db

    # -- inputs: contacts over the nfet row, metal1 to the pins' metal2 down from the top edge
    foreach net {OUTN OUTP} xp [list $x_outn $x_outp] {
        gate_contact $gx($net) $y_in h
        set a [expr {min($gx($net) - 0.145, $xp - 0.16)}]
        set b [expr {max($gx($net) + 0.145, $xp + 0.16)}]
        rect m1 $a [expr {$y_in - 0.13}] $b [expr {$y_in + 0.13}]
        cut via1 $xp $y_in
    }

    # -- metal2: VSS, DOUT, DB and the inputs' tracks
    foreach run $m2 { rect m2 {*}[lrange $run 1 4] }

    # -- labels: ports in the order OUTP OUTN DOUT VDDP VSS, then the latch nodes
    pin OUTP m2 [expr {$x_outp - 0.14}] [expr {$h - 0.30}] [expr {$x_outp + 0.14}] $h 1
    pin OUTN m2 [expr {$x_outn - 0.14}] [expr {$h - 0.30}] [expr {$x_outn + 0.14}] $h 2
    pin DOUT m2 [expr {$x_dout - 0.14}] 0 [expr {$x_dout + 0.14}] 0.30 3
    pin VDDP m1 0.60 [lindex $vddp_y 0] 0.80 [lindex $vddp_y 1] 4
    pin VSS m1 0.60 [lindex $vss_y 0] 0.80 [lindex $vss_y 1] 5
    pin D li [expr {[lindex $cp 1] + 0.10}] [expr {$y_d - 0.085}] [expr {[lindex $cp 1] + 0.25}] [expr {$y_d + 0.085}]
    pin DB li [expr {[lindex $cp 3] + 0.10}] [expr {$y_db - 0.085}] [expr {[lindex $cp 3] + 0.25}] [expr {$y_db + 0.085}]
    return $g
}
