namespace eval ::ashground::stability {
    variable vxgnd 0.40                       ;# cell ground of the model and the qcrit deck (DR-7)
    variable fixture [file normalize [file join [file dirname [info script]] .. .. views kit sky130A_fits.tcl]]
    variable fits ""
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

# C_n (F) that flips the cell for a noise step of -vdd over dt, eq. 18 and 19: the symmetric case, where
# the low node holds still at the ground vx and Q must fall to it, so dvm = vdd - vx and C_n (vdd - dvm) = Q_m.
# The one-sided case takes the same equation (attempt 1 in doc/stability.md).
proc ::ashground::stability::cn {cm vdd vx dt ipsat vsat case} {
    if {$case ni {symmetric onesided}} { error "stability: case '$case' is neither symmetric nor onesided" }
    if {!($vx > 0 && $vx < $vdd)} { error "stability: ground $vx V is not between 0 and vdd $vdd V" }
    set dvm [expr {$vdd - $vx}]
    expr {[qm $cm $dvm $ipsat $vsat $dt] / ($vdd - $dvm)}
}

# PULL-UP FROM THE KIT FITS

proc ::ashground::stability::load_fits {} {
    variable fits
    variable fixture
    if {$fits eq ""} { set fits [::ashground::kit::load $fixture] }
    return $fits
}

# type l w of the pull-up whose drain is q in an extracted or schematic ag_bitcell netlist (file path):
# the pfet with q on a diffusion terminal. Net pieces of an rc extraction (q__label0xt1) count as q.
proc ::ashground::stability::pullup_of {path} {
    if {![file isfile $path]} { error "stability: netlist '$path' is not a file" }
    set f [open $path r]
    set text [read $f]
    close $f
    set found {}
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![string match -nocase X* [lindex $w 0]] || [llength $w] < 6} { continue }
        set model [lindex $w 5]
        if {![regexp {^sky130_fd_pr__(pfet_\w+)$} $model -> type]} { continue }
        set d [string tolower [lindex $w 1]]; set s [string tolower [lindex $w 3]]
        if {!([regexp {^q(__|$)} $d] || [regexp {^q(__|$)} $s])} { continue }
        set l ""; set wd ""
        foreach p [lrange $w 6 end] {
            if {[regexp {^l=([0-9.eE+-]+)$} $p -> v]} { set l $v }
            if {[regexp {^w=([0-9.eE+-]+)$} $p -> v]} { set wd $v }
        }
        if {$l eq "" || $wd eq ""} { error "stability: pull-up line without w or l: $line" }
        lappend found [list $type [format %.2f $l] [format %.2f $wd]]
    }
    if {[llength $found] != 1} { error "stability: [llength $found] pfets on q in '$path', expected one" }
    lindex $found 0
}

# The model at one corner point: dict cn (F), qm (C), ipsat (A), vsat (V), dvm (V). cm in F, dt in s.
# pullup is {type l w}; without it the pull-up is read from $SIGNOFF_NETLIST.
proc ::ashground::stability::model {process temp vdd dt case cm {pullup ""}} {
    variable vxgnd
    if {$pullup eq ""} {
        if {![info exists ::env(SIGNOFF_NETLIST)]} { error "stability: no pull-up given and no SIGNOFF_NETLIST" }
        set pullup [pullup_of $::env(SIGNOFF_NETLIST)]
    }
    lassign $pullup type l w
    set fit [::ashground::kit::get [load_fits] $type $l $w $process $temp]
    lassign [::ashground::kit::saturation $fit $vdd] ipsat_um vsat
    set ipsat [expr {$ipsat_um * $w}]
    set cnv [cn $cm $vdd $vxgnd $dt $ipsat $vsat $case]
    dict create cn $cnv qm [qm $cm [expr {$vdd - $vxgnd}] $ipsat $vsat $dt] ipsat $ipsat vsat $vsat \
        dvm [expr {$vdd - $vxgnd}]
}
