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
# one run of the tool's size stage on the default spec, read by sizer-4.1 and sizer-6.1
catch {exec [file join $::repo bin ashground-sizer] $::defaultspec --out [makeDirectory sz] --stage size} ::sizeout

test sizer-4.1 {default spec: M_X and M_y from the model, each printed with its equation} -body {
    set out $::sizeout
    list [regexp -line {^  footswitch .* 4 .* leakage model$} $out] [regexp -line {^  clamp .* 29 .* leakage model$} $out] \
        [regexp {M_X: ratio = I_supply\(0\) / I_supply\(V_XGND\)} $out] [regexp {nf = 4: target 4 x not reached} $out] \
        [regexp {nf = 29: V_XGND 0.28[0-9] to 0.33[0-9] V} $out]
} -result {1 1 1 1 1}

test sizer-4.2 {the clamp's pick is a local best of the margin: one finger more or less is no wider} -body {
    set fits [::ashground::size::load_fits]
    set s $::spec1
    dict for {part dev} [lindex [::ashground::size::periphery $::spec1] 0] { dict set s $part $dev }
    set s [::ashground::size::with $s clamp 48]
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

# COLUMN PERIPHERY
set ::sized1 [::ashground::size::sizes $::spec1]
proc periphery_sizes {spec} {
    dict merge [lindex [::ashground::size::periphery $spec] 0] [dict create sense_amp [dict get $::sized1 sense_amp]]
}
proc timed {part ns} {
    set s $::spec1
    dict set s periphery $part time_ns $ns
    return $s
}
set ::sizes1 [periphery_sizes $::spec1]
foreach part {precharge write_driver} {
    set ::swings1($part) [::ashground::size::swings $::spec1 $::sizes1 $part]
    set ::worst1($part) [::ashground::size::worst $::swings1($part) [dict get $::sizes1 $part]]
}

test sizer-6.1 {default spec: precharge and write driver by their equations, each printed with its worst point} -body {
    set out $::sizeout
    list [regexp -line {^  precharge +pfet_01v8_lvt .* 2 +3\.220  time equation$} $out] \
        [regexp -line {^  write_driver nfet_01v8 .* 1 +1\.710  time equation$} $out] \
        [regexp {precharge: t = integral of C_BL\(V\) dV / I_D\(V\) from V_BL 0 to VDDA - 50 mV} $out] \
        [regexp {write_driver: t = integral of C_BL\(V\) dV / I_stack\(V\) from V_BL VDDA to 0.1 VDDA} $out] \
        [regexp {nf = 2: 2 x 1\.61/0.35 um \(W 3\.20[0-9] um needed, 1\.60 um misses \(1\.00[0-9]* ns\)\): worst t = 0\.99[0-9]* ns <= 1 ns at sf -40 C 1.08 V of 30 points \(0\.8[0-9]+ ns at ss 125 C 1.08 V\); there C_BL 5[0-9.]+ fF \(wiring 32.02, access} $out] \
        [regexp {nf = 1: 1 x 1\.71/0.15 um .*: worst t = 0\.99[0-9]* ns <= 1 ns at fs 125 C 1.08 V of 30 points \(0\.9[0-9]+ ns at ss 125 C 1.08 V\)} $out]
} -result {1 1 1 1 1 1}

# Made-up swings of a constant 45 fF and a constant current a um, 1 V in 200 steps: t = 45 fF x 1 V / I
proc madeup {pt i} {
    set zero [lrepeat 200 0.0]
    set sw [dict create pt $pt dv 0.005 widths {0.42 2.00} i [list [lrepeat 200 $i] [lrepeat 200 $i]] \
        fixed [lrepeat 200 45e-15] ja $zero jp $zero jw $zero means {}]
    list $pt $sw
}

test sizer-6.7 {the worst point is the longest time, before or after the shorter ones} -body {
    set dev {type pfet_01v8 w 1.00 l 0.15 nf 1}
    set slow [madeup {sf -40 1.08} 20e-6]
    set fast [madeup {ss 125 1.08} 40e-6]
    set middle [madeup {fs 27 1.2} 30e-6]
    set out {}
    foreach order [list [list $slow $fast $middle] [list $fast $middle $slow] [list $middle $slow $fast]] {
        lassign [::ashground::size::worst $order $dev] t pt
        lappend out $pt [format %.4g [expr {1e9 * $t}]]
    }
    set out
} -result {{sf -40 1.08} 2.25 {sf -40 1.08} 2.25 {sf -40 1.08} 2.25}

test sizer-6.2 {just met and just missed: each part meets its time at its worst point, a finger 0.01 um narrower misses it there} -body {
    set out {}
    foreach part {precharge write_driver} {
        set dev [dict get $::sizes1 $part]
        set narrower [dict replace $dev w [format %.2f [expr {[dict get $dev w] - 0.01}]]]
        lassign $::worst1($part) t pt
        lassign [::ashground::size::worst $::swings1($part) $narrower] tn ptn
        lappend out [expr {$t <= 1e-9}] [expr {$tn > 1e-9}] [expr {$pt eq $ptn}] [expr {$pt ne {ss 125 1.08}}]
    }
    set out
} -result {1 1 1 1 1 1 1 1}

# The worst time of one finger of 2.00 um, with the other parts as sized, set as time_ns: met by that finger,
# and 0.1 % less needs a second one
test sizer-6.3 {around the finger rule: one finger of 2.00 um just meets a time, 0.1 % less takes two} -body {
    set out {}
    foreach part {precharge write_driver} {
        set t [lindex [::ashground::size::worst $::swings1($part) [dict replace [dict get $::sizes1 $part] nf 1 w 2.00]] 0]
        set a [::ashground::size::sizepart [timed $part [expr {1.000001e9 * $t}]] $::sizes1 $part]
        set b [::ashground::size::sizepart [timed $part [expr {0.999e9 * $t}]] $::sizes1 $part]
        lappend out [dict get $a dev nf] [dict get $a dev w] [dict get $b dev nf] [expr {[dict get $b t] <= 0.999 * $t}]
    }
    set out
} -result {1 2.00 2 1 1 2.00 2 1}

test sizer-6.4 {one finger suffices for a slow part, a fast one needs several of at most 2.00 um, the least is 0.42 um} -body {
    set slow [lindex [::ashground::size::periphery [timed write_driver 5.0]] 0]
    set fast [lindex [::ashground::size::periphery [timed write_driver 0.4]] 0]
    set least [lindex [::ashground::size::periphery [timed write_driver 100.0]] 0]
    list [dict get $slow write_driver nf] [expr {[dict get $fast write_driver nf] >= 3}] \
        [expr {[dict get $fast write_driver w] <= 2.00 && [dict get $fast write_driver w] > 1.0}] \
        [dict get $least write_driver nf] [dict get $least write_driver w]
} -result {1 1 1 1 0.42}

# A made-up swing: a constant capacitance C and a current I_on above V_dsat, I_on (2x - x^2) below it
# (x = V / V_dsat), from 1.08 V to 50 mV. The closed form
#   t = C / I_on [(V_DD - V_dsat) + V_dsat / 2 ln(2 V_dsat / dV - 1)]
# gives 45 fF / 40 uA x [0.58 + 0.25 ln 19] = 1.4806 ns at V_dsat 0.5 V.
test sizer-6.5 {the integral against the closed form on a made-up swing (0.5 %)} -body {
    set zero [lrepeat 200 0.0]
    set i {}
    for {set k 0} {$k < 200} {incr k} {
        set v [expr {0.05 + ($k + 0.5) * 1.03 / 200.0}]
        set x [expr {min($v / 0.5, 1.0)}]
        lappend i [expr {40e-6 * (2 * $x - $x * $x)}]
    }
    set sw [dict create dv [expr {1.03 / 200.0}] widths {0.42 2.00} i [list $i $i] fixed [lrepeat 200 45e-15] \
        ja $zero jp $zero jw $zero means {}]
    set t [::ashground::size::swingtime $sw {type pfet_01v8 w 1.00 l 0.15 nf 1}]
    set closed [expr {45e-15 / 40e-6 * (0.58 + 0.25 * log(19.0))}]
    list [format %.4g $closed] [expr {abs($t / $closed - 1) < 0.005}]
} -result {1.481e-09 1}

# The node of the write driver's stack by bisection of the kit's currents (60 halvings), against the
# solver of the sizer and against its tables, which start each step's search at the last step's node
test sizer-6.8 {the write driver's stack current: the solver and its tables against a bisection (1 ppm); half the upper current shows} -body {
    set fits [::ashground::size::load_fits]
    set drive [::ashground::size::load_drive]
    set out {}
    foreach {process temp vg w} {fs 125 1.08 1.00 sf -40 1.2 0.42 ss 27 1.08 2.00} {
        set p [::ashground::kit::get $fits nfet_01v8 0.15 2.00 $process $temp]
        set d [::ashground::kit::get $drive nfet_01v8 0.15 $w $process $temp "kit drive"]
        set sw [::ashground::size::swing $::spec1 $::sizes1 write_driver [list $process $temp $vg]]
        set column [::ashground::size::column $sw [lsearch [dict get $sw widths] $w]]
        set volts [lindex [::ashground::size::steps write_driver $vg] 3]
        foreach k {0 57 199} {
            set vds [lindex $volts $k]
            foreach scale {1.0 0.5} {
                set lo 0.0; set hi $vds
                for {set n 0} {$n < 60} {incr n} {
                    set m [expr {($lo + $hi) / 2.0}]
                    set upper [expr {$scale * [::ashground::kit::idrain $p $d [expr {$vg - $m}] [expr {$vds - $m}] $m]}]
                    if {$upper > [::ashground::kit::idrain $p $d $vg $m 0.0]} { set lo $m } else { set hi $m }
                }
                set want [::ashground::kit::idrain $p $d $vg $lo 0.0]
                lappend out [expr {abs([::ashground::size::istack $p $d $vg $vds] / $want - 1) < 1e-6}] \
                    [expr {abs([lindex $column $k] / $want - 1) < 1e-6}]
            }
        }
    }
    set out
} -result [lrepeat 9 1 1 0 0]

test sizer-6.6 {a missing or garbled lines.tcl, or a fixture without caps, drive or a point, fails naming it} -body {
    set out {}
    lappend out [catch {::ashground::size::wiring [dict replace $::spec1 name nosuch]} m] [string match {*views/netlist/nosuch/lines.tcl*} $m]
    set keep $::ashground::edp::root
    set root [makeDirectory garbled]
    file mkdir [file join $root views netlist tile16x16]
    set f [file join $root views netlist tile16x16 lines.tcl]
    set ::ashground::edp::root $root
    foreach text {"dict create bl 2.9e-14 bl_max 3.1e-14x bl_count 16" "dict create blb 1.9e-14 blb_max 2e-14" "file delete x"} {
        set fh [open $f w]; puts $fh $text; close $fh
        lappend out [catch {::ashground::size::periphery $::spec1} m] [string match "*bitline wiring '$f'*" $m]
    }
    set fh [open $f w]; puts $fh "dict create bl 2.86e-14 bl_count 16 blb 2.82e-14 blb_count 16"; close $fh
    lappend out [catch {::ashground::size::wiring $::spec1} m] [string equal $m "size: bitline wiring '$f': no key bl_max (make lines)"]
    set ::ashground::edp::root $keep

    set whole [::ashground::spec::read $::ashground::size::fixture]
    set keepfix $::ashground::size::fixture
    set cases [list nocaps [dict remove $whole caps] nodrive [dict remove $whole drive] \
        nopoint [dict replace $whole caps [dict remove [dict get $whole caps] {pfet_01v8 0.15 2.00 ss 125}]] \
        nocold [dict replace $whole drive [dict remove [dict get $whole drive] {nfet_01v8 0.15 1.00 sf -40}]]]
    foreach {name d} $cases {
        set ::ashground::size::fixture [makeFile "dict create $d" $name.tcl]
        set ::ashground::size::caps ""; set ::ashground::size::drive ""
        lappend out [catch {::ashground::size::periphery $::spec1} m$name]
    }
    set ::ashground::size::fixture $keepfix
    set ::ashground::size::caps ""; set ::ashground::size::drive ""
    lappend out [string match "*nocaps.tcl': no key caps*" $mnocaps] [string match "*nodrive.tcl': no key drive*" $mnodrive] \
        [string match "kit capacitance: no point pfet_01v8 L 0.15 um W 2.00 um ss 125 C" $mnopoint] \
        [string match "kit drive: no point nfet_01v8 L 0.15 um W 1.00 um sf -40 C" $mnocold]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

# A direct transient of both bitlines of a column in ngspice, with the sized parts and the devices the
# equations load the bitline with: 16 access drains, the equaliser (off), the precharge or the write driver
# (off), the sense amplifier's input gates (drain, source and body at 0, as in the capacitance decks) and the
# longest bitline's wiring. One bitline is precharged from 0 V, the other written from VDDA.
proc column {spec sizes tag bl pre wen din} {
    set l {}
    lappend l {*}[::ashground::netlist::stack_devices pre$tag precharge $sizes VDDA $bl $pre VDDA]
    lappend l {*}[::ashground::netlist::stack_devices eq$tag equaliser $sizes VDDA $bl VDDA VDDA]
    lappend l {*}[::ashground::netlist::stack_devices wu$tag write_driver $sizes mid$tag $bl $wen 0]
    lappend l {*}[::ashground::netlist::stack_devices wl$tag write_driver $sizes 0 mid$tag $din 0]
    set g [::ag::bitcell::geometry $spec]
    set ma1 [lindex [::ashground::netlist::bitcell_devices $spec $g "" BL BLB WL VDD VX VSS Q QB] 0]
    for {set r 0} {$r < 16} {incr r} { lappend l [string map [list "Xma1 BL WL Q VSS" "Xa${tag}_$r $bl 0 0 0"] $ma1] }
    set in [dict get $sizes sense_amp input]
    for {set k 0} {$k < [dict get $in nf]} {incr k} {
        lappend l "Xsa${tag}_$k 0 $bl 0 0 sky130_fd_pr__[dict get $in type] w=[dict get $in w] l=[dict get $in l] ad=0 pd=0 as=0 ps=0"
    }
    lappend l "Cw$tag $bl 0 [::ashground::size::wiring $spec]"
}

# The column at the point pt {process temp VDDA}: dict tpre twrite (s). The bitlines start from an operating
# point with their initial voltages held (no uic), because uic leaves the devices' charge out of step with
# their nodes: with uic a written bitline with 9 x 1.84 um of precharge drains rose from 1.08 to 1.33 V in its
# first 30 ps, and the write took 1.244 ns instead of 0.968 ns (fs, 125 C).
proc simulate {pt} {
    lassign $pt process temp vdda
    set d [list "* bitlines of one column at [::ashground::size::pointname $pt]: precharge of BLP from 0 V, write of BLW from VDDA" \
        ".lib \"[dict get $::spec1 model]\" $process" ".temp $temp" "VDDA VDDA 0 $vdda"]
    lappend d {*}[column $::spec1 $::sizes1 p blp 0 0 0] {*}[column $::spec1 $::sizes1 w blw VDDA VDDA VDDA]
    lappend d ".ic v(blp)=0 v(blw)=$vdda" ".tran 1p 4n" \
        ".meas tran tpre when v(blp)=[expr {$vdda - 0.05}] rise=1" ".meas tran twrite when v(blw)=[expr {0.1 * $vdda}] fall=1" ".end"
    set dir [::ashground::kit::rundeck [file join [makeDirectory column_[join $pt _]] run] [join $d \n]]
    exec {*}[::ashground::kit::ngcmd $dir]
    set f [open [file join $dir ngspice.log] r]; set log [read $f]; close $f
    set out [dict create]
    foreach name {tpre twrite} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> sim]} { error "no $name in the column's ngspice.log at $pt" }
        dict set out $name $sim
    }
    return $out
}

