source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $::repo benches write_post.tcl]

# A run.log of a tile with 4 columns and 2 other pairs as benches/write.sp prints it. Defaults, by hand:
# VDD 1.2 V, VXGND0 10 mV, every row 0 cell written (high node 1.2 V, low node 10 mV), the raised pairs at
# 0.35 V keeping their data; t_write 0.5 and 0.6 ns, t_restore 0.9 and 0.8 ns.
proc mklog {args} {
    set m [dict create vdd_run 1.2 t_write_1 5e-10 t_write_2 6e-10 t_restore_1 9e-10 t_restore_2 8e-10 \
        write_window 3.15e-09 restore_window 1.9e-09]
    foreach k {1 2} {
        dict set m vx0_$k 0.01
        for {set c 0} {$c < 4} {incr c} {
            set want [expr {($k == 1) != ($c % 2 == 0)}]
            dict set m want${k}_c$c $want
            dict set m q${k}_c$c [expr {$want ? 1.2 : 0.01}]
            dict set m qb${k}_c$c [expr {$want ? 0.01 : 1.2}]
        }
        foreach p {1 2} {
            if {$k == 1} { dict set m stored_p$p [expr {$p % 2}] }
            dict set m vx${k}_p$p 0.35
            dict set m q${k}_p$p [expr {$p % 2 ? 1.2 : 0.35}]
            dict set m qb${k}_p$p [expr {$p % 2 ? 0.35 : 1.2}]
        }
    }
    foreach {k v} $args { if {$v eq "-unset"} { dict unset m $k } else { dict set m $k $v } }
    set l {"Circuit: * run at ss, 1.08 v, 125 c" "Using KLU as Direct Linear Solver"}
    dict for {k v} $m { lappend l [format "%-20s=  %s" $k $v] }
    join $l \n
}
proc figs {args} { ::write::figures [::standby::parse [mklog {*}$args]] }

test write-1 {every cell written: no error, the worse of the two writes and of the two precharges} -body {
    set f [figs]
    list [dict get $f write_errors] [format %.3g [dict get $f t_write]] [format %.3g [dict get $f t_restore]]
} -result {0 6e-10 9e-10}

test write-2 {report: figures by name in ns, in both orders of the two cycles} -body {
    set a [::write::report [figs]]
    set b [::write::report [figs t_write_1 7e-10 t_restore_2 1.1e-09]]
    list [regexp -line {^write_errors = 0$} $a] [regexp -line {^t_write_ns = 0\.6$} $a] \
        [regexp -line {^t_restore_ns = 0\.9$} $a] [regexp -line {^t_write_ns = 0\.7$} $b] \
        [regexp -line {^t_restore_ns = 1\.1$} $b]
} -result {1 1 1 1 1}

test write-3 {a cell that kept its old value counts an error, in either write, and is named} -body {
    set a [figs q1_c2 1.2 qb1_c2 0.01]
    set b [figs q2_c1 1.2 qb2_c1 0.01]
    list [dict get $a write_errors] [dict get $a lost] [dict get $b write_errors] [dict get $b lost] \
        [regexp {wrong after the write: r0c2@1} [::write::report $a]]
} -result {1 r0c2@1 1 r0c1@2 1}

test write-4 {the same cell wrong after both writes counts twice} -body {
    dict get [figs q1_c0 1.2 qb1_c0 0.01 q2_c0 0.01 qb2_c0 1.2] write_errors
} -result 2

# half swing over VXGND0 10 mV at 1.2 V: 0.595 V
test write-5 {a just-written cell at half swing: 0.60 V apart is kept, 0.59 V is an error, in both senses} -body {
    list [dict get [figs q1_c1 0.70 qb1_c1 0.10] write_errors] [dict get [figs q1_c1 0.69 qb1_c1 0.10] write_errors] \
        [dict get [figs q1_c0 0.10 qb1_c0 0.70] write_errors] [dict get [figs q1_c0 0.10 qb1_c0 0.69] write_errors]
} -result {0 1 0 1}

test write-12 {a crossing past its cycle's window withholds the time: 3.14 ns is taken, 3.16 ns is not} -body {
    set a [::write::report [figs t_write_1 3.14e-09]]
    set b [::write::report [figs t_write_1 3.16e-09]]
    set c [::write::report [figs t_restore_2 1.91e-09]]
    list [regexp -line {^t_write_ns = 3\.14$} $a] [regexp -line {^t_write_ns} $b] [regexp {past its cycle} $b] \
        [regexp -line {^t_restore_ns} $c] [regexp -line {^write_errors = 0$} $b]
} -result {1 0 1 0 1}

test write-13 {a missing window fails its time} -body {
    regexp {withheld: the run printed no 'restore_window'} [::write::report [figs restore_window -unset]]
} -result 1

