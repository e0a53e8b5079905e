source [file join [file dirname [file normalize [info script]]] testlib.tcl]

proc near {x want rel} { expr {abs($x - $want) <= $rel * abs($want)} }
proc fmt {args} { lmap x $args { format %.4g $x } }
set spec [::ashground::spec::load $::defaultspec]
dict for {role dev} [::ashground::size::sizes $spec] { dict set spec $role $dev }
set fits [::ashground::kit::load [file join $::repo $::ashground::leakage::fixture]]

# BALANCE SOLVER

# load 1 nA exp(-v / 0.1 V) against sink 1 pA exp(v / 0.1 V): equal at v = 0.05 ln(1000) = 0.345388 V
test leakage-1.1 {balance of two made-up exponentials against the hand solution} -body {
    set f {apply {{v} { expr {1e-9 * exp(-$v / 0.1) - 1e-12 * exp($v / 0.1)} }}}
    set v [::ashground::leakage::balance $f 0.0 1.2]
    list [near $v 0.345388 1e-5] [format %.6f $v]
} -match glob -result {1 *}

test leakage-1.2 {a bracket whose ends have the same sign is an error, never an end} -body {
    set f {apply {{v} { expr {1e-9 - 1e-12 * $v} }}}
    ::ashground::leakage::balance $f 0.0 1.2
} -returnCodes error -match glob -result {*no sign change*}

test leakage-1.3 {the sign change in the other sense is refused too} -body {
    set f {apply {{v} { expr {$v - 0.3} }}}
    ::ashground::leakage::balance $f 0.0 1.2
} -returnCodes error -match glob -result {*no sign change*}

# EQUATION 13, IDEAL CASE

# One device type, no DIBL, no junctions: only the pull-down leaks (pull-up, access, clamp and write driver fitted at I_S 1e-40 A/um), and
# the footswitch is the same device. At the balance, exp(-dV_TH / (S / ln 10)) = W_MX / (N W_MN) (eq. 13),
# so the ratio is N W_MN / W_MX: N = 32 cells a pair, W_MN = 1 um, W_MX = 3.2 um gives 1/10 and 10 x. The
# drain factors 1 - exp(-V_DS / V_T) are all that differ, under 1e-5 here.
proc ideal {wmx} {
    set zero [lrepeat 25 0.0]
    set dev [list I_S 1e-6 S 90.0 V_TH0 0.40 gamma 0.40 psi_F 0.862 DIBL 0.0 DIBL_hi 0.0 n 1.5 J_A $zero J_P $zero]
    set off [dict replace $dev I_S 1e-40]
    set f [dict create]
    foreach {type l w d} [list nfet_01v8_lvt 0.15 1.0 $dev nfet_01v8_lvt 0.15 $wmx $dev \
            pfet_01v8_lvt 0.35 0.42 $off nfet_01v8 0.15 0.42 $off pfet_01v8_lvt 0.45 0.70 $off nfet_01v8 0.15 2.00 $off \
            nfet_01v8 0.15 1.00 $off] {
        dict set f [list $type $l $w tt 27] $d
    }
    set s [dict replace $::spec \
        pulldown {type nfet_01v8_lvt w 1.0 l 0.15 nf 1} footswitch [list type nfet_01v8_lvt w $wmx l 0.15 nf 1] \
        access {type nfet_01v8 w 0.42 l 0.15 nf 1} pullup {type pfet_01v8_lvt w 0.42 l 0.35 nf 1} \
        clamp {type pfet_01v8_lvt w 0.70 l 0.45 nf 1}]
    list $f $s
}

test leakage-2.1 {ideal case: exp(-dV_TH / (S / ln 10)) at the balance equals W_MX / (N W_MN)} -body {
    lassign [ideal 3.2] f s
    set m [::ashground::leakage::standby $f $s tt 27 1.2]
    set v [dict get $m vxgnd]
    set dvth [expr {0.40 * (sqrt(0.862 + $v) - sqrt(0.862))}]
    set lhs [expr {exp(-$dvth / (0.090 / log(10.0)))}]
    list [near $lhs [expr {3.2 / 32.0}] 1e-6] [near [dict get $m ratio] 10.0 1e-6] [format %.4f $v]
} -match glob -result {1 1 *}

