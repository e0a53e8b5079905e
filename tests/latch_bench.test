source [file join [file dirname [file normalize [info script]]] testlib.tcl]

# The latch bench's deck as committed, run by ngspice on the schematic at tt 27 C: the good latch, one whose
# hold is cut (D's NAND takes VDDP for DB), and one with its output inverted (two inverters).
set ::spec [::ashground::spec::load $::defaultspec]
set ::sizes [::ashground::size::sizes $::spec]

proc bench_run {name edit} {
    set d [makeDirectory latch_$name]
    set cell [::ashground::netlist::output_latch $::spec $::sizes]
    set new [string map $edit $cell]
    if {$edit ne {} && $new eq $cell} { error "bench_run $name: the edit changed nothing" }
    set f [open [file join $d cell.spice] w]; puts -nonewline $f $new; close $f
    set f [open [file join $::repo benches tile16x16 latch.sp]]; set deck [read $f]; close $f
    set vdd [dict get $::spec vdd]
    set deck [string map [list "{vdd}" $vdd ".control" ".lib [dict get $::spec model] tt\n.include cell.spice\n.temp 27\n.control"] $deck]
    set f [open [file join $d run.sp] w]; puts -nonewline $f $deck; close $f
    set f [open [file join $d .spiceinit] w]; puts $f "set num_threads=1\nset ngbehavior=hsa"; close $f
    set here [pwd]
    cd $d
    catch {exec env OMP_NUM_THREADS=1 ngspice -b run.sp 2>@1} log
    cd $here
    if {![regexp -line {^latch_errors = (\S+)} $log -> n]} { return [list none [string range $log end-300 end]] }
    return $n
}

test latch-bench-1 {the drawn latch's schematic: no sample wrong} -body {
    bench_run good {}
} -result 0

test latch-bench-2 {a latch without its hold (D's NAND sees VDDP for DB) loses the set state when OUTN returns high} -body {
    set n [bench_run nohold {{Xd_db_p D DB VDDP} {Xd_db_p D VDDP VDDP} {Xd_db_n STACK_D DB VSS} {Xd_db_n STACK_D VDDP VSS}}]
    expr {$n >= 1}
} -result 1

test latch-bench-3 {an inverted output puts every sample on the wrong side} -body {
    bench_run inverted {{Xout_n DOUT DB VSS} {Xout_n DOUT D VSS} {Xout_p DOUT DB VDDP} {Xout_p DOUT D VDDP}}
} -result 3

finish
