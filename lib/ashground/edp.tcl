namespace eval ::ashground::edp {
    # inputs of the reference design (section II, eq. 9 and 10), energies per clock cycle
    variable reference {
        vdd 1.0 f 160e6 p_sw 0.020 w_cell 2.0 cells 131072 i_s 0.1e-6 s 0.100
    }
    variable steps 60                         ;# bisection steps of the optimum (V_DD / 2^60)
    variable etas {1e-4 1e-3 1e-2 1e-1 1}
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# CHECKS

proc ::ashground::edp::check {p keys} {
    foreach k $keys {
        if {![dict exists $p $k]} { error "edp: key '$k' is missing" }
        set v [dict get $p $k]
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
            error "edp: key '$k' = '$v' is not a number"
        }
    }
    foreach k $keys {
        set v [dict get $p $k]
        switch -- $k {
            eta { if {!($v > 0 && $v <= 1)} { error "edp: key 'eta' = '$v' is not in (0, 1\]" } }
            cut { if {!($v > 0 && $v <= 1)} { error "edp: key 'cut' = '$v' is not in (0, 1\]" } }
            default { if {!($v > 0)} { error "edp: key '$k' = '$v' is not positive" } }
        }
    }
}

# TERMS OF EQ. 6 TO 8
# Both energies are taken per clock cycle, in J. The reference states the switching power, 20 mW at 1 V and
# 160 MHz for eta = 1, so A C_T V_DD^2 = eta p_sw / f (V_DD / 1 V)^2, 125 pJ a cycle at eta = 1 (eq. 9 writes
# the 20 mW as 0.02 eta and leaves the 1 / f out). Eq. 10 already carries the 1 / f:
# B = W_T I_S / f, a charge a cycle (163.8 pC for 2 um x 128K x 0.1 uA/um / 160 MHz), and the leakage
# energy is B 10^(-V_TH / S) V_DD. tau_g = V_DD / (V_DD - V_TH)^2 (eq. 8) in V^-1, so EDP is in J/V.

# dict a (J/V^2, eta included), b (C), s (V/dec), vdd (V) of a parameter set p: vdd f p_sw w_t i_s s eta
# cut; cut scales the leakage (1 without the raised ground, 0.1 for the reference's cut).
proc ::ashground::edp::terms {p} {
    check $p {vdd f p_sw w_t i_s s eta cut}
    dict with p {}
    dict create a [expr {$eta * $p_sw / $f}] b [expr {$cut * $w_t * $i_s / $f}] s $s vdd $vdd
}

proc ::ashground::edp::edp {t vth} {
    dict with t {}
    set e [expr {$a * $vdd * $vdd + $b * pow(10.0, -$vth / $s) * $vdd}]
    expr {$e * $vdd / (($vdd - $vth) ** 2)}
}

# d EDP / d V_TH, up to a positive factor: b 10^(-V_TH / S) (k (V_DD - V_TH) - 2) - 2 a V_DD, k = ln 10 / S
# (the zero of the derivative, solved by hand: doc/edp.md)
proc ::ashground::edp::slope {t vth} {
    dict with t {}
    set k [expr {log(10.0) / $s}]
    expr {2.0 * $a * $vdd - $b * pow(10.0, -$vth / $s) * ($k * ($vdd - $vth) - 2.0)}
}

# OPTIMUM

# The V_TH in lo..hi where the slope changes sign from negative to positive, by a fixed count of halvings.
# A bracket whose ends do not hold the minimum (slope < 0 at lo, > 0 at hi) is an error, never an end.
proc ::ashground::edp::optimum {t {lo 0.0} {hi ""}} {
    variable steps
    if {$hi eq ""} { set hi [expr {[dict get $t vdd] - 0.01}] }
    set slo [slope $t $lo]
    set shi [slope $t $hi]
    if {!($slo < 0 && $shi > 0)} {
        error [format "edp: no minimum of EDP between %g and %g V (slope %.4g, %.4g)" $lo $hi $slo $shi]
    }
    for {set i 0} {$i < $steps} {incr i} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {[slope $t $mid] < 0} { set lo $mid } else { set hi $mid }
    }
    expr {($lo + $hi) / 2.0}
}

# The reference's inputs at activity eta and leakage cut: the parameter dict of terms.
proc ::ashground::edp::reference {eta {cut 1.0}} {
    variable reference
    dict with reference {}
    dict create vdd $vdd f $f p_sw $p_sw w_t [expr {$w_cell * $cells * 1.0}] i_s $i_s s $s eta $eta cut $cut
}