test leakage-2.2 {ideal case with W_MX twice as wide: the ratio halves} -body {
    lassign [ideal 6.4] f s
    near [dict get [::ashground::leakage::standby $f $s tt 27 1.2] ratio] 5.0 1e-5
} -result 1

# THE MODEL ON THE KIT FITS

test leakage-3.1 {default spec, tt, 27 C, 1.2 V: the pull-up carries most of the cell's leakage (DR-1)} -body {
    set m [::ashground::leakage::standby $fits $spec tt 27 1.2]
    set c [dict get $m cell_raised]
    list [expr {[dict get $c pullup] > 0.9 * [dict get $c total]}] \
        [expr {[dict get $m vxgnd] > 0.2 && [dict get $m vxgnd] < 0.4}]
} -result {1 1}

test leakage-3.2 {the balance: the pair's cells, junctions counted, carry what the footswitch and clamp carry, to 1e-9} -body {
    set m [::ashground::leakage::standby $fits $spec ff 125 1.08]
    set c [dict get $m cell_raised]
    set load [expr {32 * ([dict get $c total] + [dict get $c junction_in] - [dict get $c junction_out])}]
    near $load [expr {[dict get $m sink total] + [dict get $m sink junction]}] 1e-9
} -result 1

test leakage-3.3 {a corner point the fixture lacks is an error naming it} -body {
    ::ashground::leakage::standby $fits $spec tt 85 1.2
} -returnCodes error -match glob -result {*no point*85*}

test leakage-3.4 {clamp bias: a pfet clamp is back-biased by VDD - v, an nfet clamp not at all} -body {
    set fit [list I_S 1e-6 S 90.0 V_TH0 0.40 gamma 0.40 psi_F 0.862 DIBL 0.05 DIBL_hi 0.03 n 1.5 \
        J_A [lrepeat 25 0.0] J_P [lrepeat 25 0.0]]
    set f [dict create {pfet_01v8 0.35 0.42 tt 27} $fit {nfet_01v8 0.35 0.42 tt 27} $fit {nfet_01v8 0.15 2.00 tt 27} $fit]
    set sp [dict replace $::spec clamp {type pfet_01v8 w 0.42 l 0.35 nf 1}]
    set sn [dict replace $::spec clamp {type nfet_01v8 w 0.42 l 0.35 nf 1}]
    set ip [dict get [::ashground::leakage::sink $f $sp tt 27 1.2 0.3] clamp]
    set in [dict get [::ashground::leakage::sink $f $sn tt 27 1.2 0.3] clamp]
    list [near $ip [::ashground::kit::ioff $fit 0.42 0.3 0.3 0.9 27] 1e-12] [near $in [::ashground::kit::ioff $fit 0.42 0.3 0.3 0.0 27] 1e-12]
} -result {1 1}

# JUNCTIONS

# AD, AS, PD, PS of one transistor line of the committed schematic
proc netrow {cell name} {
    set f [open [file join $::repo views netlist tile16x16 $cell.spice] r]
    set t [read $f]
    close $f
    foreach line [split $t \n] {
        if {[lindex $line 0] eq $name} { return [lrange [::ashground::leakage::fetline $line] 5 8] }
    }
    error "no $name in $cell.spice"
}

test leakage-5.1 {diffusions on the ground and the low node equal the committed schematic's AD/AS/PD/PS} -body {
    set d [::ashground::leakage::diffusions $::spec]
    lassign [netrow ag_bitcell Xmn1] ad1 pd1 as1 ps1
    lassign [netrow ag_bitcell Xmn2] ad2 pd2 as2 ps2
    lassign [netrow ag_bitcell Xma1] ada pda asa psa
    lassign [netrow ag_bitcell Xmp1] adp pdp asp psp
    list [near [lindex [dict get $d cell_vx] 0] [expr {$as1 + $as2}] 1e-6] \
        [near [lindex [dict get $d cell_vx] 1] [expr {$ps1 + $ps2}] 1e-6] \
        [near [lindex [dict get $d cell_low] 0] [expr {$ad1 + $asa}] 1e-6] \
        [near [lindex [dict get $d cell_lowp] 1] $pdp 1e-6]
} -result {1 1 1 1}

