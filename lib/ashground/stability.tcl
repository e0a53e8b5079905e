namespace eval ::ashground::stability {
    variable vxgnd 0.40                       ;# cell ground of the model and the qcrit deck (DR-7)
    variable fixture [file normalize [file join [file dirname [info script]] .. .. views kit sky130A_fits.tcl]]
    variable fits ""
    # The model decides by the sign of V_Q - V_QB 400 ns after the noise unless the nodes are 0.6 (VDD -
    # V_XGND) apart before. With the pull-up study's pfet_01v8 at sf, -40 C, 1.08 V the nodes were not yet
    # that far apart 20 ns after the noise, and a decision then gave a one-sided C_n of 123.3 fF at 1 ps
    # against 60.8 fF at 400 ns. The bench now waits for half the swing (benches/qcrit.tcl), which takes
    # up to milliseconds there, longer than this integration's 1 ns steps can follow.
    variable settle 400e-9                    ;# latest decision after the noise
}

# CHARGE AND CAPACITANCE

# Q_m (C), eq. 17: the node's own charge over dvm plus what the pull-up supplies while the node falls
# linearly by dvm in dt. vsat is the pull-up's V_SD at saturation (the reference's V_dd - V_dsat), so the
# pull-up runs linear for the first vsat / dvm of dt (eq. 16). A pull-up that never saturates (vsat >= dvm)
# supplies ipsat (V_SD / vsat) throughout.
proc ::ashground::stability::qm {cm dvm ipsat vsat dt} {
    foreach {name v} [list cm $cm dvm $dvm ipsat $ipsat vsat $vsat dt $dt] {
        if {![string is double -strict $v] || !($v > 0)} { error "stability: $name = '$v' is not a positive number" }
    }
    if {$vsat < $dvm} {
        set supplied [expr {$ipsat * $dt * (1.0 - $vsat / (2.0 * $dvm))}]
    } else {
        set supplied [expr {$ipsat * $dvm * $dt / (2.0 * $vsat)}]
    }
    expr {$cm * $dvm + $supplied}
}

# C_n (F) that flips the cell for a noise step of -vdd over dt, eq. 18 and 19. cc is the coupling of Q into
# QB (C_qqb, F); with cc 0 this is eq. 19 as the reference design writes it.
#   symmetric: QB carries cn to ground besides its own cm, so the fall dV of Q drags QB down by
#     dV_QB = cc dV / (cn + cm), and Q must fall dV = dV_m / (1 - cc / (cn + cm)) to meet it; the charge
#     through cn is cm dV - cc dV_QB plus what the pull-up supplies (eq. 17 with dV for dV_m):
#     cn (vdd - dV) = Q_m(dV) - cc dV_QB, solved for cn by bisection in log cn
#   onesided: eq. 19 as written (the first attempt, doc/stability.md); model uses cn_regenerating instead
proc ::ashground::stability::cn {cm vdd vx dt ipsat vsat case {cc 0.0}} {
    if {$case ni {symmetric onesided}} { error "stability: case '$case' is neither symmetric nor onesided" }
    if {!($vx > 0 && $vx < $vdd)} { error "stability: ground $vx V is not between 0 and vdd $vdd V" }
    if {![string is double -strict $cc] || $cc < 0 || $cc >= $cm} { error "stability: cc = '$cc' is not in 0 to cm" }
    set dvm [expr {$vdd - $vx}]
    if {$case eq "onesided" || $cc == 0.0} {
        return [expr {[qm $cm $dvm $ipsat $vsat $dt] / ($vdd - $dvm)}]
    }
    set lo [expr {$cm * 1e-3}]; set hi [expr {$cm * 1e3}]
    if {[excess $cm $vdd $dvm $dt $ipsat $vsat $cc $lo] >= 0 || [excess $cm $vdd $dvm $dt $ipsat $vsat $cc $hi] <= 0} {
        error "stability: no C_n between [format %.3g $lo] and [format %.3g $hi] F flips the cell"
    }
    for {set k 0} {$k < 60} {incr k} {
        set mid [expr {sqrt($lo * $hi)}]
        if {[excess $cm $vdd $dvm $dt $ipsat $vsat $cc $mid] > 0} { set hi $mid } else { set lo $mid }
    }
    expr {sqrt($lo * $hi)}
}

# charge that cn moves less what the flip needs, symmetric case; rises with cn. A fall past vdd is no flip.
proc ::ashground::stability::excess {cm vdd dvm dt ipsat vsat cc cn} {
    set dv [expr {$dvm / (1.0 - $cc / ($cn + $cm))}]
    if {$dv >= $vdd} { return -1.0 }
    set dvqb [expr {$cc * $dv / ($cn + $cm)}]
    expr {$cn * ($vdd - $dv) - ([qm $cm $dv $ipsat $vsat $dt] - $cc * $dvqb)}
}

