namespace eval ::qcrit {
    variable vxgnd 0.40                 ;# cell ground, held by a source in every deck (DR-7)
    variable dts {1e-12 200e-12 300e-12}
    variable cases {symmetric onesided}
    variable t0 100e-12                 ;# noise starts
    variable segments 20                ;# pieces of the noise ramp
    variable span 4.0                   ;# bracket: model C_n / span to model C_n x span
    variable precision 0.01             ;# last bracket's ratio, less 1
    variable held 0.02                  ;# V: Q and QB at t0 within this of their .ic values
    variable resolved 0.5               ;# a decision counts once |v(q) - v(qb)| is this part of VDD - V_XGND
    variable first 1.0                  ;# first look at a decision, regeneration time constants after the noise
    variable extension 1.0              ;# each further look, time constants later
    # At ff 125 C, 1.2 V both nodes are first charged back up to V_M, so a decision 0.3 % from the
    # threshold resolved only about 8 time constants after the noise; 15 extensions leave room for that.
    variable extensions 15              ;# looks after the first before the search ends at the threshold
    # The step follows tau because the pull-up study's cold corners have tau up to 0.8 ms. Steps of tau / 2000
    # moved one search in six by one step of the search (0.54 %) at ss -40 C 1.08 V and at the study's sf
    # -40 C 1.2 V, for 1.7 times the CPU time at ss -40 C.
    variable stepping 500               ;# largest step of a decision run, tau over this
    variable sweep 1e-3                 ;# V: Q and QB moved this far each side of V_M for the conductances
    variable ramp 1e-12                 ;# C_m: Q ramped to the ground in this time
    # Q's net charges through its wiring with a time constant of about 3 ps, so the current is integrated
    # for 50 ps after the ramp. A 5 ps tail read C_m about half.
    variable tail 50e-12
    variable before 10e-12              ;# C_m: current read again this long before the end
    variable lib [file join [file dirname [file dirname [file normalize [info script]]]] lib]
}

source [file join [file dirname [file normalize [info script]]] session.tcl]
::session::bind qcrit {parse finite get check spiceinit batch start ask stop}
interp alias {} ::qcrit::ports {} ::session::ports qcrit ag_bitcell

# the cell in hold: WL low, bitlines at vdd, ground on node vx
interp alias {} ::qcrit::instance {} ::session::instance qcrit ag_bitcell \
    {BL vdd BLB vdd WL 0 VDD vdd VXGND vx VSS 0}

# LOG PARSING

# C_m (F) from the log of the C_m run: the charge drawn from Q while it was ramped from vdd to the ground,
# less the pull-up's DC current (i_end) over the same time, over the swing. The current a little before the
# end must already be that DC current, or part of the charge is still to come.
proc ::qcrit::cm {text vdd} {
    variable vxgnd
    variable ramp
    variable tail
    variable before
    check $text
    set m [parse $text]
    foreach name {q_drawn i_end i_before} { set $name [get $m $name] }
    set q [expr {$q_drawn - $i_end * ($tail + $ramp / 2.0)}]
    if {!($q > 0)} { error [format "qcrit: no charge drawn from Q (%.4g C)" $q] }
    if {abs($i_before - $i_end) * $before > 1e-3 * $q} {
        error [format "qcrit: Q still charging at the end of the C_m run (%.4g A, then %.4g A)" $i_before $i_end]
    }
    expr {$q / ($vdd - $vxgnd)}
}

# C_qqb (F), the coupling of Q into the held QB, from the same run: the charge that QB's source takes in while
# Q falls, less its DC current, over the swing. QB's source sinks it, so the integral is negative.
proc ::qcrit::cc {text vdd} {
    variable vxgnd
    variable ramp
    variable tail
    check $text
    set m [parse $text]
    foreach name {q_coupled iqb_end} { set $name [get $m $name] }
    set q [expr {-($q_coupled - $iqb_end * ($tail + $ramp / 2.0))}]
    if {!($q >= 0)} { error [format "qcrit: QB gave charge to the falling Q (%.4g C), not the reverse" $q] }
    expr {$q / ($vdd - $vxgnd)}
}