# Optima (V) over a list of etas for a parameter dict (eta replaced): list of {eta vth}.
proc ::ashground::edp::sweep {p etas} {
    set out {}
    foreach eta $etas {
        dict set p eta $eta
        lappend out [list $eta [optimum [terms $p]]]
    }
    return $out
}

# Shifts (V) of the optimum between neighbouring decades of a sweep sorted by eta: dict mean greatest least
# (magnitudes of the fall per decade, the mean over the whole span).
proc ::ashground::edp::shifts {pairs} {
    if {[llength $pairs] < 2} { error "edp: a sweep of [llength $pairs] points has no shift" }
    set pairs [lsort -real -index 0 $pairs]
    set each {}
    for {set i 1} {$i < [llength $pairs]} {incr i} {
        lassign [lindex $pairs [expr {$i - 1}]] e0 v0
        lassign [lindex $pairs $i] e1 v1
        set decades [expr {log10($e1 / $e0)}]
        if {!($decades > 0)} { error "edp: two sweep points at eta $e0" }
        lappend each [expr {($v0 - $v1) / $decades}]
    }
    lassign [lindex $pairs 0] ea va
    lassign [lindex $pairs end] eb vb
    set greatest [lindex $each 0]; set least [lindex $each 0]
    foreach x $each {
        if {$x > $greatest} { set greatest $x }
        if {$x < $least} { set least $x }
    }
    dict create mean [expr {($va - $vb) / log10($eb / $ea)}] greatest $greatest least $least each $each
}

# SKY130
# The same optimiser with the kit's devices: I_S and S of a fit at its corner point (I_S is the current a um
# at V_GS = V_TH, as in the reference), the tile's leaking width of that polarity (every cell's pull-down for
# an nfet flavour, every pull-up for a pfet flavour), and the switched capacitance of one access, one
# wordline and every bitline at full swing (the extracted tile's wiring capacitance; a read swings the
# bitlines less). Each flavour's own threshold is V_TH0 less its DIBL at V_DD, the V_TH at which the fit's
# leakage is W I_S, so that it compares with the optimum.

# Wiring capacitance (F) of the tile's lines in an extracted netlist (file): dict bl blb wl (mean of one
# line), their count (columns, rows) and the largest (bl_max, blb_max, wl_max). Pieces NET__* of an rc
# extraction count as NET.
proc ::ashground::edp::lines {path} {
    if {![file isfile $path]} { error "edp: netlist '$path' is not a file" }
    set f [open $path r]
    set text [read $f]
    close $f
    array set sum {}
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![string match -nocase C* [lindex $w 0]] || [llength $w] < 4} { continue }
        set c [lindex $w 3]
        if {![string is double -strict $c]} { error "edp: capacitor line with a value that is not a number: $line" }
        foreach node [lrange $w 1 2] {
            set net [regsub {__.*$} $node ""]
            # the bitlines are inner nets of the tile (bl<c>, blb<c>) since the column periphery
            if {[regexp -nocase {^(BLB|BL|WL)([0-9]+)$} $net -> kind k]} {
                set kind [string toupper $kind]
                if {![info exists sum($kind,$k)]} { set sum($kind,$k) 0.0 }
                set sum($kind,$k) [expr {$sum($kind,$k) + $c}]
            }
        }
    }
    set out [dict create]
    foreach kind {BL BLB WL} {
        set names [array names sum $kind,*]
        if {![llength $names]} { error "edp: no $kind line with capacitance in '$path'" }
        set total 0.0; set most 0.0
        foreach n $names { set total [expr {$total + $sum($n)}]; set most [expr {max($most, $sum($n))}] }
        dict set out [string tolower $kind] [expr {$total / [llength $names]}]
        dict set out [string tolower $kind]_count [llength $names]
        dict set out [string tolower $kind]_max $most
    }
    return $out
}

# switched capacitance (F) of one access from lines
proc ::ashground::edp::switched {lines} {
    dict with lines {}
    if {$bl_count != $blb_count} { error "edp: $bl_count bitlines against $blb_count complements" }
    expr {$wl + $bl_count * ($bl + $blb)}
}

# The flavours: dict name -> {type l w wcell}, the fit that stands for it and the polarity's leaking width a
# cell (um): the spec's pull-down, the footswitch's type at its own size, and both pull-up types of the kit
# fixture at the spec's pull-up size.
proc ::ashground::edp::flavours {spec} {
    set out [dict create]
    set pd [dict get $spec pulldown]
    set pu [dict get $spec pullup]
    dict set out [dict get $pd type] [list [dict get $pd type] [dict get $pd l] [dict get $pd w] [dict get $pd w]]
    set fs [dict get $spec footswitch]
    if {![dict exists $out [dict get $fs type]]} {
        dict set out [dict get $fs type] [list [dict get $fs type] [dict get $fs l] [dict get $fs w] [dict get $pd w]]
    }
    foreach type {pfet_01v8_lvt pfet_01v8} {
        dict set out $type [list $type [dict get $pu l] [dict get $pu w] [dict get $pu w]]
    }
    return $out
}

