set dir [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# listed misses: failing cases that stay in (tests/misses), reported apart
set misses {}
set f [open [file join $dir misses]]
foreach line [split [read $f] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name why]} { error "tests/misses: unparsed line '$line'" }
    dict set misses $name $why
}
close $f
set missed {}
set fixed {}
foreach file [lsort [glob -directory $dir *.test]] {
    set name [file tail $file]
    set sum ""
    set listed 0
    set ran {}
    set fd [open |[list [info nameofexecutable] $file -verbose {body error skip pass} 2>@1] r]
    while {[gets $fd line] >= 0} {
        puts $line
        if {[regexp {^==== (\S+) FAILED$} $line -> case] && [dict exists $misses $case] && $case ni $missed} {
            lappend missed $case
            incr listed
        }
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> case] && [dict exists $misses $case]} { lappend fixed $case }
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
    incr failed [expr {$f - $listed}]
    if {$s} {
        puts "$name: $s skipped: counted as failed (a check that can't run fails)"
        incr failed $s
    }
    if {$crashed} {
        puts "$name: exited with an error ($msg): counted as 1 failed"
        incr failed
    }
}
foreach case $missed { puts "listed miss: $case: [dict get $misses $case]" }
foreach case $fixed { puts "listed miss now passes: $case (remove it from tests/misses)" }
puts "$passed passed, $failed failed, [llength $missed] listed misses"
exit [expr {$failed > 0}]
