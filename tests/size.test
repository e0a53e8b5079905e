source [file join [file dirname [file normalize [info script]]] testlib.tcl]

set ::spec1 [::ashground::spec::load $::defaultspec]

# MADE-UP MODELS
# The leakage model is swapped for a formula of the finger counts and the point, so that each answer is
# known by hand. vx(n) = 0.45 n^-0.3 - shift(point) with shift 0 .. 0.1 V; ratio = 8 / nx at every point.
proc stub_on {} {
    rename ::ashground::leakage::standby ::ashground::leakage::standby_real
    proc ::ashground::leakage::standby {fits spec process temp vdd} {
        set n [dict get $spec clamp nf]
        set nx [dict get $spec footswitch nf]
        set shift [dict get $::stub_shift $process]
        set v [expr {$::stub_scale * pow($n, -0.3) - $shift}]
        dict create vxgnd $v ratio [expr {$::stub_ratio / double($nx) + $shift}]
    }
}
proc stub_off {} {
    rename ::ashground::leakage::standby {}
    rename ::ashground::leakage::standby_real ::ashground::leakage::standby
}
set ::stub_shift {tt 0.05 ss 0.0 ff 0.1 sf 0.02 fs 0.08}
set ::stub_scale 0.45
set ::stub_ratio 8.0

test sizer-1.1 {survey: lowest and highest ground and least ratio, with the extremes in both orders} -setup stub_on -body {
    set a [::ashground::size::survey {} $::spec1]
    set ::stub_shift {tt 0.05 ss 0.1 ff 0.0 sf 0.02 fs 0.08}
    set b [::ashground::size::survey {} $::spec1]
    set ::stub_shift {tt 0.05 ss 0.0 ff 0.1 sf 0.02 fs 0.08}
    list [lindex [dict get $a lo_at] 0] [lindex [dict get $a hi_at] 0] [lindex [dict get $a ratio_at] 0] \
        [lindex [dict get $b lo_at] 0] [lindex [dict get $b hi_at] 0] [lindex [dict get $b ratio_at] 0] \
        [format %.4f [expr {[dict get $a hi] - [dict get $a lo]}]]
} -cleanup stub_off -result {ff ss ss ss ff ff 0.1000}

# by hand: margin(n) = min(lo - 0.20, 0.40 - hi), hi = lo + 0.1, lo = 0.45 n^-0.3 - 0.1; lo = 0.25 V at
# n = (0.45 / 0.35)^(1 / 0.3) = 2.31: n = 2 gives min(0.0656, 0.0344), n = 3 gives min(0.0206, 0.0794)
test sizer-2.1 {clamp: the count with the widest margin, found by hand at 2 fingers} -setup stub_on -body {
    lassign [::ashground::size::clamp {} [::ashground::size::with $::spec1 clamp 29]] n line
    list $n [string match "*margin 34 mV*cross between 2 and 3*" $line]
} -cleanup stub_off -result {2 1}

test sizer-2.2 {clamp: the spec's count is kept when the margin still grows there} -setup stub_on -body {
    set ::stub_scale 4.0
    lassign [::ashground::size::clamp {} [::ashground::size::with $::spec1 clamp 29]] n line
    set ::stub_scale 0.45
    list $n [string match "*still grows*" $line]
} -cleanup stub_off -result {29 1}

test sizer-2.3 {clamp: one finger, flagged, when the ground is below the window already} -setup stub_on -body {
    set ::stub_scale 0.28
    lassign [::ashground::size::clamp {} [::ashground::size::with $::spec1 clamp 29]] n line
    set ::stub_scale 0.45
    list $n [string match "*already too low at one finger (outside the window)" $line]
} -cleanup stub_off -result {1 1}

# ratio = 8 / nx + shift, least at ss (shift 0): 4 fingers give 2 x, 2 give 4 x, 1 gives 8 x
test sizer-3.1 {footswitch: the most fingers that meet the ratio, the target met exactly at 2} -setup stub_on -body {
    set s [::ashground::size::with $::spec1 clamp 3]
    lassign [::ashground::size::footswitch {} $s] n1
    dict set s standby ratio 4.01
    lassign [::ashground::size::footswitch {} $s] n2
    list $n1 $n2
} -cleanup stub_off -result {2 1}

