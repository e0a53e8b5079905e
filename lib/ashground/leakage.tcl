namespace eval ::ashground::leakage {
    variable steps 60                         ;# bisection steps of the ground's balance (1.2 V / 2^60)
    variable fixture views/kit/sky130A_fits.tcl
}

# CELL AND SINK CURRENTS

proc ::ashground::leakage::fitof {fits spec role process temp} {
    set d [dict get $spec $role]
    ::ashground::kit::get $fits [dict get $d type] [dict get $d l] [dict get $d w] $process $temp
}

# current (A) of all fingers of a spec role at V_GS, V_DS, V_SB (magnitudes, as kit::ioff)
proc ::ashground::leakage::device {fits spec role process temp vgs vds vsb} {
    set d [dict get $spec $role]
    expr {[dict get $d nf] * [::ashground::kit::ioff [fitof $fits $spec $role $process $temp] [dict get $d w] $vgs $vds $vsb $temp]}
}

# DIFFUSIONS
# Area (um^2) and perimeter (um) of the diffusions that leak in standby, read from the netlist lines that the
# tool writes, so that the model and the LVS schematic carry the same AD, AS, PD and PS:
#   cell_vx   n+ of one cell on the ground (both pull-down sources)
#   cell_low  n+ of the low node (its pull-down's drain and access source)
#   cell_high n+ of the high node, at VDD in both states
#   cell_bl   n+ of both access drains, on the bitlines at VDD
#   cell_lowp p+ of the low node (its pull-up's drain)
#   footswitch, clamp: their diffusions on the ground (a pfet clamp's sources sit in the nwell on VDD)
#   clamp_vssa: a pfet clamp's drains on VSSA, in the nwell on VDD
proc ::ashground::leakage::diffusions {spec} {
    variable diffcache
    set key [list [dict get $spec access] [dict get $spec pulldown] [dict get $spec pullup] \
        [dict get $spec footswitch] [dict get $spec clamp]]
    if {[info exists diffcache($key)]} { return $diffcache($key) }
    set g [::ag::bitcell::geometry $spec]
    set cell [::ashground::netlist::bitcell_devices $spec $g "" BL BLB WL VDD VX VSS Q QB]
    set out [dict create cell_vx {0 0} cell_low {0 0} cell_high {0 0} cell_bl {0 0} cell_lowp {0 0} \
        footswitch {0 0} clamp {0 0} clamp_vssa {0 0}]
    foreach line $cell {
        lassign [fetline $line] name d gate s b ad pd as ps
        if {$s eq "VX"} { dict set out cell_vx [addto [dict get $out cell_vx] $as $ps] }
        if {$name in {Xmn1 Xma1}} {
            set a [expr {$d eq "Q" ? $ad : $as}]; set p [expr {$d eq "Q" ? $pd : $ps}]
            dict set out cell_low [addto [dict get $out cell_low] $a $p]
        }
        if {$name in {Xmn2 Xma2}} {
            set a [expr {$d eq "QB" ? $ad : $as}]; set p [expr {$d eq "QB" ? $pd : $ps}]
            dict set out cell_high [addto [dict get $out cell_high] $a $p]
        }
        if {$name in {Xma1 Xma2}} { dict set out cell_bl [addto [dict get $out cell_bl] $ad $pd] }
        if {$name eq "Xmp1"} { dict set out cell_lowp [list $ad $pd] }
    }
    foreach line [::ashground::netlist::stack_devices mx footswitch $spec VSSA VX FS VSS] {
        lassign [fetline $line] name d gate s b ad pd as ps
        dict set out footswitch [addto [dict get $out footswitch] $ad $pd]
    }
    set p [::ashground::kit::ispfet [dict get $spec clamp type]]
    set lines [expr {$p ? [::ashground::netlist::stack_devices my clamp $spec VX VSSA VSSA VDD] \
        : [::ashground::netlist::stack_devices my clamp $spec VSSA VX VX VSS]}]
    foreach line $lines {
        lassign [fetline $line] name d gate s b ad pd as ps
        if {$d eq "VX"} { dict set out clamp [addto [dict get $out clamp] $ad $pd] }
        if {$s eq "VX"} { dict set out clamp [addto [dict get $out clamp] $as $ps] }
        if {$p && $d eq "VSSA"} { dict set out clamp_vssa [addto [dict get $out clamp_vssa] $ad $pd] }
    }
    set diffcache($key) $out
    return $out
}

