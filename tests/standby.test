source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $::repo benches standby_post.tcl]

# A run.log of two pairs as benches/standby.sp prints it. Defaults, by hand: C = 100 fF a pair, raised
# ground 0.2 V on both pairs, grounded 10 uV; I(VDDA) (read at 0 V, and the branch with the grounds at 0 V
# alike) 1.2 nA raised and 5.4 nA grounded (ratio 4.5, 4.6875 and 21.09375 pA a bit over 256 bits); I(VDDP)
# 0.1 nA in both phases; the returns 1.3 nA and 5.5 nA (I(VDDA) + I(VDDP)); I(VSSA) 1 nA raised and 5 nA
# grounded (ratio 5); no slope.
# q_switch = C * (2 * (0.2 - 1e-5) V) + 5 nA * 4.9 us = 3.9996e-14 + 2.45e-14 C.
proc mklog {args} {
    set m [dict create bits 256 vx_stop 0.5 t_end 1e-05 vdd_run 1.2 stopped 0 t_raised 4e-06 \
        t_grounded 9.9e-06 t_switch 4.9e-06 ivdda_raised 1.2e-09 ivdda_grounded 5.4e-09 \
        ivdda_direct_raised 1.2e-09 ivdda_direct_grounded 5.4e-09 ivddp_raised 1e-10 ivddp_grounded 1e-10 \
        ivddp_direct_raised 1e-10 ivddp_direct_grounded 1e-10 ireturn_raised 1.3e-09 ireturn_grounded 5.5e-09 \
        ivssa_raised 1e-09 ivssa_grounded 5e-09 q_switch [expr {100e-15 * 2 * (0.2 - 1e-5) + 5e-9 * 4.9e-6}]]
    foreach p {0 1} {
        dict set m stored$p [expr {$p % 2}]
        dict set m vx${p}_r 0.2
        dict set m vx${p}_g 1e-05
        foreach t {r g} { dict set m dvx${p}_$t 0.0 }
        foreach t {r g} {
            dict set m q${p}_$t  [expr {$p % 2 ? 1.2 : 0.2}]
            dict set m qb${p}_$t [expr {$p % 2 ? 0.2 : 1.2}]
        }
    }
    foreach {k v} $args { if {$v eq "-unset"} { dict unset m $k } else { dict set m $k $v } }
    set l {"Circuit: * run at tt, 1.2 v, -40 c" "Using KLU as Direct Linear Solver"}
    dict for {k v} $m { lappend l [format "%-20s=  %s" $k $v] }
    join $l \n
}
proc figs {args} { ::standby::figures [::standby::parse [mklog {*}$args]] }
proc near {x want rel} { expr {abs($x - $want) <= $rel * abs($want)} }

test standby-1 {settled log: I(VDDA) ratio 4.5, both grounds 0.2 V, no data error, C 100 fF by hand} -body {
    set f [figs]
    list [dict get $f settled] [near [dict get $f leak_ratio] 4.5 1e-9] [dict get $f vxgnd] \
        [dict get $f data_errors] [near [dict get $f c_f] 100e-15 1e-6]
} -result {1 1 {0.2 0.2} 0 1}

test standby-2 {report: the figures by name, vxgnd once per pair, I(VSSA) ratio, currents a bit and I(VDDP) beside} -body {
    set r [::standby::report [figs]]
    list [regexp -all -line {^vxgnd = 0\.2000$} $r] [regexp -line {^leak_ratio = 4\.5$} $r] \
        [regexp -line {^leak_ratio_vssa = 5$} $r] [regexp -line {^i_standby_raised_pa_bit = 4\.688$} $r] \
        [regexp -line {^i_standby_grounded_pa_bit = 21\.09$} $r] \
        [regexp -line {^data_errors = 0$} $r] [regexp -line {^vxgnd_c_ff = 100$} $r] \
        [regexp -line {^i_vddp_raised_pa = 100$} $r] [regexp -line {^i_vddp_grounded_pa = 100$} $r]
} -result {2 1 1 1 1 1 1 1 1}

