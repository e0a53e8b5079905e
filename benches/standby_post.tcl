namespace eval ::standby {
    # settled: C |dV/dt| under this share of I(VDDA), in % (DR-3)
    variable settle_limit_pct 1.0
    # I(VDDA) + I(VDDP) against the returns, in %: past this the readings are not trusted
    variable supply_check_limit_pct 5.0
}

# "name = value" lines -> dict; a wanted name whose value is not a finite number, or that was printed
# twice, is an error when it is read (get), so that other lines of the log don't matter
proc ::standby::parse {text} {
    set m [dict create]
    foreach line [split $text \n] {
        # a measure line may go on after its value ("q_switch = 7.4e-13 from= 5e-06 to= 9.9e-06")
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s.*)?$} $line -> name value]} continue
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            set value [list garbled $value]
        }
        if {[dict exists $m $name]} { set value [list twice $value] }
        dict set m $name $value
    }
    return $m
}

proc ::standby::get {m name} {
    if {![dict exists $m $name]} { error "standby: the run printed no '$name'" }
    set v [dict get $m $name]
    if {[llength $v] > 1} { error "standby: '$name' is [lindex $v 0]: '[lindex $v 1]'" }
    return $v
}

# A probed cell is kept only when its nodes are at least half of VDD minus its ground apart, the high one on
# the side it stores. The sign of Q - QB alone counted a cell whose nodes sat 27 mV apart over a 1.081 V
# ground as kept (DR-21).
proc ::standby::lost {want q qb vx vdd} {
    set d [expr {$want ? $q - $qb : $qb - $q}]
    expr {!($d > 0 && $d >= ($vdd - $vx) / 2.0)}
}