proc ::ashground::leakage::addto {pair a p} {
    list [expr {[lindex $pair 0] + $a}] [expr {[lindex $pair 1] + $p}]
}

# name d g s b ad pd as ps of a netlist transistor line
proc ::ashground::leakage::fetline {line} {
    set f [split [regsub -all {\s+} [string trim $line] " "] " "]
    set out [lrange $f 0 4]
    foreach k {ad pd as ps} {
        set v [lsearch -inline [lrange $f 6 end] $k=*]
        if {$v eq ""} { error "leakage: netlist line without $k: $line" }
        lappend out [string range $v [string length $k=] end]
    }
    return $out
}

# junction current (A) of diffusion part of the dict diff, with the fit of role, at reverse bias v
proc ::ashground::leakage::junction {fits spec role process temp diff part v} {
    lassign [dict get $diff $part] area perim
    ::ashground::kit::junction [fitof $fits $spec $role $process $temp] $area $perim $v
}

# One cell in standby with its ground at v and its low node at v: the off pull-up (V_SD = VDD - v), the off
# pull-down (gate and source at v, body at VSS), and the access device of the low side (bitline at VDD, gate
# at 0, source at v), the channel currents summed in total. Junctions: the pull-up's drain at the low node
# (reverse bias VDD - v) feeds the ground through the on pull-down (junction_in); the n+ of the ground and
# of the low node leak to VSS (junction_out, reverse bias v); the n+ of the high node and of both bitline
# drains leak to VSS from VDD in both states (junction_high, reverse bias VDD). Returns dict pullup pulldown
# access total junction_in junction_out junction_high (A).
proc ::ashground::leakage::cell {fits spec process temp vdd v} {
    set vds [expr {$vdd - $v}]
    set out [dict create]
    dict set out pullup   [device $fits $spec pullup $process $temp 0.0 $vds 0.0]
    dict set out pulldown [device $fits $spec pulldown $process $temp 0.0 $vds $v]
    dict set out access   [device $fits $spec access $process $temp [expr {-$v}] $vds $v]
    dict set out total [expr {[dict get $out pullup] + [dict get $out pulldown] + [dict get $out access]}]
    set diff [diffusions $spec]
    dict set out junction_in [junction $fits $spec pullup $process $temp $diff cell_lowp $vds]
    dict set out junction_out [expr {[junction $fits $spec pulldown $process $temp $diff cell_vx $v] \
        + [junction $fits $spec pulldown $process $temp $diff cell_low $v]}]
    dict set out junction_high [expr {[junction $fits $spec pulldown $process $temp $diff cell_high $vdd] \
        + [junction $fits $spec access $process $temp $diff cell_bl $vdd]}]
    return $out
}

# What carries a pair's ground away with the footswitch off: the footswitch's off current (gate and source
# at 0) and the diode-connected clamp into VSSA (total), and the junctions of their diffusions on the ground
# (junction, positive out of the ground; junction_vss, the part that leaves to VSS). A pfet clamp has gate
# and drain on VSSA, source at v and its nwell on VDD, so its junction feeds the ground, and its drains leak
# from the nwell into VSSA (feed_vssa); feed is all that its nwell draws from VDD. An nfet clamp has gate and
# drain at v, source on VSSA and its body on VSS. Returns dict footswitch clamp total junction junction_vss
# feed feed_vssa (A).
proc ::ashground::leakage::sink {fits spec process temp vdd v} {
    set out [dict create]
    dict set out footswitch [device $fits $spec footswitch $process $temp 0.0 $v 0.0]
    set p [::ashground::kit::ispfet [dict get $spec clamp type]]
    set vsb [expr {$p ? $vdd - $v : 0.0}]
    dict set out clamp [device $fits $spec clamp $process $temp $v $v $vsb]
    dict set out total [expr {[dict get $out footswitch] + [dict get $out clamp]}]
    set diff [diffusions $spec]
    set jvss [junction $fits $spec footswitch $process $temp $diff footswitch $v]
    set feed 0.0; set feed_vssa 0.0
    if {$p} {
        set jin [junction $fits $spec clamp $process $temp $diff clamp [expr {$vdd - $v}]]
        set feed_vssa [junction $fits $spec clamp $process $temp $diff clamp_vssa $vdd]
        set feed [expr {$jin + $feed_vssa}]
        set j [expr {$jvss - $jin}]
    } else {
        set jvss [expr {$jvss + [junction $fits $spec clamp $process $temp $diff clamp $v]}]
        set j $jvss
    }
    dict set out junction $j
    dict set out junction_vss $jvss
    dict set out feed $feed
    dict set out feed_vssa $feed_vssa
    return $out
}