# tables 1 fA/um^2 and 2 fA/um at every bias but 0: a 1 um^2, 10 um diffusion carries 21 fA at 0.3 V
test leakage-5.2 {junction currents: nfet clamp's adds to the sink, pfet clamp's feeds the ground} -body {
    set zero [lrepeat 25 0.0]
    set ja [concat 0.0 [lrepeat 24 1e-15]]
    set jp [concat 0.0 [lrepeat 24 2e-15]]
    set fit [list I_S 1e-6 S 90.0 V_TH0 0.40 gamma 0.40 psi_F 0.862 DIBL 0.05 DIBL_hi 0.03 n 1.5 J_A $zero J_P $zero]
    set fj [dict replace $fit J_A $ja J_P $jp]
    set f [dict create {pfet_01v8 0.35 0.42 tt 27} $fj {nfet_01v8 0.35 0.42 tt 27} $fj {nfet_01v8 0.15 2.00 tt 27} $fit]
    set sp [dict replace $::spec clamp {type pfet_01v8 w 0.42 l 0.35 nf 1}]
    set sn [dict replace $::spec clamp {type nfet_01v8 w 0.42 l 0.35 nf 1}]
    set jpf [dict get [::ashground::leakage::sink $f $sp tt 27 1.2 0.3] junction]
    set jnf [dict get [::ashground::leakage::sink $f $sn tt 27 1.2 0.3] junction]
    lassign [dict get [::ashground::leakage::diffusions $sn] clamp] a p
    list [expr {$jpf < 0}] [expr {$jnf > 0}] [near $jnf [expr {1e-15 * $a + 2e-15 * $p}] 1e-9]
} -result {1 1 1}

test leakage-5.3 {junction table: linear between steps by hand, a bias off the table fails} -body {
    set p [list J_A [concat 0.0 1e-15 3e-15 [lrepeat 22 3e-15]] J_P [lrepeat 25 0.0]]
    list [format %.4g [::ashground::kit::junction $p 2.0 0.0 0.075]] \
        [catch {::ashground::kit::junction $p 1.0 0.0 1.3} m] $m
} -result {4e-15 1 {junction: reverse bias 1.3 V is off the table (0.0 to 1.2 V)}}

# SUPPLY CURRENTS AND THE BOUND

set study [::ashground::spec::load [file join $::repo spec tile16x16_study_pullup.tcl]]
dict for {role dev} [::ashground::size::sizes $study] { dict set study $role $dev }

test leakage-6.1 {every supply current leaves by VSSA or to VSS: raised supply = footswitch and clamp channels + floor} -body {
    set out {}
    foreach s [list $::spec $study] {
        foreach pt {{fs 125 1.08} {tt 27 1.2}} {
            set m [::ashground::leakage::standby $fits $s {*}$pt]
            lappend out [near [dict get $m i_raised] [expr {8 * [dict get $m sink total] + [dict get $m floor]}] 1e-9]
        }
    }
    set out
} -result {1 1 1 1}

test leakage-6.2 {the ratio never exceeds the bound; on the study at ss, 125 C, 1.08 V the bound holds it within 10 %} -body {
    set out {}
    foreach s [list $::spec $study] {
        foreach pt {{ss 125 1.08} {fs 125 1.08} {tt -40 1.2}} {
            set m [::ashground::leakage::standby $fits $s {*}$pt]
            lappend out [expr {[dict get $m ratio] <= [dict get $m bound]}]
        }
    }
    set m [::ashground::leakage::standby $fits $study ss 125 1.08]
    lappend out [expr {[dict get $m ratio] > 0.9 * [dict get $m bound]}]
} -result {1 1 1 1 1 1 1}