# the figures from the measures: dict with data_errors, settle_pct (or "" when it can't be decided),
# settled (0/1: figures printed), why (when not), leak_ratio and leak_ratio_vssa, i_raised_pa_bit and
# i_grounded_pa_bit (I(VDDA) over the bits), ivddp_raised and ivddp_grounded (A), ivdda_direct_pct (the
# branch read with the grounds at 0 V against I(VDDA), in %), supply_check_pct (I(VDDA) + I(VDDP) against
# the returns, in %), vxgnd (list over pairs), stopped (0/1)
proc ::standby::figures {m} {
    variable settle_limit_pct
    variable supply_check_limit_pct
    set np 0
    while {[dict exists $m stored$np]} { incr np }
    if {$np == 0} { error "standby: the run printed no stored0 (no probed cell)" }
    for {set p 0} {$p < $np} {incr p} {
        if {[get $m stored$p] ni {0 1}} { error "standby: stored$p is '[get $m stored$p]', not 0 or 1" }
    }
    set vdd [get $m vdd_run]
    if {$vdd <= 0} { error "standby: vdd_run is $vdd V" }
    set stopped [get $m stopped]
    if {$stopped ni {0 1}} { error "standby: stopped is '$stopped', not 0 or 1" }
    if {$stopped} { return [stopfigures $m $np $vdd] }
    foreach phase {raised grounded} {
        foreach n {ivdda ivddp ivdda_direct ivddp_direct ireturn ivssa} { set ${n}_$phase [get $m ${n}_$phase] }
    }
    foreach n {q_switch t_switch bits} { set $n [get $m $n] }
    set errors 0; set vx {}; set dv_sw 0.0; set slope_r 0.0; set slope_g 0.0
    for {set p 0} {$p < $np} {incr p} {
        set want [get $m stored$p]
        set gone 0
        foreach t {r g} {
            if {[lost $want [get $m q${p}_$t] [get $m qb${p}_$t] [get $m vx${p}_$t] $vdd]} { set gone 1 }
        }
        incr errors $gone
        set r [get $m vx${p}_r]; set g [get $m vx${p}_g]
        lappend vx $r
        set dv_sw   [expr {$dv_sw + ($r - $g)}]
        set slope_r [expr {$slope_r + abs([get $m dvx${p}_r])}]
        set slope_g [expr {$slope_g + abs([get $m dvx${p}_g])}]
    }
    set out [dict create data_errors $errors settle_pct "" settled 0 why "" vxgnd $vx leak_ratio "" stopped 0]
    if {$ivdda_raised <= 0 || $ivdda_grounded <= 0} {
        dict set out why "I(VDDA) not positive (raised $ivdda_raised A, grounded $ivdda_grounded A)"
        return $out
    }
    if {$ivssa_raised <= 0 || $ivssa_grounded <= 0} {
        dict set out why "I(VSSA) not positive (raised $ivssa_raised A, grounded $ivssa_grounded A)"
        return $out
    }
    if {$ireturn_raised <= 0 || $ireturn_grounded <= 0} {
        dict set out why "the returns are not positive (raised $ireturn_raised A, grounded $ireturn_grounded A)"
        return $out
    }

    # C of one pair's array ground (F) from the charge that left the grounds through VSSA when the
    # footswitches closed: q_switch - I(VSSA)_grounded t_switch = sum over pairs of C dV
    if {$dv_sw < 1e-3} {
        dict set out why "the array ground moved [format %.3g $dv_sw] V at the switch: its capacitance can't be measured"
        return $out
    }
    set c [expr {($q_switch - $ivssa_grounded * $t_switch) / $dv_sw}]
    if {$c <= 0} {
        dict set out why "the switching charge gives no positive capacitance ($c F)"
        return $out
    }

    # settled: the grounds' C |dV/dt| against I(VDDA) of the same phase
    set pr [expr {100.0 * $c * $slope_r / $ivdda_raised}]
    set pg [expr {100.0 * $c * $slope_g / $ivdda_grounded}]
    set pct [expr {max($pr, $pg)}]
    dict set out settle_pct $pct
    dict set out c_f $c
    dict set out supply_check_pct [worse \
        [expr {100.0 * ($ivdda_raised + $ivddp_raised - $ireturn_raised) / $ireturn_raised}] \
        [expr {100.0 * ($ivdda_grounded + $ivddp_grounded - $ireturn_grounded) / $ireturn_grounded}]]
    if {$pct >= $settle_limit_pct} {
        dict set out why [format "C |dV/dt| is %.3g %% of I(VDDA) at the end (raised %.3g %%, grounded %.3g %%)" $pct $pr $pg]
    } elseif {abs([dict get $out supply_check_pct]) > $supply_check_limit_pct} {
        dict set out why [format "I(VDDA) + I(VDDP) is %.3g %% off the returns" [dict get $out supply_check_pct]]
    } else {
        dict set out settled 1
        dict set out leak_ratio [expr {$ivdda_grounded / $ivdda_raised}]
        dict set out leak_ratio_vssa [expr {$ivssa_grounded / $ivssa_raised}]
        dict set out i_raised_pa_bit [expr {1e12 * $ivdda_raised / $bits}]
        dict set out i_grounded_pa_bit [expr {1e12 * $ivdda_grounded / $bits}]
        dict set out ivddp_raised $ivddp_raised
        dict set out ivddp_grounded $ivddp_grounded
        dict set out ivdda_direct_pct [worse \
            [expr {100.0 * ($ivdda_direct_raised - $ivdda_raised) / $ivdda_raised}] \
            [expr {100.0 * ($ivdda_direct_grounded - $ivdda_grounded) / $ivdda_grounded}]]
    }
    return $out
}

# of two signed shares, the one farther from 0
proc ::standby::worse {a b} { expr {abs($a) >= abs($b) ? $a : $b} }

# a run stopped early: data errors at the last point, and the grounds that passed vx_stop
# A ground still climbing when the deck stopped would settle higher, so its value is printed as a lower
# bound, enough to fail standby_vxgnd by value. The ratio has no meaning there and is withheld.
proc ::standby::stopfigures {m np vdd} {
    set vx_stop [get $m vx_stop]
    set t_end [get $m t_end]
    set errors 0; set vx {}; set past {}
    for {set p 0} {$p < $np} {incr p} {
        set v [get $m vx${p}_s]
        incr errors [lost [get $m stored$p] [get $m q${p}_s] [get $m qb${p}_s] $v $vdd]
        if {$v >= $vx_stop} { lappend vx $v; lappend past $p }
    }
    if {![llength $past]} {
        error "standby: the run stopped at $t_end s with no ground past vx_stop $vx_stop V"
    }
    dict create data_errors $errors settle_pct "" settled 0 leak_ratio "" vxgnd $vx stopped 1 \
        why [format "stopped at %.4g s, ground(s) %s past %g V" $t_end [join $past ,] $vx_stop]
}