# WRITE DRIVERS
# In standby PRE_B, WEN and DIN are low, so both bitlines sit at VDDA and DINB is high. BL's stack has its
# lower nfet on, so the upper one sees V_GS 0 and V_DS VDDA. Both of BLB's are off, and the node between them
# rises until the upper one carries what the lower one and the node's diffusions take to VSS. The upper
# drains on BL and BLB leak to VSS from VDDA as well. The driver is the sizer's (write_driver {type w l nf} of
# a sized spec). Its off current a um is log-linear in 1 / W between the fits at both ends of the reference
# width's bin (::ashground::kit::fitwidths); a finger under that bin takes the lower end's, which overstates
# it. Returns dict bl blb junction (A, one column: both stacks' channels, both upper drains), vm (V, BLB's
# node between its nfets) and total (A, every column).
proc ::ashground::leakage::write_driver {fits spec process temp vdd} {
    if {![dict exists $spec write_driver w] || ![dict exists $spec write_driver nf]} {
        error "leakage: the spec has no sized write_driver (w and nf): give the model the sizer's sizes"
    }
    set d [dict get $spec write_driver]
    lassign [::ashground::kit::reference $d] type l
    lassign [::ashground::kit::fitwidths [dict get $spec model] $type $l] wlo whi
    set plo [::ashground::kit::get $fits $type $l $wlo $process $temp]
    set phi [::ashground::kit::get $fits $type $l $whi $process $temp]
    set x [expr {min(1.0, (1.0 / [dict get $d w] - 1.0 / $whi) / (1.0 / $wlo - 1.0 / $whi))}]
    set off [list apply {{plo phi x w temp vgs vds vsb} {
        set a [::ashground::kit::ioff $plo $w $vgs $vds $vsb $temp]
        set b [::ashground::kit::ioff $phi $w $vgs $vds $vsb $temp]
        if {!($a > 0 && $b > 0)} { return 0.0 }
        expr {exp($x * log($a) + (1.0 - $x) * log($b))}
    }} $plo $phi $x [expr {[dict get $d nf] * [dict get $d w]}] $temp]
    set bl [{*}$off 0.0 $vdd 0.0]
    set area 0.0; set perim 0.0
    set sz [dict create write_driver $d]
    foreach line [concat [::ashground::netlist::stack_devices u write_driver $sz M BL G B] \
            [::ashground::netlist::stack_devices l write_driver $sz VSS M G B]] {
        lassign [fetline $line] name dn g sn b ad pd as ps
        if {$dn eq "M"} { set area [expr {$area + $ad}]; set perim [expr {$perim + $pd}] }
        if {$sn eq "M"} { set area [expr {$area + $as}]; set perim [expr {$perim + $ps}] }
    }
    set excess [list apply {{off p area perim vdd v} {
        expr {[{*}$off [expr {-$v}] [expr {$vdd - $v}] $v] - [{*}$off 0.0 $v 0.0]
            - [::ashground::kit::junction $p $area $perim $v]}
    }} $off $phi $area $perim $vdd]
    set vm [balance $excess 0.0 $vdd]
    set blb [{*}$off [expr {-$vm}] [expr {$vdd - $vm}] $vm]
    lassign [::ashground::size::drains $d] ad edge width
    set junction [expr {2.0 * [::ashground::kit::junction $phi $ad [expr {$edge + $width}] $vdd]}]
    dict create bl $bl blb $blb junction $junction vm $vm \
        total [expr {[dict get $spec cols] * ($bl + $blb + $junction)}]
}

# BALANCE

# The v in lo..hi where the command prefix excess (called with v) changes sign from positive to negative,
# by a fixed count of halvings. A bracket whose ends do not straddle the sign change is an error, never an end.
proc ::ashground::leakage::balance {excess lo hi {count ""}} {
    variable steps
    if {$count eq ""} { set count $steps }
    set flo [{*}$excess $lo]
    set fhi [{*}$excess $hi]
    if {!($flo > 0 && $fhi < 0)} {
        error "leakage balance: no sign change between $lo V ($flo A) and $hi V ($fhi A)"
    }
    for {set i 0} {$i < $count} {incr i} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {[{*}$excess $mid] > 0} { set lo $mid } else { set hi $mid }
    }
    expr {($lo + $hi) / 2.0}
}