# One look at a decision -> dict dq (V) and state: flipped (v(q) < v(qb)) or kept once |dq| has reached
# resolved x (VDD - V_XGND), open before. The cell must still hold its .ic state just before the noise (vq0,
# vqb0).
proc ::qcrit::decision {text vdd} {
    variable vxgnd
    variable held
    variable resolved
    check $text
    set m [parse $text]
    foreach name {vq0 vqb0 vq vqb} { set $name [get $m $name] }
    if {abs($vq0 - $vdd) > $held || abs($vqb0 - $vxgnd) > $held} {
        error [format "qcrit: the cell lost its state before the noise (Q %.4g V, QB %.4g V)" $vq0 $vqb0]
    }
    set dq [expr {$vq - $vqb}]
    if {abs($dq) < $resolved * ($vdd - $vxgnd)} {
        set state open
    } elseif {$dq < 0} {
        set state flipped
    } else {
        set state kept
    }
    dict create dq $dq state $state
}

# V_M (V) from the log of the metastable run, Q tied to QB
proc ::qcrit::metastable {text vdd} {
    variable vxgnd
    check $text
    set vm [get [parse $text] vm]
    if {!($vm > $vxgnd && $vm < $vdd)} { error [format "qcrit: metastable point %.4g V is not between the ground and VDD" $vm] }
    return $vm
}

# Small-signal conductances (S) at the metastable point from the log of the conductance run: dict of gqq
# (di_Q / dV_Q), gqb (di_Q / dV_QB), gbq and gbb, i_Q and i_QB being the currents that the cell drives into
# Q and QB
proc ::qcrit::conductances {text} {
    check $text
    set m [parse $text]
    set g [dict create]
    foreach name {gqq gqb gbq gbb} { dict set g $name [get $m $name] }
    return $g
}

# Regeneration time constant (s): the cell linearised at V_M grows as exp(t / tau), where 1 / tau is the
# positive root of det(G - s C) = 0 with G the conductances and C = [cm + cn, -cc; -cc, cm + cnb].
proc ::qcrit::tau {g cm cc cn cnb} {
    dict with g {}
    set ca [expr {$cm + $cn}]
    set cb [expr {$cm + $cnb}]
    set a [expr {$ca * $cb - $cc * $cc}]
    set b [expr {-($gqq * $cb + $gbb * $ca + $cc * ($gqb + $gbq))}]
    set c [expr {$gqq * $gbb - $gqb * $gbq}]
    set d [expr {$b * $b - 4.0 * $a * $c}]
    if {!($a > 0) || !($c < 0)} {
        error [format "qcrit: the cell does not regenerate at V_M (gqq %.4g, gqb %.4g, gbq %.4g, gbb %.4g S)" $gqq $gqb $gbq $gbb]
    }
    expr {2.0 * $a / (sqrt($d) - $b)}
}

# SEARCH

# bisections that take a bracket of this ratio down to 1 + precision
proc ::qcrit::steps {ratio precision} {
    expr {int(ceil(log(log($ratio) / log(1.0 + $precision)) / log(2.0)))}
}

