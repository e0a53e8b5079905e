source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $::repo benches standby_post.tcl]

# The tests below need `make` first, and signoff.

# one signoff sim run of the bench at the point; returns the run folder (run.sp, cells.spice)
proc simpoint {corner temp vdd} {
    set out [file join $::testtmp sim_$corner$temp]
    cd $::repo
    # signoff sim exits non-zero when a row is missed (standby_leakage_ratio is, DR-1): the run folder is
    # what counts, and its deck and log must be there
    catch {exec signoff sim signoff/ashground.toml standby --corner $corner --at temp=$temp --at vdd=$vdd --out $out -j 1 2>@1} msg
    set decks [glob -nocomplain -directory $out -type f */*/*/run.sp */*/run.sp */run.sp]
    if {[llength $decks] != 1} { error "signoff sim left [llength $decks] run.sp under $out: $msg" }
    if {![file exists [file join [file dirname [lindex $decks 0]] run.log]]} { error "signoff sim ran no deck: $msg" }
    return [file dirname [lindex $decks 0]]
}

# copy of the run folder with EDIT applied to run.sp (a list for string map); runs ngspice there in the
# background and returns {folder pid-channel}
proc variant {run name edit} {
    set d [file join $::testtmp $name]
    file mkdir $d
    file copy -force [file join $run cells.spice] $d
    set f [open [file join $run run.sp]]; set deck [read $f]; close $f
    set new [string map $edit $deck]
    if {$new eq $deck} { error "variant $name: the edit changed nothing" }
    set f [open [file join $d run.sp] w]; puts -nonewline $f $new; close $f
    set f [open [file join $d .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $f
    return $d
}
proc ngrun {dirs} {
    set chans {}
    foreach d $dirs { lappend chans [open "|sh -c {cd $d && OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1; echo \$?}" r] }
    set codes {}
    foreach c $chans { lappend codes [string trim [read $c]]; close $c }
    return $codes
}
proc logof {d} { set f [open [file join $d run.log]]; set t [read $f]; close $f; return $t }

# DR-2 and the ground's C at two cold points: ss, -40 C, 1.08 V, where the operating point has fallen to
# ngspice's transient fallback since the column periphery is in the tile (a listed miss, tests/misses), and
# sf, -40 C, 1.08 V, where it converges
foreach {id corner temp vdd} {1 ss -40 1.08 2 sf -40 1.08} {
    set run [simpoint $corner $temp $vdd]
    set g16 [variant $run g16_$corner {".option gmin=1e-18" ".option gmin=1e-16"}]
    set cstep [variant $run cstep_$corner [list "Vssa VSSA base 0" "Vssa VSSA base 0\nIinj 0 xdut.vxgnd0 pwl(0 0 3e-06 0 3.001e-06 1e-09)" \
        ".endc" "meas tran vstep0 find v(vx0) at=3e-06\n.endc"]]
    set codes [ngrun [list $g16 $cstep]]

    test standby-dr2-$id "DR-2 at $corner $temp C $vdd V: leak_ratio and every vxgnd move under 1 % between gmin 1e-18 (signoff's run) and 1e-16 S" -body {
        set fa [::standby::figures [::standby::parse [logof $run]]]
        set fb [::standby::figures [::standby::parse [logof $g16]]]
        set worst 0.0
        foreach x [concat [dict get $fa leak_ratio] [dict get $fa vxgnd]] y [concat [dict get $fb leak_ratio] [dict get $fb vxgnd]] {
            set worst [expr {max($worst, abs($y - $x) / abs($x))}]
        }
        puts [format "standby-dr2-$id: worst change %.3g %% (leak_ratio %.5g at 1e-18 S, %.5g at 1e-16 S)" [expr {100 * $worst}] [dict get $fa leak_ratio] [dict get $fb leak_ratio]]
        list $codes [dict get $fa settled] [dict get $fb settled] [expr {$worst < 0.01}] [format "worst %.3g %%" [expr {100 * $worst}]]
    } -match glob -result {{0 0} 1 1 1 *}

    test standby-cap-$id "C of one pair's ground from the switch charge within 25 % of a 1 nA step's dV/dt, $corner $temp C $vdd V" -body {
        set m [::standby::parse [logof $cstep]]
        # the step starts at 3 us (vstep0); vx0_r is 1 us later, before the supplies' frame moves: C = 1 nA * 1 us / dV
        set dv [expr {[::standby::get $m vx0_r] - [::standby::get $m vstep0]}]
        set c2 [expr {1e-9 * 1e-6 / $dv}]
        set c1 [dict get [::standby::figures [::standby::parse [logof $run]]] c_f]
        puts [format "standby-cap-$id: C from the switch charge %.1f fF, from the 1 nA step %.1f fF" [expr {$c1 * 1e15}] [expr {$c2 * 1e15}]]
        list [expr {$dv > 0}] [expr {abs($c1 - $c2) / $c2 < 0.25}] [format "switch %.1f fF, step %.1f fF" [expr {$c1 * 1e15}] [expr {$c2 * 1e15}]]
    } -match glob -result {1 1 *}
}

finish