test standby-3 {raised and grounded in both orders: the ratio is grounded over raised, for both currents} -body {
    set f [figs ivdda_raised 5.4e-09 ivdda_grounded 1.2e-09 ivdda_direct_raised 5.4e-09 ivdda_direct_grounded 1.2e-09 \
        ireturn_raised 5.5e-09 ireturn_grounded 1.3e-09 ivssa_raised 2e-09 ivssa_grounded 1e-09 \
        q_switch [expr {100e-15 * 2 * (0.2 - 1e-5) + 1e-9 * 4.9e-6}]]
    list [format %.6f [dict get $f leak_ratio]] [format %.6f [dict get $f leak_ratio_vssa]] \
        [format %.4f [dict get $f i_raised_pa_bit]] [format %.4f [dict get $f i_grounded_pa_bit]]
} -result {0.222222 0.500000 21.0938 4.6875}

test standby-4 {the ratio is I(VDDA)'s even where I(VSSA) is far apart (125 C: junctions to VSS)} -body {
    set f [figs ivssa_raised 1e-10]
    list [near [dict get $f leak_ratio] 4.5 1e-9] [near [dict get $f leak_ratio_vssa] 50.0 1e-9]
} -result {1 1}

# I(VDDP) 1 nA raised and 2 nA grounded, the returns following: by the returns the ratio would be 3.35
test standby-4b {the ratio and the currents a bit are I(VDDA)'s alone, with a large I(VDDP) in the returns} -body {
    set f [figs ivddp_raised 1e-09 ivddp_grounded 2e-09 ireturn_raised 2.2e-09 ireturn_grounded 7.4e-09]
    list [near [dict get $f leak_ratio] 4.5 1e-9] [near [dict get $f i_raised_pa_bit] 4.6875 1e-9] \
        [near [dict get $f ivddp_grounded] 2e-9 1e-9] [near [dict get $f supply_check_pct] 0.0 1e-9]
} -result {1 1 1 1}

test standby-5 {the branch with the grounds at 0 V against I(VDDA): the phase that differs more, in both orders} -body {
    list [format %.4f [dict get [figs ivdda_direct_raised 1.32e-09 ivdda_direct_grounded 5.13e-09] ivdda_direct_pct]] \
        [format %.4f [dict get [figs ivdda_direct_raised 1.14e-09 ivdda_direct_grounded 4.86e-09] ivdda_direct_pct]] \
        [regexp -line {^ivdda_direct_pct = 0$} [::standby::report [figs]]]
} -result {10.0000 -10.0000 1}

test standby-6 {a missing branch or VDDP reading fails with its name} -body {
    list [catch {figs ivdda_direct_grounded -unset} a] [string match *ivdda_direct_grounded* $a] \
        [catch {figs ivddp_raised -unset} b] [string match *ivddp_raised* $b] \
        [catch {figs ireturn_grounded -unset} c] [string match *ireturn_grounded* $c]
} -result {1 1 1 1 1 1}

# (1.2 + 0.1 - 1.326) / 1.326 = -1.961 %; (5.4 + 0.1 - 5.0) / 5.0 = 10 % withholds
test standby-check-1 {supply check: I(VDDA) + I(VDDP) against the returns, the phase that differs more, in both orders} -body {
    list [format %.3f [dict get [figs ireturn_raised 1.326e-09] supply_check_pct]] \
        [format %.3f [dict get [figs ireturn_grounded 5.4e-09 ireturn_raised 1.31e-09] supply_check_pct]] \
        [regexp -line {^supply_check_pct = \S+$} [::standby::report [figs]]] \
        [expr {abs([dict get [figs] supply_check_pct]) < 1e-9}]
} -result {-1.961 1.852 1 1}

test standby-check-2 {supply check just under 5 % prints the figures, past 5 % withholds them with the reason} -body {
    set a [figs ireturn_grounded [expr {5.5e-09 / 1.0499}]]
    set b [figs ireturn_grounded [expr {5.5e-09 / 1.0501}]]
    set r [::standby::report $b]
    list [dict get $a settled] [dict get $b settled] [regexp -line {^leak_ratio} $r] \
        [regexp {withheld: I\(VDDA\) \+ I\(VDDP\) is 5\.01 % off the returns} $r] [regexp -line {^supply_check_pct = 5\.01$} $r]
} -result {1 0 0 1 1}