# Ideal case of leakage-2.1 with 1 fA/um^2 of junction at every reverse bias on every nfet and nothing on the
# pfets: the high nodes and bitline drains carry area_high + area_bl in both states, and so do the write
# drivers' drains on both bitlines of the 16 columns, the ground and low nodes area_vx + area_low raised only,
# the footswitch its drains raised only. By hand from the diffusions.
test leakage-6.3 {supply currents by hand from the diffusions and the model's channel currents} -body {
    lassign [ideal 3.2] f s
    set ja [concat 0.0 [lrepeat 24 1e-15]]
    foreach k [dict keys $f] {
        if {[string match nfet* [lindex $k 0]]} { dict set f $k J_A $ja }
    }
    set m [::ashground::leakage::standby $f $s tt 27 1.2]
    set d [::ashground::leakage::diffusions $s]
    foreach part {cell_vx cell_low cell_high cell_bl footswitch} { set area($part) [lindex [dict get $d $part] 0] }
    set hi [expr {32 * ($area(cell_high) + $area(cell_bl)) * 1e-15}]
    set out [expr {(32 * ($area(cell_vx) + $area(cell_low)) + $area(footswitch)) * 1e-15}]
    set wd [expr {16 * 2 * [lindex [::ashground::size::drains [dict get $s write_driver]] 0] * 1e-15}]
    set raised [expr {8 * ([dict get $m sink total] + $hi + $out) + $wd}]
    set grounded [expr {8 * (32 * [dict get $m cell_grounded total] + $hi) + $wd}]
    list [near [dict get $m i_raised] $raised 1e-9] [near [dict get $m i_grounded] $grounded 1e-9] \
        [near [dict get $m i_vssa_raised] [expr {8 * [dict get $m sink total]}] 1e-9] \
        [near [dict get $m bound] [expr {$grounded / (8 * ($hi + $out) + $wd)}] 1e-9] \
        [expr {[dict get $m ratio] < [dict get $m ratio_vssa]}] [near [dict get $m write_driver] $wd 1e-6]
} -result {1 1 1 1 1 1}

test leakage-6.4 {high-node and bitline diffusions equal the committed schematic's} -body {
    set d [::ashground::leakage::diffusions $::spec]
    lassign [netrow ag_bitcell Xmn2] ad2 pd2 as2 ps2
    lassign [netrow ag_bitcell Xma2] ada pda asa psa
    lassign [netrow ag_bitcell Xma1] adb pdb asb psb
    list [near [lindex [dict get $d cell_high] 0] [expr {$ad2 + $asa}] 1e-6] \
        [near [lindex [dict get $d cell_high] 1] [expr {$pd2 + $psa}] 1e-6] \
        [near [lindex [dict get $d cell_bl] 0] [expr {$ada + $adb}] 1e-6] \
        [near [lindex [dict get $d cell_bl] 1] [expr {$pda + $pdb}] 1e-6]
} -result {1 1 1 1}

test leakage-6.5 {a pfet clamp's drains on VSSA are counted, an nfet clamp has none} -body {
    set dp [::ashground::leakage::diffusions $::spec]
    set dn [::ashground::leakage::diffusions $study]
    list [expr {[lindex [dict get $dp clamp_vssa] 0] > 0}] [lindex [dict get $dn clamp_vssa] 0]
} -result {1 0}

# WRITE DRIVERS

# An operating point of one column's two write-driver stacks in ngspice, with the sized nfets and their
# diffusions as the tool draws them: BL's lower nfet on (DINB at VDDA), BLB's both off, the bitlines on sources
# of their own at VDDA. Each source's current is its stack's channel and the upper drain's junction.
proc stacks {process temp vdd} {
    set sz [dict create write_driver [dict get $::spec write_driver]]
    set d [list "* write-driver stacks in standby: WEN and DIN low, bitlines at VDDA" ".lib \"[dict get $::spec model]\" $process" \
        ".temp $temp" "vbl bl 0 $vdd" "vblb blb 0 $vdd" "vdinb dinb 0 $vdd"]
    lappend d {*}[::ashground::netlist::stack_devices wu write_driver $sz m1 bl 0 0] \
        {*}[::ashground::netlist::stack_devices wl write_driver $sz 0 m1 dinb 0] \
        {*}[::ashground::netlist::stack_devices xu write_driver $sz m2 blb 0 0] \
        {*}[::ashground::netlist::stack_devices xl write_driver $sz 0 m2 0 0]
    lappend d ".option gmin=1e-18" ".control" "op" "print -i(vbl)" "print -i(vblb)" "print v(m2)" ".endc" ".end"
    set dir [::ashground::kit::rundeck [file join [makeDirectory stacks] $process$temp] [join $d \n]]
    exec {*}[::ashground::kit::ngcmd $dir]
    set f [open [file join $dir ngspice.log] r]; set log [read $f]; close $f
    foreach {name pattern} {bl {-i\(vbl\)} blb {-i\(vblb\)} vm {v\(m2\)}} {
        if {![regexp -line "^$pattern = (\\S+)" $log -> x]} { error "no $pattern in the stacks' ngspice.log" }
        dict set out $name $x
    }
    return $out
}

