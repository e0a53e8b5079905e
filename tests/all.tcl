set dir [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach file [lsort [glob -directory $dir *.test]] {
    set name [file tail $file]
    set sum ""
    set fd [open |[list [info nameofexecutable] $file -verbose {body error skip} 2>@1] r]
    while {[gets $fd line] >= 0} {
        puts $line
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> t p s f]} {
            set sum [list $t $p $s $f]
        }
    }
    set crashed [catch {close $fd} msg]
    if {$sum eq ""} {
        puts "$name: no tcltest summary (file error or crash: $msg): counted as 1 failed"
        incr failed
        continue
    }
    lassign $sum t p s f
    incr passed $p
    incr failed $f
    if {$s} {
        puts "$name: $s skipped: counted as failed (a check that can't run fails)"
        incr failed $s
    }
    if {$crashed} {
        puts "$name: exited with an error ($msg): counted as 1 failed"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