# C |dV/dt| / I(VDDA) = 100 fF * dV/dt / 1.2 nA: 1 % at 120 V/s. Against I(VSSA), 1 nA, 119 V/s would be
# 1.19 %, and against the returns, 1.3 nA, 121 V/s would be 0.93 %, so the first two cases also tell the
# currents apart.
test standby-settle-1 {raised slope just under 1 % of I(VDDA): figures printed} -body {
    set f [figs dvx0_r -119.0]
    list [dict get $f settled] [near [dict get $f settle_pct] [expr {119.0 / 120.0}] 1e-6]
} -result {1 1}

test standby-settle-2 {raised slope just past 1 %: ratio and vxgnd withheld, data errors still printed} -body {
    set f [figs dvx0_r 121.0]
    set r [::standby::report $f]
    list [dict get $f settled] [near [dict get $f settle_pct] [expr {121.0 / 120.0}] 1e-6] \
        [regexp -line {^leak_ratio} $r] [regexp -line {^i_standby} $r] [regexp -line {^vxgnd =} $r] \
        [regexp -line {^data_errors = 0$} $r]
} -result {0 1 0 0 0 1}

# grounded: 100 fF * dV/dt / 5.4 nA: 1 % at 540 V/s
test standby-settle-3 {grounded slope just past 1 % withholds the figures} -body {
    dict get [figs dvx1_g 545.0] settled
} -result 0

test standby-settle-4 {the greater of the raised and grounded shares, raised greater} -body {
    near [dict get [figs dvx0_r 60.0 dvx0_g 60.0] settle_pct] 0.5 1e-6
} -result 1

test standby-settle-5 {the greater of the raised and grounded shares, grounded greater} -body {
    near [dict get [figs dvx0_r -12.0 dvx0_g 432.0] settle_pct] 0.8 1e-6
} -result 1

test standby-settle-6 {grounds that hardly move at the switch: C undecided, figures withheld} -body {
    set f [figs vx0_r 0.0004 vx1_r 0.0004]
    list [dict get $f settled] [string match *capacitance* [dict get $f why]]
} -result {0 1}

test standby-settle-7 {I(VDDA), I(VSSA) or the returns not positive: figures withheld} -body {
    list [dict get [figs ivdda_raised -1e-12] settled] [dict get [figs ivdda_grounded 0] settled] \
        [dict get [figs ivssa_raised -1e-12] settled] [dict get [figs ireturn_grounded 0] settled]
} -result {0 0 0 0}

test standby-data-1 {a cell storing 1 read low at the end counts once} -body {
    dict get [figs q1_g 0.3 qb1_g 1.1] data_errors
} -result 1

test standby-data-2 {a cell storing 0 read high in the raised phase, and one storing 1 lost at the end: 2} -body {
    dict get [figs q0_r 1.1 qb0_r 0.3 q1_g 0.2 qb1_g 1.2] data_errors
} -result 2

test standby-data-3 {equal Q and QB is no stored value} -body {
    dict get [figs q0_r 0.7 qb0_r 0.7] data_errors
} -result 1

# kept only when the nodes are (VDD - ground) / 2 apart, the right one high: 0.5 V over a 0.2 V raised
# ground at 1.2 V, 0.599995 V over the grounded 10 uV
test standby-data-4 {raised, storing 1: 0.51 V apart is kept, 0.49 V is lost} -body {
    list [dict get [figs q1_r 0.71 qb1_r 0.2] data_errors] [dict get [figs q1_r 0.69 qb1_r 0.2] data_errors]
} -result {0 1}

test standby-data-5 {raised, storing 0: 0.51 V apart is kept, 0.49 V is lost} -body {
    list [dict get [figs q0_r 0.2 qb0_r 0.71] data_errors] [dict get [figs q0_r 0.2 qb0_r 0.69] data_errors]
} -result {0 1}

test standby-data-6 {grounded: 0.6 V apart is kept, 0.59 V is lost, in both senses} -body {
    list [dict get [figs q1_g 0.6 qb1_g 0.0] data_errors] [dict get [figs q1_g 0.59 qb1_g 0.0] data_errors] \
        [dict get [figs q0_g 0.0 qb0_g 0.6] data_errors] [dict get [figs q0_g 0.0 qb0_g 0.59] data_errors]
} -result {0 1 0 1}