# 0.49 V over VXGND0 0.1 V at 1.08 V
test write-6 {the half swing follows the run's VDD and VXGND0} -body {
    list [dict get [figs vdd_run 1.08 vx0_1 0.1 q1_c1 0.61 qb1_c1 0.11] write_errors] \
        [dict get [figs vdd_run 1.08 vx0_1 0.1 q1_c1 0.60 qb1_c1 0.13] write_errors]
} -result {0 1}

# pair 1 stores 1 on a 0.35 V ground: half swing 0.425 V
test write-7 {a probed cell of another pair that lost its data counts once, even when wrong at both read-outs} -body {
    list [dict get [figs q1_p1 0.7 qb1_p1 0.3] write_errors] [dict get [figs q1_p1 0.8 qb1_p1 0.35] write_errors] \
        [dict get [figs q1_p2 1.2 qb1_p2 0.35 q2_p2 1.2 qb2_p2 0.35] write_errors] \
        [dict get [figs q2_p2 1.2 qb2_p2 0.35] lost]
} -result {1 0 1 p2}

test write-8 {a missing measure withholds its figure with the reason, and write_errors is still printed} -body {
    set r [::write::report [figs t_write_2 -unset]]
    list [regexp -line {^write_errors = 0$} $r] [regexp -line {^t_write_ns} $r] \
        [regexp -line {^write: t_write_ns withheld: the run printed no 't_write_2'$} $r] [regexp -line {^t_restore_ns = 0\.9$} $r]
} -result {1 0 1 1}

test write-9 {a garbled or non-positive time withholds its figure, never a zero} -body {
    set a [::write::report [figs t_restore_1 nan]]
    set b [::write::report [figs t_restore_2 9e-10x]]
    set c [::write::report [figs t_write_1 0]]
    list [regexp -line {^t_restore_ns} $a] [regexp {t_restore_1.*garbled} $a] [regexp -line {^t_restore_ns} $b] \
        [regexp {t_restore_2.*garbled} $b] [regexp -line {^t_write_ns} $c] [regexp {withheld: 't_write_1' is 0 s} $c]
} -result {0 1 0 1 0 1}

test write-10 {a missing or garbled cell reading fails the run} -body {
    list [catch {figs qb2_c3 -unset} a] [string match *qb2_c3* $a] [catch {figs q1_p2 x} b] [string match *q1_p2*garbled* $b] \
        [catch {figs vdd_run -unset} c] [string match *vdd_run* $c]
} -result {1 1 1 1 1 1}

test write-11 {a wanted value other than 0 or 1 fails; no cell of row 0 fails} -body {
    list [catch {figs want2_c1 2} a] [string match *want2_c1* $a] \
        [catch {::write::figures [::standby::parse "vdd_run = 1.2"]} b] [string match *want1_c0* $b]
} -result {1 1 1 1}

proc post {d} {
    set here [pwd]
    cd $::repo
    set rc [catch {exec env SIGNOFF_DIR=$d tclsh [file join $::repo benches write_post.tcl] 2>@1} out]
    cd $here
    list $rc $out
}

test write-script-1 {the script reads SIGNOFF_DIR/run.log and prints the figures; a failed measure leaves rc 0} -body {
    set d [makeDirectory run1]
    makeFile "[mklog t_restore_2 -unset]\n meas tran t_restore_2 trig pre_mid val=0 fall=2 targ bl_far val=-0.05 rise=1 td=7.5n failed!" run.log $d
    lassign [post $d] rc out
    list $rc [regexp -line {^write_errors = 0$} $out] [regexp -line {^t_write_ns = 0\.6$} $out] [regexp -line {^t_restore_ns} $out]
} -result {0 1 1 0}

test write-script-2 {the script with no run.log exits non-zero} -body {
    set d [makeDirectory run2]
    lassign [post $d] rc out
    list $rc [string match *run.log* $out]
} -result {1 1}

# The test below needs `make` and signoff: the bench on the extracted tile at the slow corner's hot point.
test write-sim-1 {signoff sim of the write bench at ss, 125 C, 1.08 V: no write error, both times printed} -body {
    set out [file join $::testtmp sim]
    cd $::repo
    catch {exec signoff sim signoff/ashground.toml write --corner ss --at temp=125 --at vdd=1.08 --out $out -j 1 2>@1} msg
    set logs [glob -nocomplain -directory $out -type f spec/write/*/post.log]
    if {[llength $logs] != 1} { error "signoff sim left [llength $logs] post.log under $out: $msg" }
    set f [open [lindex $logs 0]]; set text [read $f]; close $f
    puts "write-sim-1: [string map {\n {; }} [string trim $text]]"
    list [regexp -line {^write_errors = 0$} $text] [regexp -line {^t_write_ns = [0-9.]+$} $text] \
        [regexp -line {^t_restore_ns = [0-9.]+$} $text]
} -result {1 1 1}

finish
