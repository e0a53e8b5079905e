namespace eval ::ashground::leakage {
    variable steps 60                         ;# bisection steps of the ground's balance (1.2 V / 2^60)
    variable fixture views/kit/sky130A_fits.tcl
}

# CELL AND SINK CURRENTS

# current (A) of all fingers of a spec role at V_GS, V_DS, V_SB (magnitudes, as kit::ioff)
proc ::ashground::leakage::device {fits spec role process temp vgs vds vsb} {
    set d [dict get $spec $role]
    set fit [::ashground::kit::get $fits [dict get $d type] [dict get $d l] [dict get $d w] $process $temp]
    expr {[dict get $d nf] * [::ashground::kit::ioff $fit [dict get $d w] $vgs $vds $vsb $temp]}
}

# One cell in standby with its ground at v and its low node at v: the off pull-up (V_SD = VDD - v), the off
# pull-down (gate and source at v, body at VSS), and the access device of the low side (bitline at VDD, gate
# at 0, source at v). Returns dict pullup pulldown access total (A).
proc ::ashground::leakage::cell {fits spec process temp vdd v} {
    set vds [expr {$vdd - $v}]
    set out [dict create]
    dict set out pullup   [device $fits $spec pullup $process $temp 0.0 $vds 0.0]
    dict set out pulldown [device $fits $spec pulldown $process $temp 0.0 $vds $v]
    dict set out access   [device $fits $spec access $process $temp [expr {-$v}] $vds $v]
    dict set out total [expr {[dict get $out pullup] + [dict get $out pulldown] + [dict get $out access]}]
    return $out
}

# What carries a pair's ground to VSSA with the footswitch off: the footswitch's off current (gate and source
# at 0) and the diode-connected clamp. A pfet clamp has gate and drain on VSSA, source at v and its nwell on
# VDD; an nfet clamp has gate and drain at v, source on VSSA and its body on VSS.
# Returns dict footswitch clamp total (A).
proc ::ashground::leakage::sink {fits spec process temp vdd v} {
    set out [dict create]
    dict set out footswitch [device $fits $spec footswitch $process $temp 0.0 $v 0.0]
    set vsb [expr {[::ashground::kit::ispfet [dict get $spec clamp type]] ? $vdd - $v : 0.0}]
    dict set out clamp [device $fits $spec clamp $process $temp $v $v $vsb]
    dict set out total [expr {[dict get $out footswitch] + [dict get $out clamp]}]
    return $out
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
    expr {$cells * [dict get [cell $fits $spec $process $temp $vdd $v] total] \
        - [dict get [sink $fits $spec $process $temp $vdd $v] total]}
}

# STANDBY FIGURES

# The model's standby at one corner point: vxgnd (V), i_raised and i_grounded (A into VSSA, whole tile),
# ratio = i_grounded / i_raised, and the cell and sink currents at the balance.
proc ::ashground::leakage::standby {fits spec process temp vdd} {
    set pairs [expr {[dict get $spec rows] / 2}]
    set cells [expr {2 * [dict get $spec cols]}]
    set v [balance [list ::ashground::leakage::excess $fits $spec $process $temp $vdd $cells] 0.0 $vdd]
    set raised [cell $fits $spec $process $temp $vdd $v]
    set grounded [cell $fits $spec $process $temp $vdd 0.0]
    set i_raised [expr {$pairs * $cells * [dict get $raised total]}]
    set i_grounded [expr {$pairs * $cells * [dict get $grounded total]}]
    dict create vxgnd $v i_raised $i_raised i_grounded $i_grounded ratio [expr {$i_grounded / $i_raised}] \
        cell_raised $raised cell_grounded $grounded sink [sink $fits $spec $process $temp $vdd $v]
}

# percent error of a model figure against the simulated one, 100 (model - sim) / sim
proc ::ashground::leakage::error_pct {model sim} {
    if {![string is double -strict $sim] || $sim <= 0} { error "leakage: simulated figure '$sim' is not positive" }
    if {![string is double -strict $model] || $model <= 0} { error "leakage: model figure '$model' is not positive" }
    expr {100.0 * ($model - $sim) / $sim}
}