# load minus sink of one pair (A) at ground v
proc ::ashground::leakage::excess {fits spec process temp vdd cells v} {
    set c [cell $fits $spec $process $temp $vdd $v]
    set k [sink $fits $spec $process $temp $vdd $v]
    expr {$cells * ([dict get $c total] + [dict get $c junction_in] - [dict get $c junction_out]) \
        - [dict get $k total] - [dict get $k junction]}
}

# STANDBY FIGURES

# The model's standby at one corner point, whole tile. The figures are the supply's: everything that VDD and
# the bitlines deliver, which leaves through VSSA (channels) or to VSS (junctions).
#   vxgnd                  the ground at the balance (V)
#   i_raised, i_grounded   supply current (A), footswitch off and on; ratio = i_grounded / i_raised
#   i_vssa_raised, i_vssa_grounded, ratio_vssa   the same through VSSA alone
#   floor                  the raised supply with the footswitch and clamp channels at zero: junctions of the
#                          high nodes and bitline drains (junction_high), of the ground and low nodes at the
#                          balance, and a pfet clamp's drains; the raised ground cuts none of them
#   bound = i_grounded / floor, which the ratio cannot exceed
#   write_driver           the write drivers' off current from the bitlines (::write_driver), the same in both
#                          states: it is in i_raised, i_grounded and floor, which stand for I(VDDA)
# and the cell and sink currents at the balance and at 0 V, and write_driver_column.
proc ::ashground::leakage::standby {fits spec process temp vdd} {
    set pairs [expr {[dict get $spec rows] / 2}]
    set cells [expr {2 * [dict get $spec cols]}]
    set v [balance [list ::ashground::leakage::excess $fits $spec $process $temp $vdd $cells] 0.0 $vdd]
    set raised [cell $fits $spec $process $temp $vdd $v]
    set grounded [cell $fits $spec $process $temp $vdd 0.0]
    set sk [sink $fits $spec $process $temp $vdd $v]
    set sk0 [sink $fits $spec $process $temp $vdd 0.0]

    set load {apply {{c} { expr {[dict get $c total] + [dict get $c junction_in] + [dict get $c junction_high]} }}}
    set i_raised [expr {$pairs * ($cells * [{*}$load $raised] + [dict get $sk feed])}]
    set i_grounded [expr {$pairs * ($cells * [{*}$load $grounded] + [dict get $sk0 feed])}]
    set i_vssa_raised [expr {$pairs * ([dict get $sk total] + [dict get $sk feed_vssa])}]
    set i_vssa_grounded [expr {$pairs * ($cells * ([dict get $grounded total] + [dict get $grounded junction_in]) \
        + [dict get $sk0 feed])}]
    set floor [expr {$pairs * ($cells * ([dict get $raised junction_out] + [dict get $raised junction_high]) \
        + [dict get $sk junction_vss] + [dict get $sk feed_vssa])}]

    set wd [write_driver $fits $spec $process $temp $vdd]
    set i_wd [dict get $wd total]
    set i_raised [expr {$i_raised + $i_wd}]
    set i_grounded [expr {$i_grounded + $i_wd}]
    set floor [expr {$floor + $i_wd}]

    dict create vxgnd $v i_raised $i_raised i_grounded $i_grounded ratio [expr {$i_grounded / $i_raised}] \
        i_vssa_raised $i_vssa_raised i_vssa_grounded $i_vssa_grounded \
        ratio_vssa [expr {$i_vssa_grounded / $i_vssa_raised}] \
        floor $floor bound [expr {$i_grounded / $floor}] \
        write_driver $i_wd write_driver_column $wd \
        cell_raised $raised cell_grounded $grounded sink $sk sink_grounded $sk0
}

# percent error of a model figure against the simulated one, 100 (model - sim) / sim
proc ::ashground::leakage::error_pct {model sim} {
    if {![string is double -strict $sim] || $sim <= 0} { error "leakage: simulated figure '$sim' is not positive" }
    if {![string is double -strict $model] || $model <= 0} { error "leakage: model figure '$model' is not positive" }
    expr {100.0 * ($model - $sim) / $sim}
}
