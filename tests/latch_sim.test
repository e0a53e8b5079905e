source [file join [file dirname [file normalize [info script]]] testlib.tcl]

# One ngspice transient of the output latch's schematic as the tool writes it, tt 27 C at the spec's VDD:
# OUTN low for 1 ns sets DOUT, both high hold it, OUTP low resets it, both high hold it again.
set ::spec [::ashground::spec::load $::defaultspec]
set ::sizes [::ashground::size::sizes $::spec]
set ::vdd [dict get $::spec vdd]

proc latch_run {} {
    set d [file join $::testtmp latch]
    file mkdir $d
    set f [open [file join $d ag_output_latch.spice] w]
    puts -nonewline $f [::ashground::netlist::output_latch $::spec $::sizes]
    close $f
    set v $::vdd
    set f [open [file join $d run.sp] w]
    puts $f [join [list \
        "* output latch: set, hold, reset, hold (schematic, tt 27 C)" \
        ".lib [dict get $::spec model] tt" \
        ".include ag_output_latch.spice" \
        ".temp 27" \
        "Vdd vddp 0 $v" \
        "Voutn outn 0 pwl(0 $v 1n $v 1.1n 0 2n 0 2.1n $v)" \
        "Voutp outp 0 pwl(0 $v 5n $v 5.1n 0 6n 0 6.1n $v)" \
        "Xdut outp outn dout vddp 0 ag_output_latch" \
        "Cload dout 0 5f" \
        ".tran 10p 9n" \
        ".control" "run" \
        "meas tran set find v(dout) at=1.9n" \
        "meas tran set_hold find v(dout) at=4.5n" \
        "meas tran reset find v(dout) at=5.9n" \
        "meas tran reset_hold find v(dout) at=8.5n" \
        ".endc" ".end"] \n]
    close $f
    set f [open [file join $d .spiceinit] w]; puts $f "set num_threads=1"; close $f
    set here [pwd]
    cd $d
    set rc [catch {exec env OMP_NUM_THREADS=1 ngspice -b run.sp 2>@1} log]
    cd $here
    set out [dict create rc $rc]
    foreach name {set set_hold reset reset_hold} {
        if {[regexp -line "^$name\\s+=\\s+(\\S+)" $log -> value]} { dict set out $name $value }
    }
    return $out
}

set ::latch [latch_run]

test latch-sim-1 {DOUT rises to VDD after OUTN was pulled low and stays there while both are high} -body {
    list [dict get $::latch rc] [expr {[dict get $::latch set] > 0.9 * $::vdd}] [expr {[dict get $::latch set_hold] > 0.9 * $::vdd}]
} -result {0 1 1}

test latch-sim-2 {DOUT falls to 0 after OUTP was pulled low and stays there while both are high} -body {
    list [expr {[dict get $::latch reset] < 0.1 * $::vdd}] [expr {[dict get $::latch reset_hold] < 0.1 * $::vdd}]
} -result {1 1}

finish