# C_n between lo and hi, where {*}$decide C returns 1 for a flipped cell, 0 for a kept one, or unresolved.
# Both ends are decided first: the low end must keep and the high end flip. Then a fixed count of bisections
# in log C, and the geometric mean of the last bracket. A middle decision still unresolved after its
# extensions lies at the threshold within the step, so the search ends there with that C. Returns dict cn
# and unresolved (0 or 1).
proc ::qcrit::search {decide lo hi steps} {
    if {!($lo > 0 && $hi > $lo)} { error "qcrit: bracket '$lo' to '$hi' is not 0 < low < high" }
    set ends [format "%.4g fF and %.4g fF" [expr {1e15 * $lo}] [expr {1e15 * $hi}]]
    set low [{*}$decide $lo]
    set high [{*}$decide $hi]
    if {$low ni {0 1 unresolved} || $high ni {0 1 unresolved}} {
        error "qcrit: a decision gave '$low' and '$high', not 0, 1 or unresolved"
    }
    if {$low eq "unresolved" || $high eq "unresolved"} { error "qcrit: no bracket, an end is unresolved ($ends)" }
    if {$low && $high} { error "qcrit: no bracket, both ends flipped ($ends)" }
    if {!$low && !$high} { error "qcrit: no bracket, both ends kept ($ends)" }
    if {$low} { error "qcrit: no bracket, the low end flipped and the high end kept ($ends)" }
    for {set i 0} {$i < $steps} {incr i} {
        set mid [expr {sqrt($lo * $hi)}]
        set flipped [{*}$decide $mid]
        if {$flipped eq "unresolved"} { return [dict create cn $mid unresolved 1] }
        if {$flipped ni {0 1}} { error "qcrit: a decision gave '$flipped', not 0, 1 or unresolved" }
        if {$flipped} { set hi $mid } else { set lo $mid }
    }
    dict create cn [expr {sqrt($lo * $hi)}] unresolved 0
}

# One search from the model's C_n in results, which gets the simulated C_n back, or why there is none
proc ::qcrit::attempt {results dt case decide steps} {
    variable span
    set c [dict get $results $dt $case model]
    if {[catch {search $decide [expr {$c / $span}] [expr {$c * $span}] $steps} found]} {
        dict set results $dt $case why $found
    } else {
        dict set results $dt $case sim [dict get $found cn]
        dict set results $dt $case unresolved [dict get $found unresolved]
    }
    return $results
}

# FIGURES

proc ::qcrit::error_pct {model sim} {
    expr {100.0 * ($model - $sim) / $sim}
}

# the least of symmetric / one-sided over a list of {symmetric onesided} pairs
proc ::qcrit::least_ratio {pairs} {
    if {![llength $pairs]} { error "qcrit: no pairs for the ratio" }
    set least ""
    foreach pair $pairs {
        lassign $pair symmetric onesided
        set r [expr {double($symmetric) / $onesided}]
        if {$least eq "" || $r < $least} { set least $r }
    }
    return $least
}

# The lines printed for signoff, and 1 when every figure could be given. results: dict dt -> case -> dict
# of sim and model (F), tau (s) and unresolved, or why. A search with no result prints no figure for its case
# and dt, only why. A search that ended at the threshold prints its figures and a line that says so.
proc ::qcrit::report {results cm qm} {
    variable dts
    variable cases
    variable first
    variable extension
    variable extensions
    set lines {}
    set ok 1
    set pairs {}
    set open 0
    foreach dt [lsort -real $dts] {
        set ps [format %g [expr {1e12 * $dt}]]
        set pair {}
        foreach case $cases {
            set r {}
            if {[dict exists $results $dt $case]} { set r [dict get $results $dt $case] }
            if {[dict exists $r tau]} { lappend lines [format "tau_%s_ns = %.4g" $case [expr {1e9 * [dict get $r tau]}]] }
            if {![dict exists $r sim] || ![dict exists $r model]} {
                set why [expr {[dict exists $r why] ? [dict get $r why] : "not run"}]
                lappend lines "qcrit: $case at $ps ps has no figure: [string map {\n { }} [regsub {^qcrit: } $why {}]]"
                set ok 0
                continue
            }
            set sim [dict get $r sim]
            set model [dict get $r model]
            lappend lines [format "cn_%s_sim_ff = %.4g" $case [expr {1e15 * $sim}]]
            lappend lines [format "cn_%s_model_ff = %.4g" $case [expr {1e15 * $model}]]
            lappend lines [format "cn_%s_error = %.4g" $case [error_pct $model $sim]]
            if {[dict exists $r unresolved] && [dict get $r unresolved]} {
                lappend lines [format "qcrit: %s at %s ps ended at the threshold, %.4g fF still unresolved %g time constants after the noise" \
                    $case $ps [expr {1e15 * $sim}] [expr {$first + $extensions * $extension}]]
                incr open
            }
            lappend pair $sim
        }
        if {[llength $pair] == 2} { lappend pairs $pair }
    }
    if {[llength $pairs] == [llength $dts]} {
        lappend lines [format "symmetric_over_onesided = %.4g" [least_ratio $pairs]]
    } else {
        lappend lines "qcrit: symmetric over one-sided withheld, a search gave no C_n"
    }
    if {$qm ne ""} {
        lappend lines [format "qm_fc = %.4g" [expr {1e15 * $qm}]]
    } else {
        lappend lines "qcrit: the model gave no Q_m at 1 ps"
        set ok 0
    }
    lappend lines [format "cm_ff = %.4g" [expr {1e15 * $cm}]]
    lappend lines "searches_unresolved = $open"
    list [join $lines \n] $ok
}