test sizer-3.2 {footswitch: a target out of reach keeps the spec's count and says so} -setup stub_on -body {
    set s [::ashground::size::with $::spec1 clamp 3]
    dict set s standby ratio 9.0
    lassign [::ashground::size::footswitch {} $s] n line
    list $n [string match "target 9 x not reached by 1 to 4 fingers (best 8 x at 1, ss *): the most is kept" $line]
} -cleanup stub_off -result {4 1}

# COMMITTED FITS
test sizer-4.1 {default spec: M_X and M_y from the model, each printed with its equation} -body {
    set dir [makeDirectory sz]
    set out [exec [file join $::repo bin ashground-sizer] $::defaultspec --out $dir --stage size]
    list [regexp -line {^  footswitch .* 4 .* leakage model$} $out] [regexp -line {^  clamp .* 29 .* leakage model$} $out] \
        [regexp {M_X: ratio = I_supply\(0\) / I_supply\(V_XGND\)} $out] [regexp {nf = 4: target 4 x not reached} $out] \
        [regexp {nf = 29: V_XGND 0.28[0-9] to 0.33[0-9] V} $out]
} -result {1 1 1 1 1}

test sizer-4.2 {the clamp's pick is a local best of the margin: one finger more or less is no wider} -body {
    set fits [::ashground::size::load_fits]
    set s [::ashground::size::with $::spec1 clamp 48]
    lassign [::ashground::size::clamp $fits $s] n
    set m {}
    foreach k [list [expr {$n - 1}] $n [expr {$n + 1}]] {
        lappend m [::ashground::size::margin $s [::ashground::size::survey $fits [::ashground::size::with $s clamp $k]]]
    }
    list [expr {$n > 29 && $n < 48}] [expr {[lindex $m 1] >= [lindex $m 0]}] [expr {[lindex $m 1] >= [lindex $m 2]}]
} -result {1 1 1}

# SENSE AMPLIFIER
# by hand with A_VT 7.47 mV um (nfet_01v8, views/kit/sky130A_mismatch.tcl), offset 18 mV, latch_gain 2:
#   s = 18 / (3 sqrt 2) = 4.2426 mV; input W >= (7.47 / 4.2426)^2 / 0.50 = 6.2003 um, 2 fingers of 3.11 um;
#   latch W >= (2 x 7.47 / 4.2426)^2 / 0.39 = 31.796 um, 2 fingers of 15.90 um
test sizer-5.1 {sense amplifier: input pair and latch nfets by Pelgrom against the hand calculation} -body {
    lassign [::ashground::size::sense_amp $::spec1] sa why
    list [dict get $sa input w] [dict get $sa latchn w] [dict get $sa latchp w] [string match {3 sigma = * = 17.9? mV <= 18 mV*} $why]
} -result {3.11 15.90 1.00 1}

test sizer-5.2 {a factor of 2 in A_VT or half the offset target shows as four times the width} -body {
    set s [dict replace $::spec1 sense_amp [dict replace [dict get $::spec1 sense_amp] offset 9]]
    lassign [::ashground::size::sense_amp $s] sa
    expr {abs([dict get $sa input w] / 3.11 - 4.0) < 0.02}
} -result 1

test sizer-5.3 {a missing mismatch fixture, or a type it lacks, fails naming it} -body {
    set keep $::ashground::size::mismatch_file
    set ::ashground::size::mismatch ""
    set ::ashground::size::mismatch_file /nonexistent/sky130A_mismatch.tcl
    set r1 [catch {::ashground::size::sense_amp $::spec1} m1]
    set ::ashground::size::mismatch_file $keep
    set ::ashground::size::mismatch ""
    set s [dict replace $::spec1 sense_amp [dict replace [dict get $::spec1 sense_amp] input {type nfet_01v8_nokit l 0.5 nf 2}]]
    set r2 [catch {::ashground::size::sense_amp $s} m2]
    list $r1 [string match */nonexistent/sky130A_mismatch.tcl* $m1] $r2 [string match *nfet_01v8_nokit* $m2]
} -result {1 1 1 1}

test sizer-4.3 {a missing kit fixture fails naming the file} -body {
    set keep $::ashground::size::fixture
    set ::ashground::size::fits ""
    set ::ashground::size::fixture /nonexistent/sky130A_fits.tcl
    set r [catch {::ashground::size::sizes $::spec1} msg]
    set ::ashground::size::fixture $keep
    list $r [string match "*/nonexistent/sky130A_fits.tcl*" $msg]
} -result {1 1}

finish