foreach {id process temp} {7.1 tt 27 7.2 ff 125} {
    test leakage-$id "write drivers at $process $temp C 1.2 V against an op of both stacks in ngspice (30 %); a factor of 2 shows" -body {
        set sim [stacks $process $temp 1.2]
        set m [dict get [::ashground::leakage::standby $fits $spec $process $temp 1.2] write_driver_column]
        set half [expr {[dict get $m junction] / 2.0}]
        set bl [expr {[dict get $m bl] + $half}]
        set blb [expr {[dict get $m blb] + $half}]
        list [expr {$bl > 0 && $blb > 0 && [dict get $sim bl] > 0}] [near $bl [dict get $sim bl] 0.3] [near $blb [dict get $sim blb] 0.3] \
            [near [expr {2 * $bl}] [dict get $sim bl] 0.3] [expr {abs([dict get $m vm] - [dict get $sim vm]) < 0.02}] \
            [fmt $bl [dict get $sim bl] $blb [dict get $sim blb] [dict get $m vm] [dict get $sim vm]]
    } -match glob -result {1 1 1 0 1 *}
}

test leakage-7.3 {the write drivers' current is in both supply currents and the floor, so it lowers the ratio} -body {
    set out {}
    foreach pt {{tt 27 1.2} {ff 125 1.2} {ss 125 1.08}} {
        set m [::ashground::leakage::standby $fits $spec {*}$pt]
        set wd [dict get $m write_driver]
        set c [dict get $m write_driver_column]
        set cr [dict get $m cell_raised]; set cg [dict get $m cell_grounded]
        set raised [expr {8 * (32 * ([dict get $cr total] + [dict get $cr junction_in] + [dict get $cr junction_high]) \
            + [dict get $m sink feed]) + $wd}]
        set grounded [expr {8 * (32 * ([dict get $cg total] + [dict get $cg junction_in] + [dict get $cg junction_high]) \
            + [dict get $m sink_grounded feed]) + $wd}]
        lappend out [near $wd [expr {16 * ([dict get $c bl] + [dict get $c blb] + [dict get $c junction])}] 1e-9] \
            [near [dict get $m i_raised] $raised 1e-9] [near [dict get $m i_grounded] $grounded 1e-9] \
            [expr {[dict get $m ratio] < ($grounded - $wd) / ($raised - $wd)}] \
            [near [dict get $m bound] [expr {$grounded / [dict get $m floor]}] 1e-9] [expr {[dict get $m floor] > $wd}]
    }
    lsort -unique $out
} -result 1

test leakage-7.4 {a spec without the sizer's write driver fails naming it} -body {
    ::ashground::leakage::standby $fits [dict remove $spec write_driver] tt 27 1.2
} -returnCodes error -match glob -result {*no sized write_driver*}

# ERROR OF THE MODEL

test leakage-4.1 {error in both orders: model above the simulation is positive, below negative} -body {
    lmap e [list [::ashground::leakage::error_pct 1.5 1.2] [::ashground::leakage::error_pct 1.2 1.5]] { format %.6f $e }
} -result {25.000000 -20.000000}

test leakage-4.2 {just past 25 %: 1.2501 against 1.0} -body {
    expr {[::ashground::leakage::error_pct 1.2501 1.0] > 25.0}
} -result 1

test leakage-4.3 {a simulated ratio that is zero, negative or not a number fails} -body {
    list [catch {::ashground::leakage::error_pct 1.3 0} a] [catch {::ashground::leakage::error_pct 1.3 -1} b] \
        [catch {::ashground::leakage::error_pct 1.3 nan} c] [catch {::ashground::leakage::error_pct {} 1.3} d]
} -result {1 1 1 1}

finish