# The equation's time of a part at one point against the column's, and twice the equation (10 %)
proc against {pt part sim} {
    set sw [lindex [lsearch -inline -index 0 $::swings1($part) $pt] 1]
    set t [::ashground::size::swingtime $sw [dict get $::sizes1 $part]]
    puts [format "%s at %s: equation %.4g ns, column %.4g ns" $part [::ashground::size::pointname $pt] [expr {1e9 * $t}] \
        [expr {1e9 * $sim}]]
    list [expr {abs($sim / $t - 1) < 0.10}] [expr {abs($sim / (2 * $t) - 1) < 0.10}]
}

test sizer-7.1 {both equations against a transient of the column's bitlines in ngspice at ss, 125 C, 1.08 V (10 %)} -body {
    set sim [simulate {ss 125 1.08}]
    concat [against {ss 125 1.08} precharge [dict get $sim tpre]] [against {ss 125 1.08} write_driver [dict get $sim twrite]]
} -result {1 0 1 0}

test sizer-7.2 {each part's equation against the column in ngspice at its worst point, sf -40 C and fs 125 C at 1.08 V (10 %)} -body {
    set pre [lindex $::worst1(precharge) 1]
    set write [lindex $::worst1(write_driver) 1]
    list $pre [against $pre precharge [dict get [simulate $pre] tpre]] \
        $write [against $write write_driver [dict get [simulate $write] twrite]]
} -result {{sf -40 1.08} {1 0} {fs 125 1.08} {1 0}}

finish