# the lines printed for signoff
proc ::standby::report {f} {
    set l [list [format "data_errors = %d" [dict get $f data_errors]]]
    if {[dict get $f settle_pct] ne ""} {
        lappend l [format "settle_pct = %.4g" [dict get $f settle_pct]]
        lappend l [format "vxgnd_c_ff = %.4g" [expr {1e15 * [dict get $f c_f]}]]
        lappend l [format "supply_check_pct = %.4g" [dict get $f supply_check_pct]]
    }
    if {[dict get $f stopped]} {
        foreach v [dict get $f vxgnd] { lappend l [format "vxgnd = %.4f" $v] }
        lappend l "standby: [dict get $f why]; vxgnd is the value reached there, a lower bound; leak_ratio withheld"
    } elseif {[dict get $f settled]} {
        lappend l [format "leak_ratio = %.4g" [dict get $f leak_ratio]]
        lappend l [format "leak_ratio_vssa = %.4g" [dict get $f leak_ratio_vssa]]
        lappend l [format "i_standby_raised_pa_bit = %.4g" [dict get $f i_raised_pa_bit]]
        lappend l [format "i_standby_grounded_pa_bit = %.4g" [dict get $f i_grounded_pa_bit]]
        lappend l [format "i_vddp_raised_pa = %.4g" [expr {1e12 * [dict get $f ivddp_raised]}]]
        lappend l [format "i_vddp_grounded_pa = %.4g" [expr {1e12 * [dict get $f ivddp_grounded]}]]
        lappend l [format "ivdda_direct_pct = %.4g" [dict get $f ivdda_direct_pct]]
        foreach v [dict get $f vxgnd] { lappend l [format "vxgnd = %.4f" $v] }
    } else {
        lappend l "standby: leak_ratio and vxgnd withheld: [dict get $f why]"
    }
    return [join $l \n]
}

# The tool's leakage model at the run's corner point against the simulated ratio. Runs from the project's
# root; the spec is the one the deck names in its log. Returns the lines to print.
proc ::standby::model {text f process temp vdd} {
    if {![regexp -line {^ashground spec (\S+)$} $text -> name]} { error "the run names no spec (no 'ashground spec' line)" }
    if {[info commands ::ashground::leakage::standby] eq ""} {
        lappend ::auto_path [file join [pwd] lib]
        package require ashground
    }
    # the tile is drawn with the sizer's finger counts, not the spec's upper bounds
    set spec [::ashground::spec::load [file join spec $name.tcl]]
    dict for {role dev} [::ashground::size::sizes $spec] { dict set spec $role $dev }
    set fits [::ashground::kit::load $::ashground::leakage::fixture]
    set m [::ashground::leakage::standby $fits $spec $process $temp $vdd]
    set e [::ashground::leakage::error_pct [dict get $m ratio] [dict get $f leak_ratio]]
    list [format "leak_model_error = %.4g" $e] [format "leak_ratio_model = %.4g" [dict get $m ratio]] \
        [format "leak_ratio_bound = %.4g" [dict get $m bound]] [format "vxgnd_model = %.4f" [dict get $m vxgnd]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    foreach v {SIGNOFF_DIR SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![info exists ::env($v)]} { puts stderr "standby: $v is not set"; exit 1 }
    }
    set log [file join $::env(SIGNOFF_DIR) run.log]
    if {[catch {
        if {![file readable $log]} { error "standby: no $log" }
        set fh [open $log]; set text [read $fh]; close $fh
        set f [::standby::figures [::standby::parse $text]]
        puts [::standby::report $f]
    } msg]} { puts stderr $msg; exit 1 }

    # a model that can't run leaves leak_model_error unprinted, so leakage_model fails at this point
    if {[dict get $f settled]} {
        if {[catch {::standby::model $text $f $::env(SIGNOFF_PROCESS) $::env(SIGNOFF_TEMP) $::env(SIGNOFF_VDD)} lines]} {
            puts "standby: leakage model not run: [string map {= is} $lines]"
        } else {
            puts [join $lines \n]
        }
    }
}