# ONE-SIDED REGENERATION
# With the noise on Q alone, QB carries only its own capacitance, so it answers while Q is still falling:
# QB's pull-up turns on as Q drops, and once QB rises Q's pull-down turns on and Q's pull-up turns off. The
# equation leaves that out, so the tool integrates the two storage nodes through the step instead:
#   [C_m + C_n, -C_c; -C_c, C_m] d[V_Q, V_QB]/dt = [i_Q + C_n dV_n/dt, i_QB]
# with C_m each node's capacitance with the other held (it holds C_c, the coupling C_qqb), the four cell
# devices from the kit fits (below), and the cell flipped when V_Q < V_QB once the run has settled.

# Drain current (A) of a fit p, width w, at V_GS, V_DS, V_SB (magnitudes, V_DS >= 0): the kit's on-current
# table at V_DS 1.2 V (::ashground::kit::ion), its gate voltage moved by the body effect and by DIBL between
# V_DS and 1.2 V, times tanh(V_DS / V_d) / tanh(1.2 / V_d). The knee V_d is the saturation sweep's V_sat at
# |V_GS| = VDD - 0.40 V, going with the square root of the current, and never under V_T.
proc ::ashground::stability::drain {p w vgs vds vsb temp vdd} {
    variable vxgnd
    set vb [lindex [dict get $::ashground::kit::sweeps b] 0]
    set vt [::ashground::kit::vt $temp]
    set vsat [lindex [::ashground::kit::saturation $p $vdd] 1]
    set vref [expr {$vdd - $vxgnd}]
    set psi [dict get $p psi_F]
    set body [expr {[dict get $p gamma] * (sqrt($psi + $vsb) - sqrt($psi))}]
    set far [::ashground::kit::dibl $p $vb]
    set i [::ashground::kit::ion $p [expr {$vgs - $body - $far + [::ashground::kit::dibl $p $vds]}]]
    set iref [::ashground::kit::ion $p [expr {$vref - $far + [::ashground::kit::dibl $p $vref]}]]
    set vd [expr {max($vsat * sqrt($i / $iref), $vt)}]
    expr {$w * $i * tanh($vds / $vd) / tanh($vb / $vd)}
}

# current (A) into node a of an nfet between a and the ground vx, gate g, body at 0; either end may be the
# source
proc ::ashground::stability::nfet_into {p w g a vx temp vdd} {
    if {$a >= $vx} { return [expr {-[drain $p $w [expr {$g - $vx}] [expr {$a - $vx}] $vx $temp $vdd]}] }
    drain $p $w [expr {$g - $a}] [expr {$vx - $a}] [expr {max($a, 0.0)}] $temp $vdd
}

# current (A) into node a of a pfet from vdd, gate g, nwell on vdd
proc ::ashground::stability::pfet_into {p w g a temp vdd} {
    if {$a > $vdd} { return [expr {-[drain $p $w [expr {$vdd - $g}] 0.0 0.0 $temp $vdd]}] }
    drain $p $w [expr {$vdd - $g}] [expr {$vdd - $a}] 0.0 $temp $vdd
}

# 1 when the cell flips for cn (F): the noise falls from vdd to 0 over dt into Q, QB has cnb to ground
# (0 one-sided, cn symmetric). devices: dict pu pd -> {fit w}. Steps are kept under 5 mV a node and 1 ns
# (dt / 20 during the noise), and the run ends once the nodes are 0.6 (vdd - vx) apart or settle after the
# noise.
proc ::ashground::stability::flips {devices cm cc cn cnb vdd vx dt temp} {
    lassign [dict get $devices pu] fpu wpu
    lassign [dict get $devices pd] fpd wpd
    set ca [expr {$cm + $cn}]; set cb [expr {$cm + $cnb}]
    set det [expr {$ca * $cb - $cc * $cc}]
    set a $vdd; set b $vx; set t 0.0
    set h [expr {min($dt / 20.0, 1e-12)}]
    variable settle
    set tend [expr {$dt + $settle}]
    set apart [expr {0.6 * ($vdd - $vx)}]
    while {$t < $tend} {
        set ia [expr {[pfet_into $fpu $wpu $b $a $temp $vdd] + [nfet_into $fpd $wpd $b $a $vx $temp $vdd]}]
        set ib [expr {[pfet_into $fpu $wpu $a $b $temp $vdd] + [nfet_into $fpd $wpd $a $b $vx $temp $vdd]}]
        set noise [expr {$t < $dt ? -$vdd / $dt : 0.0}]
        set qa [expr {$ia + $cn * $noise}]
        set da [expr {($cb * $qa + $cc * $ib) / $det}]
        set db [expr {($cc * $qa + $ca * $ib) / $det}]
        set step [expr {0.005 / max(abs($da), abs($db), 1e-30)}]
        set hh [expr {min($h, $step)}]
        if {$t < $dt} { set hh [expr {min($hh, $dt - $t, $dt / 20.0)}] }
        set a [expr {$a + $da * $hh}]; set b [expr {$b + $db * $hh}]
        set t [expr {$t + $hh}]
        set h [expr {min($h * 1.2, 1e-9)}]
        if {$t > $dt && abs($a - $b) > $apart} { break }
    }
    expr {$a < $b}
}