# One flavour at one point: dict vth (its own), opt (the optimum), with p the parameter dict of terms.
proc ::ashground::edp::flavour {fit cells wcell vdd f cswitch eta cut} {
    set s [expr {[dict get $fit S] * 1e-3}]
    set vth [expr {[dict get $fit V_TH0] - [::ashground::kit::dibl $fit $vdd]}]
    set p [dict create vdd $vdd f $f p_sw [expr {$cswitch * $f}] w_t [expr {$cells * $wcell}] \
        i_s [dict get $fit I_S] s $s eta $eta cut $cut]
    dict create vth $vth opt [optimum [terms $p]]
}

# The SKY130 table at one corner point: list of rows {eta cut flavour vth opt}, cut 1 and 1 / ratio (the
# raised ground's standby ratio there), for the flavours of spec. f is the clock (Hz).
proc ::ashground::edp::table {spec fits lines process temp vdd f etas ratio} {
    set cells [expr {[dict get $spec rows] * [dict get $spec cols]}]
    set cswitch [switched $lines]
    set rows {}
    foreach eta $etas {
        foreach cut [list 1.0 [expr {1.0 / $ratio}]] {
            dict for {name d} [flavours $spec] {
                lassign $d type l w wcell
                set fit [::ashground::kit::get $fits $type $l $w $process $temp]
                set r [flavour $fit $cells $wcell $vdd $f $cswitch $eta $cut]
                lappend rows [list $eta $cut $name [dict get $r vth] [dict get $r opt]]
            }
        }
    }
    return $rows
}

# The flavour whose own threshold lies nearest its optimum among rows of one eta and cut: {name difference}
proc ::ashground::edp::nearest {rows} {
    set best ""
    foreach r $rows {
        lassign $r eta cut name vth opt
        set d [expr {$vth - $opt}]
        if {$best eq "" || abs($d) < abs([lindex $best 1])} { set best [list $name $d] }
    }
    return $best
}

# Text of the table (the tool prints it with the sizes; the edp bench at every point)
proc ::ashground::edp::format_table {rows} {
    set out {}
    set groups [dict create]
    foreach r $rows { dict lappend groups [lrange $r 0 1] $r }
    dict for {key list} $groups {
        lassign $key eta cut
        set parts {}
        foreach r $list {
            lassign $r - - name vth opt
            lappend parts [format "%s %.0f (own %.0f)" $name [expr {1e3 * $opt}] [expr {1e3 * $vth}]]
        }
        lassign [nearest $list] name d
        lappend out [format "    eta %-6g leakage x %-5.3f optimum mV: %s; nearest %s, own V_TH %+.0f mV from it" \
            $eta $cut [join $parts ", "] $name [expr {1e3 * $d}]]
    }
    join $out \n
}

# LINES FIXTURE AND PRINTOUT

# views/netlist/NAME/lines.tcl, written by `make lines` from a sign-off extraction of ag_tile
proc ::ashground::edp::fixture {name} {
    variable root
    file join $root views netlist $name lines.tcl
}

proc ::ashground::edp::write_lines {netlist file} {
    set l [lines $netlist]
    set f [open $file w]
    puts $f "# generated by lib/ashground/edp.tcl (::ashground::edp::lines) from $netlist"
    puts $f "# Wiring capacitance of one line (F, mean over the lines and the largest) of the extracted ag_tile, and the line counts."
    puts $f "dict create $l"
    close $f
}

# The table at tt, 27 C, the spec's vdd and 160 MHz (the reference's clock), with the cut of the model's
# standby ratio there: lines of text for the size stage.
proc ::ashground::edp::printout {spec fits} {
    set file [fixture [dict get $spec name]]
    if {![file isfile $file]} {
        return [list "  EDP table not printed: no $file (make lines SPEC=... after a sign-off extraction)"]
    }
    set lines [::ashground::spec::read $file]
    set vdd [dict get $spec vdd]
    set ratio [dict get [::ashground::leakage::standby $fits $spec tt 27 $vdd] ratio]
    set rows [table $spec $fits $lines tt 27 $vdd 160e6 {1e-2 1e-4 1e-6} $ratio]
    list [format "  EDP optimum of V_TH (eq. 6 to 10) at tt 27 C %g V, 160 MHz, C_T %.3g pF a access, standby ratio %.3g x (model):" \
        $vdd [expr {[switched $lines] * 1e12}] $ratio] [format_table $rows]
}