# DECKS

proc ::qcrit::head {title header netlist ports} {
    variable vxgnd
    join [list $title ".include \"$header\"" ".include \"$netlist\"" [instance $ports] \
        "Vdd vdd 0 {vdd}" "Vx vx 0 $vxgnd"] \n
}

# Q forced from vdd to the ground in ramp, QB held at the ground
proc ::qcrit::cm_deck {header netlist ports} {
    variable vxgnd
    variable t0
    variable ramp
    variable tail
    variable before
    set end [expr {$t0 + $ramp + $tail}]
    set lines [list [head "qcrit: capacitance of the storage node" $header $netlist $ports] \
        [format "Vq xdut.q 0 pwl(0 {vdd} %g {vdd} %g %g)" $t0 [expr {$t0 + $ramp}] $vxgnd] \
        "Vqb xdut.qb 0 $vxgnd" \
        [format ".tran 0.1p %g" $end] \
        [format ".meas tran q_drawn integ i(Vq) from=%g to=%g" $t0 $end] \
        [format ".meas tran i_end find i(Vq) at=%g" $end] \
        [format ".meas tran i_before find i(Vq) at=%g" [expr {$end - $before}]] \
        [format ".meas tran q_coupled integ i(Vqb) from=%g to=%g" $t0 $end] \
        [format ".meas tran iqb_end find i(Vqb) at=%g" $end] \
        .end]
    join $lines \n
}

# Q tied to QB, so that the operating point is the metastable one
proc ::qcrit::metastable_deck {header netlist ports} {
    join [list [head "qcrit: metastable point" $header $netlist $ports] "Vtie xdut.q xdut.qb 0" \
        .control op "let vm = v(xdut.q)" "print vm" .endc .end] \n
}

# Q and QB held at V_M by sources, each moved by sweep either side in turn
proc ::qcrit::conductance_deck {header netlist ports vm} {
    variable sweep
    set lines [list [head "qcrit: conductances at the metastable point" $header $netlist $ports] \
        [format "Vfq xdut.q 0 %.6f" $vm] [format "Vfqb xdut.qb 0 %.6f" $vm] .control]
    set span [format "%.6f %.6f %.6f" [expr {$vm - $sweep}] [expr {$vm + $sweep}] $sweep]
    foreach {source by} {Vfq q Vfqb b} {
        lappend lines "dc $source $span"
        foreach {name current} [list gq$by vfq gb$by vfqb] {
            lappend lines [format "let %s = (i(%s)\[2\] - i(%s)\[0\]) / %.6e" $name $current $current [expr {2.0 * $sweep}]] \
                "print $name"
        }
    }
    lappend lines .endc .end
    join $lines \n
}