# C_n (F) of the one-sided case from the integration: both ends of cm / 10 to 20 cm decided first, then
# 30 halvings in log cn
proc ::ashground::stability::cn_regenerating {devices cm cc vdd vx dt temp} {
    set lo [expr {$cm / 10.0}]; set hi [expr {$cm * 20.0}]
    if {[flips $devices $cm $cc $lo 0.0 $vdd $vx $dt $temp] || ![flips $devices $cm $cc $hi 0.0 $vdd $vx $dt $temp]} {
        error "stability: the integrated cell does not flip between [format %.3g $lo] and [format %.3g $hi] F alone"
    }
    for {set k 0} {$k < 30} {incr k} {
        set mid [expr {sqrt($lo * $hi)}]
        if {[flips $devices $cm $cc $mid 0.0 $vdd $vx $dt $temp]} { set hi $mid } else { set lo $mid }
    }
    expr {sqrt($lo * $hi)}
}

# PULL-UP FROM THE KIT FITS

proc ::ashground::stability::load_fits {} {
    variable fits
    variable fixture
    if {$fits eq ""} { set fits [::ashground::kit::load $fixture] }
    return $fits
}

# The pull-up and pull-down of Q in an extracted or schematic ag_bitcell netlist (file path): dict pullup
# pulldown -> {type l w}. The pull-up is the pfet with q on a diffusion, the pull-down the nfet between q and
# vxgnd. Net pieces of an rc extraction (q__label0xt1) count as their net.
proc ::ashground::stability::cell_of {path} {
    if {![file isfile $path]} { error "stability: netlist '$path' is not a file" }
    set f [open $path r]
    set text [read $f]
    close $f
    set found [dict create pullup {} pulldown {}]
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![string match -nocase X* [lindex $w 0]] || [llength $w] < 6} { continue }
        if {![regexp {^sky130_fd_pr__((p|n)fet_\w+)$} [lindex $w 5] -> type pol]} { continue }
        set ends [list [net [lindex $w 1]] [net [lindex $w 3]]]
        if {"q" ni $ends} { continue }
        if {$pol eq "p"} {
            set role pullup
        } elseif {"vxgnd" in $ends} {
            set role pulldown
        } else {
            continue
        }
        set l ""; set wd ""
        foreach p [lrange $w 6 end] {
            if {[regexp {^l=([0-9.eE+-]+)$} $p -> v]} { set l $v }
            if {[regexp {^w=([0-9.eE+-]+)$} $p -> v]} { set wd $v }
        }
        if {$l eq "" || $wd eq ""} { error "stability: $role line without w or l: $line" }
        dict lappend found $role [list $type [format %.2f $l] [format %.2f $wd]]
    }
    dict for {role list} $found {
        if {[llength $list] != 1} { error "stability: [llength $list] ${role}s of q in '$path', expected one" }
        dict set found $role [lindex $list 0]
    }
    return $found
}

proc ::ashground::stability::net {name} {
    string tolower [regsub {__.*$} $name ""]
}

# type l w of the pull-up of Q (cell_of)
proc ::ashground::stability::pullup_of {path} {
    dict get [cell_of $path] pullup
}

# The model at one corner point: dict cn (F), qm (C), ipsat (A), vsat (V), dvm (V). cm, cc in F, dt in s.
# cell is the dict of cell_of; without it the cell is read from $SIGNOFF_NETLIST. The symmetric case is
# eq. 19 with the coupling (cn), the one-sided case the integration (cn_regenerating).
proc ::ashground::stability::model {process temp vdd dt case cm {cc 0.0} {cell ""}} {
    variable vxgnd
    if {$cell eq ""} {
        if {![info exists ::env(SIGNOFF_NETLIST)]} { error "stability: no cell given and no SIGNOFF_NETLIST" }
        set cell [cell_of $::env(SIGNOFF_NETLIST)]
    }
    set fits [load_fits]
    foreach role {pullup pulldown} {
        lassign [dict get $cell $role] type l w
        set fit($role) [::ashground::kit::get $fits $type $l $w $process $temp]
        set width($role) $w
    }
    lassign [::ashground::kit::saturation $fit(pullup) $vdd] ipsat_um vsat
    set ipsat [expr {$ipsat_um * $width(pullup)}]
    set dvm [expr {$vdd - $vxgnd}]
    if {$case eq "onesided"} {
        set devices [dict create pu [list $fit(pullup) $width(pullup)] pd [list $fit(pulldown) $width(pulldown)]]
        set cnv [cn_regenerating $devices $cm $cc $vdd $vxgnd $dt $temp]
    } else {
        set cnv [cn $cm $vdd $vxgnd $dt $ipsat $vsat $case $cc]
    }
    dict create cn $cnv qm [qm $cm $dvm $ipsat $vsat $dt] ipsat $ipsat vsat $vsat dvm $dvm
}