test standby-data-7 {the bound follows the run's VDD: at 1.08 V, 0.45 V apart over 0.2 V is kept, 0.43 V lost} -body {
    list [dict get [figs vdd_run 1.08 q1_r 0.65 qb1_r 0.2] data_errors] \
        [dict get [figs vdd_run 1.08 q1_r 0.63 qb1_r 0.2] data_errors]
} -result {0 1}

test standby-data-8 {a missing or garbled vdd_run fails} -body {
    list [catch {figs vdd_run -unset} a] [string match *vdd_run* $a] [catch {figs vdd_run x} b] [string match *vdd_run* $b]
} -result {1 1 1 1}

test standby-bad-1 {a missing measure fails with its name} -body {
    figs dvx1_g -unset
} -returnCodes error -match glob -result {*dvx1_g*}

test standby-bad-2 {a garbled measure fails with its name} -body {
    figs ivssa_raised nan
} -returnCodes error -match glob -result {*ivssa_raised*garbled*}

test standby-bad-6 {a missing I(VDDA) measure fails with its name, in either phase} -body {
    list [catch {figs ivdda_raised -unset} a] [string match *ivdda_raised* $a] \
        [catch {figs ivdda_grounded -unset} b] [string match *ivdda_grounded* $b]
} -result {1 1 1 1}

test standby-bad-7 {a garbled I(VDDA) or I(VDDP) measure fails with its name} -body {
    list [catch {figs ivdda_grounded 5.4e-09x} a] [string match *ivdda_grounded*garbled* $a] \
        [catch {figs ivddp_raised inf} b] [string match *ivddp_raised*garbled* $b]
} -result {1 1 1 1}

test standby-bad-8 {a missing bit count fails} -body {
    figs bits -unset
} -returnCodes error -match glob -result {*bits*}

test standby-bad-3 {a measure printed twice fails} -body {
    ::standby::figures [::standby::parse "[mklog]\nivdda_grounded = 6e-09"]
} -returnCodes error -match glob -result {*ivdda_grounded*twice*}

test standby-bad-4 {no probed cell fails} -body {
    figs stored0 -unset stored1 -unset
} -returnCodes error -match glob -result {*stored0*}

test standby-bad-5 {a stored value other than 0 or 1 fails} -body {
    figs stored1 2
} -returnCodes error -match glob -result {*stored1*}

# a run stopped when a ground passed 0.5 V: the last point of each pair
proc stoplog {args} {
    set extra {stopped 1 t_end 1.2e-09}
    foreach p {0 1} {
        lappend extra vx${p}_s 0.3 q${p}_s [expr {$p ? 1.2 : 0.3}] qb${p}_s [expr {$p ? 0.3 : 1.2}]
    }
    mklog {*}$extra {*}$args
}
proc stopfigs {args} { ::standby::figures [::standby::parse [stoplog {*}$args]] }

test standby-stop-1 {stopped run: only the ground past 0.5 V printed, as reached; ratio withheld} -body {
    set f [stopfigs vx1_s 0.95]
    set r [::standby::report $f]
    list [dict get $f stopped] [regexp -all -line {^vxgnd = } $r] [regexp -line {^vxgnd = 0\.9500$} $r] \
        [regexp -line {^leak_ratio} $r] [regexp -line {^settle_pct} $r] [regexp -line {^data_errors = 0$} $r] \
        [regexp {lower bound} $r]
} -result {1 1 1 0 0 1 1}

test standby-stop-2 {stopped run: a ground exactly at 0.5 V is past the stop, one just under is not} -body {
    set f [stopfigs vx0_s 0.5 vx1_s 0.4999]
    dict get $f vxgnd
} -result 0.5

test standby-stop-3 {stopped run: two grounds past the stop, both printed, in pair order} -body {
    list [dict get [stopfigs vx0_s 0.7 vx1_s 0.9] vxgnd] [dict get [stopfigs vx0_s 0.9 vx1_s 0.7] vxgnd]
} -result {{0.7 0.9} {0.9 0.7}}

test standby-stop-4 {stopped run: data errors counted at the stop} -body {
    dict get [stopfigs vx0_s 0.8 q0_s 1.0 qb0_s 0.4] data_errors
} -result 1

test standby-stop-5 {stopped run with no ground past the stop fails} -body {
    stopfigs
} -returnCodes error -match glob -result {*no ground past vx_stop*}