# Noise falling from vdd to 0 over dt into Q through cn (and, symmetric, cn from QB to ground). Each corner
# of the ramp is a breakpoint, and 20 pieces keep the step short while the noise falls. With a plain ramp
# and a 100 ps step, C_n at 300 ps read 0.8 % low at ss, -40 C, 1.08 V.
proc ::qcrit::flip_deck {header netlist ports case} {
    variable vxgnd
    variable t0
    variable segments
    set wave [list 0 {{vdd}} {{t0}} {{vdd}}]
    for {set k 1} {$k <= $segments} {incr k} {
        set f [expr {double($k) / $segments}]
        lappend wave [format "{t0+dt*%g}" $f] [format "{vdd*%g}" [expr {1.0 - $f}]]
    }
    set lines [list [head "qcrit: flipping capacitance, $case" $header $netlist $ports] \
        [format ".param cn=10f dt=1p t0=%g" $t0] \
        "Vnz nz 0 pwl([join $wave])" \
        "Cn nz xdut.q {cn}"]
    if {$case eq "symmetric"} { lappend lines "Cq xdut.qb 0 {cn}" }
    lappend lines ".ic v(xdut.q)={vdd} v(xdut.qb)=$vxgnd" .end
    join $lines \n
}

# NGSPICE

# One decision: the noise of dt into Q through cn, then a look at v(q) - v(qb) first x tau after the noise
# and after each extension. The run stops at each look and resumes for the next one. Returns 1 flipped,
# 0 kept, or unresolved when the last look is still open; every look goes to the record. A run left paused
# at a resolved look is dropped by the next decision's reset, and delete all clears its stop.
proc ::qcrit::decide {session record case vdd dt tau cn} {
    variable t0
    variable first
    variable extension
    variable extensions
    variable stepping
    set end [expr {$t0 + $dt}]
    set step [expr {$tau / $stepping}]
    set last [expr {$end + ($first + $extensions * $extension) * $tau}]
    set commands [list "alterparam dt=[format %.6e $dt]" "alterparam cn=[format %.6e $cn]" reset]
    for {set k 0} {$k <= $extensions} {incr k} {
        set at [expr {$end + ($first + $k * $extension) * $tau}]
        lappend commands "delete all" [format "stop when time > %.6e" $at]
        if {$k == 0} {
            lappend commands [format "tran 10p %.6e 0 %.6e" [expr {$last + 2 * $step}] $step]
        } else {
            lappend commands resume
        }
        lappend commands [format "meas tran vq0 find v(xdut.q) at=%.6e" $t0] \
            [format "meas tran vqb0 find v(xdut.qb) at=%.6e" $t0] \
            [format "meas tran vq find v(xdut.q) at=%.6e" $at] \
            [format "meas tran vqb find v(xdut.qb) at=%.6e" $at]
        set d [decision [ask $session [join $commands \n]] $vdd]
        set state [dict get $d state]
        if {$state eq "open"} { set state [expr {$k < $extensions ? "extended" : "unresolved"}] }
        puts $record [format "%s %g %.6e %.4e %.4e %+.4f %s" $case $dt $cn $tau [expr {$at - $end}] [dict get $d dq] $state]
        switch $state {
            kept { return 0 }
            flipped { return 1 }
            unresolved { return unresolved }
        }
        set commands {}
    }
}

# Each search's regeneration time constant, with the model's C_n, from the conductances at V_M
proc ::qcrit::regeneration {results header netlist ports vdd cm cc} {
    variable dts
    variable cases
    write metastable.sp [metastable_deck $header $netlist $ports]
    set vm [metastable [batch metastable.sp metastable.log] $vdd]
    write conductance.sp [conductance_deck $header $netlist $ports $vm]
    set g [conductances [batch conductance.sp conductance.log]]
    foreach dt $dts {
        foreach case $cases {
            if {![dict exists $results $dt $case model]} continue
            set c [dict get $results $dt $case model]
            dict set results $dt $case tau [tau $g $cm $cc $c [expr {$case eq "symmetric" ? $c : 0.0}]]
        }
    }
    return $results
}

