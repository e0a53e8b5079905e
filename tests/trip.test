source [file join [file dirname [file normalize [info script]]] testlib.tcl]

# The tests below need `make` first, and signoff: the trip bench at tt, 27 C, 1.2 V on the extracted bit cell,
# then the same cell under a slow ramp of BL.

proc readfile {path} { set f [open $path]; set t [read $f]; close $f; return $t }
proc valueof {text name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> v] || ![string is double -strict $v]} {
        error "no number '$name' in the log"
    }
    return $v
}

proc simpoint {} {
    set out [file join $::testtmp sim]
    cd $::repo
    catch {exec signoff sim signoff/ashground.toml trip --corner tt --at temp=27 --at vdd=1.2 --out $out -j 1 2>@1} msg
    set decks [glob -nocomplain -directory $out -type f spec/trip/*/run.sp]
    if {[llength $decks] != 1} { error "signoff sim left [llength $decks] run.sp under $out: $msg" }
    return [file dirname [lindex $decks 0]]
}

# BL falls from VDD to 0 over 10 us from Q = 1 (.ic): at 1 us the crossing lagged the sweep by 7 mV, at
# 10 us by 1.4 mV, because the cell slows down near the end of the Q = 1 branch
proc rampdeck {run} {
    set deck [readfile [file join $run run.sp]]
    set a [string first ".control" $deck]; set b [string first ".endc" $deck]
    if {$a < 0 || $b < 0} { error "the trip deck has no control section" }
    set new [string map {"Vu u 0 1" "Vu u 0 pwl(0 1 10u 0)" ".nodeset " ".ic "} [string range $deck 0 [expr {$a - 1}]]]
    if {![string match "*pwl(0 1 10u 0)*" $new] || ![string match "*.ic v(xc.q)*" $new]} {
        error "the trip deck no longer has the source or the start the ramp replaces"
    }
    append new ".control\ntran 5n 10u 0 5n\nlet dq = v(xc.q) - v(xc.qb)\nlet bl_mv = 1000 * v(bl)\n" \
        "meas tran ramp_trip find bl_mv when dq=0 cross=1\n" [string range $deck $b end]
    set d [file join $::testtmp ramp]
    file mkdir $d
    file copy -force [file join $run cells.spice] $d
    set f [open [file join $d run.sp] w]; puts -nonewline $f $new; close $f
    set f [open [file join $d .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $f
    if {[catch {exec sh -c "cd $d && OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1"} msg]} { error "ngspice on the ramp: $msg" }
    readfile [file join $d run.log]
}

set ::fail [catch {
    set run [simpoint]
    set ::sweep [valueof [readfile [file join $run run.log]] trip_margin]
    set ::ramp [valueof [rampdeck $run] ramp_trip]
} ::msg]

test trip-1 {the sweep's trip point within 2 % of a slow ramp's, not twice or half of it, nor VDD less it} -body {
    if {$::fail} { error $::msg }
    puts [format "trip-1: DC sweep %.2f mV, 10 us ramp %.2f mV" $::sweep $::ramp]
    list [expr {abs($::sweep - $::ramp) <= 0.02 * $::ramp}] [expr {$::sweep > 0.04 * 1200}] \
        [expr {abs(1200.0 - $::sweep - $::ramp) > 0.1 * $::ramp}] [format "sweep %.2f, ramp %.2f mV" $::sweep $::ramp]
} -match glob -result {1 1 1 *}

finish