test standby-stop-6 {stopped run missing a last-point value fails with its name} -body {
    stopfigs vx0_s 0.8 qb1_s -unset
} -returnCodes error -match glob -result {*qb1_s*}

test standby-stop-7 {a missing or garbled stopped line fails} -body {
    list [catch {figs stopped -unset} a] [string match *stopped* $a] \
        [catch {figs stopped 2} b] [string match *stopped* $b]
} -result {1 1 1 1}

# DR-21: Q 1.173 V and QB 1.200 V over a 1.081 V ground (clamp gate on VXGND) had the right sign but not
# the swing; stored 1 in pair 1
test standby-stop-8 {stopped run: the review's collapsed cell is lost; 0.21 V apart over 0.8 V is kept, 0.19 V lost} -body {
    list [dict get [stopfigs vx1_s 1.081 q1_s 1.200 qb1_s 1.173] data_errors] \
        [dict get [stopfigs vx1_s 0.8 q1_s 1.0 qb1_s 0.79] data_errors] \
        [dict get [stopfigs vx1_s 0.8 q1_s 1.0 qb1_s 0.81] data_errors]
} -result {1 0 1}

# the post script as signoff runs it: from the project's root, with the corner point in the environment
proc post {d {drop ""}} {
    set vars [list SIGNOFF_DIR=$d SIGNOFF_PROCESS=tt SIGNOFF_TEMP=27 SIGNOFF_VDD=1.2]
    set vars [lsearch -all -inline -not -glob $vars "$drop=*"]
    set here [pwd]
    cd $::repo
    set rc [catch {exec env -u SIGNOFF_TEMP {*}$vars \
        tclsh [file join $::repo benches standby_post.tcl] 2>@1} out]
    cd $here
    list $rc $out
}

test standby-script-1 {the script reads SIGNOFF_DIR/run.log and prints the figures; no spec named, no model} -body {
    set d [makeDirectory run1]
    makeFile [mklog] run.log $d
    lassign [post $d] rc out
    list $rc [regexp -line {^leak_ratio = 4\.5$} $out] [regexp -line {^data_errors = 0$} $out] \
        [regexp -line {^leak_model_error} $out] [regexp -line {leakage model not run: the run names no spec} $out]
} -result {0 1 1 0 1}

test standby-script-2 {the script with no run.log exits non-zero} -body {
    set d [makeDirectory run2]
    lassign [post $d] rc out
    list $rc [string match *run.log* $out]
} -result {1 1}

test standby-script-3 {leak_model_error = 100 (model - sim) / sim and the bound, the model of spec tile16x16 at tt, 27 C, 1.2 V} -body {
    set d [makeDirectory run3]
    makeFile "[mklog]\nashground spec tile16x16" run.log $d
    lassign [post $d] rc out
    set spec [::ashground::spec::load $::defaultspec]
    set fits [::ashground::kit::load [file join $::repo $::ashground::leakage::fixture]]
    dict for {role dev} [::ashground::size::sizes $spec] { dict set spec $role $dev }
    set m [::ashground::leakage::standby $fits $spec tt 27 1.2]
    regexp -line {^leak_model_error = (\S+)$} $out -> e
    regexp -line {^leak_ratio_bound = (\S+)$} $out -> b
    list $rc [near $e [expr {100.0 * ([dict get $m ratio] - 4.5) / 4.5}] 1e-3] [regexp -line {^leak_ratio_model = } $out] \
        [near $b [dict get $m bound] 1e-3]
} -result {0 1 1 1}

test standby-script-4 {a spec without its file: no leak_model_error, the run's other figures stand} -body {
    set d [makeDirectory run4]
    makeFile "[mklog]\nashground spec nokit_tile" run.log $d
    lassign [post $d] rc out
    list $rc [regexp -line {^leak_model_error} $out] [regexp -line {^leak_ratio = 4\.5$} $out] \
        [regexp {leakage model not run} $out]
} -result {0 0 1 1}

test standby-script-5 {a missing corner point variable stops the script} -body {
    set d [makeDirectory run5]
    makeFile [mklog] run.log $d
    lassign [post $d SIGNOFF_TEMP] rc out
    list $rc [string match *SIGNOFF_TEMP* $out]
} -result {1 1}

finish