# RUN

proc ::qcrit::write {path text} {
    set f [open $path w]
    puts $f $text
    close $f
}

proc ::qcrit::main {} {
    variable dts
    variable cases
    variable span
    variable precision
    variable lib
    foreach name {SIGNOFF_DIR SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} { error "qcrit: $name is not set" }
    }
    set dir [file normalize $::env(SIGNOFF_DIR)]
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    # the model reads the pull-up from the netlist after the cd below
    set ::env(SIGNOFF_NETLIST) $netlist
    set process $::env(SIGNOFF_PROCESS)
    set temp $::env(SIGNOFF_TEMP)
    set vdd $::env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || !($vdd > 0.4)} { error "qcrit: SIGNOFF_VDD '$vdd' is not a supply over the ground" }
    foreach path [list $header $netlist] {
        if {![file readable $path]} { error "qcrit: can't read $path" }
    }
    if {![file isdirectory $dir]} { error "qcrit: no folder $dir" }

    lappend ::auto_path $lib
    package require ashground
    if {[info commands ::ashground::stability::model] eq ""} {
        error "qcrit: package ashground has no ::ashground::stability::model"
    }

    set f [open $netlist]
    set ports [ports [read $f]]
    close $f
    cd $dir
    spiceinit $dir
    set ::env(SPICE_USERINIT_DIR) $dir
    set ::env(OMP_NUM_THREADS) 1

    # storage node capacitance
    write cm.sp [cm_deck $header $netlist $ports]
    set cmlog [batch cm.sp cm.log]
    set cm [cm $cmlog $vdd]
    set cc [cc $cmlog $vdd]

    # model brackets
    set results [dict create]
    set qm ""
    foreach dt $dts {
        foreach case $cases {
            if {[catch {
                set m [::ashground::stability::model $process $temp $vdd $dt $case $cm $cc]
                dict get $m cn
            } c]} {
                dict set results $dt $case why "the model failed: $c"
                continue
            }
            if {![finite $c] || !($c > 0)} {
                dict set results $dt $case why "the model gave C_n '$c'"
                continue
            }
            dict set results $dt $case model $c
            if {$dt == 1e-12 && $case eq "symmetric" && [dict exists $m qm] && [finite [dict get $m qm]]} {
                set qm [dict get $m qm]
            }
        }
    }

    # regeneration time constants
    set results [regeneration $results $header $netlist $ports $vdd $cm $cc]

    # searches, one ngspice session a case
    set steps [steps [expr {$span * $span}] $precision]
    set record [open decisions.txt w]
    puts $record "case dt cn tau after dq decision"
    foreach case $cases {
        write flip_$case.sp [flip_deck $header $netlist $ports $case]
        if {[catch {start flip_$case.sp flip_$case.log} session]} {
            foreach dt $dts { dict set results $dt $case [dict create why $session] }
            continue
        }
        foreach dt $dts {
            if {![dict exists $results $dt $case model]} continue
            set tau [dict get $results $dt $case tau]
            set results [attempt $results $dt $case [list ::qcrit::decide $session $record $case $vdd $dt $tau] $steps]
        }
        if {[catch {stop $session} msg]} {
            foreach dt $dts { dict set results $dt $case [dict create why $msg] }
        }
    }
    close $record

    lassign [report $results $cm $qm] text ok
    puts $text
    puts [format "cqqb_ff = %.4g" [expr {$cc * 1e15}]]
    return $ok
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::qcrit::main} ok]} {
        if {[string match qcrit:* $ok]} {
            puts $ok
        } else {
            puts "qcrit: $ok"
            puts stderr $::errorInfo
        }
        exit 1
    }
    if {!$ok} { exit 1 }
}
