source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $::repo benches saoffset.tcl]

# kit headers of a mismatch sample and of a run without mismatch
set ::sampled "* models\n.param MC_MM_SWITCH=1\n.param vdd=1.2"
set ::nominal "* models\n.param MC_MM_SWITCH=0\n.param vdd=1.2"

# an amplifier whose OUTP ends high above a fixed input differential (V); every call is counted
proc threshold {offset d} {
    incr ::calls
    expr {$d > $offset}
}
proc always {value d} { incr ::calls; return $value }

# SEARCH

test saoffset-steps-1 {400 mV come down to 0.5 mV in 10 bisections, not 9} -body {
    list [::saoffset::steps 0.2 0.5e-3] [expr {0.4 / 2**10 <= 0.5e-3}] [expr {0.4 / 2**9 <= 0.5e-3}]
} -result {10 1 0}

test saoffset-search-1 {a decision that changes at +13.37 mV is found within 0.5 mV in 12 decisions} -body {
    set ::calls 0
    set d [::saoffset::search [list threshold 13.37e-3] -0.2 0.2 10]
    list [expr {abs($d - 13.37e-3) <= 0.5e-3}] [expr {abs($d - 13.37e-3) <= 0.4 / 2**11}] $::calls
} -result {1 1 12}

test saoffset-search-2 {a negative offset keeps its sign} -body {
    set d [::saoffset::search [list threshold -27.81e-3] -0.2 0.2 10]
    expr {abs($d + 27.81e-3) <= 0.5e-3}
} -result 1

test saoffset-search-3 {an offset of 150 mV, past the old 100 mV range, is measured and not clipped} -body {
    set d [::saoffset::search [list threshold 0.150] -0.2 0.2 10]
    list [expr {abs($d - 0.150) <= 0.5e-3}] [expr {abs($d) > 0.1}]
} -result {1 1}

test saoffset-bracket-1 {OUTP low at both ends: no offset, and nothing decided past the ends} -body {
    set ::calls 0
    list [catch {::saoffset::search [list always 0] -0.2 0.2 10} msg] [string match {*ended low at both ends*} $msg] $::calls
} -result {1 1 2}

test saoffset-bracket-2 {OUTP high at both ends: no offset} -body {
    set ::calls 0
    list [catch {::saoffset::search [list always 1] -0.2 0.2 10} msg] [string match {*ended high at both ends*} $msg] $::calls
} -result {1 1 2}

test saoffset-bracket-3 {OUTP high at the low end and low at the high end: no offset} -body {
    list [catch {::saoffset::search {apply {{d} { expr {$d < 0} }}} -0.2 0.2 10} msg] \
        [string match {*high at the low end and low at the high end*} $msg]
} -result {1 1}

test saoffset-bracket-4 {a decision that is not 0 or 1, or that fails, fails the search} -body {
    list [catch {::saoffset::search {apply {{d} { return 0.5 }}} -0.2 0.2 10}] \
        [catch {::saoffset::search {apply {{d} { if {$d > -0.1 && $d < 0.1} { error "saoffset: broke" }; expr {$d > 0} }}} -0.2 0.2 10} m] \
        $m
} -result {1 1 {saoffset: broke}}

test saoffset-bracket-5 {a bracket that is not low < high fails} -body {
    ::saoffset::search [list threshold 0] 0.2 -0.2 10
} -returnCodes error -match glob -result {*not low < high*}

# DECISION

proc log {vp0 vn0 vp vn} {
    format "vp0 = %s\nvn0 = %s\nvp                  =  %s\nvn                  =  %s" $vp0 $vn0 $vp $vn
}

test saoffset-decision-1 {the sign of v(OUTP) - v(OUTN) at the decision time} -body {
    lmap text [list [log 1.2 1.2 1.199 2e-5] [log 1.2 1.2 3e-5 1.2]] {
        set r [::saoffset::decision $text 1.2]
        list [dict get $r high] [format %.5f [dict get $r dv]]
    }
} -result {{1 1.19898} {0 -1.19997}}

test saoffset-decision-2 {a missing, garbled or doubled value fails with its name} -body {
    list [catch {::saoffset::decision "vp0 = 1.2\nvn0 = 1.2\nvp = 1.2" 1.2} m1] $m1 \
        [catch {::saoffset::decision [log 1.2 1.2 nan 0] 1.2} m2] $m2 \
        [catch {::saoffset::decision "[log 1.2 1.2 1.2 0]\nvn = 0" 1.2} m3] $m3
} -result {1 {saoffset: ngspice printed no 'vn'} 1 {saoffset: 'vp' is garbled: 'nan'} 1 {saoffset: 'vn' is twice: '0'}}

test saoffset-decision-3 {an ngspice error fails the decision, even with values printed} -body {
    ::saoffset::decision "[log 1.2 1.2 1.2 0]\nError: measure  vp  when(WHEN) : out of interval" 1.2
} -returnCodes error -match glob -result {*ngspice: Error*}

test saoffset-decision-4 {outputs not precharged, or not split by 0.8 VDD, cannot be decided} -body {
    list [catch {::saoffset::decision [log 1.10 1.2 1.2 0] 1.2} m1] [string match {*not precharged*} $m1] \
        [catch {::saoffset::decision [log 1.2 1.2 0.9 0.2] 1.2} m2] [string match {*not resolved*} $m2]
} -result {1 1 1 1}

test saoffset-decision-5 {no output at all fails} -body {
    ::saoffset::decision "" 1.2
} -returnCodes error -match glob -result {*printed no*}

# MISMATCH SWITCH

test saoffset-mismatch-1 {the header's MC_MM_SWITCH tells a mismatch sample from a run without} -body {
    list [::saoffset::mismatch $::sampled] [::saoffset::mismatch $::nominal] \
        [::saoffset::mismatch "* tt\n.PARAM mc_mm_switch = 0\n.param MC_PR_SWITCH=1"]
} -result {1 0 0}

test saoffset-mismatch-2 {a switch that is missing, set twice or not 0 or 1 fails} -body {
    list [catch {::saoffset::mismatch "* tt\n.param MC_PR_SWITCH=0"} a] $a \
        [catch {::saoffset::mismatch "$::nominal\n.param MC_MM_SWITCH=1"} b] $b \
        [catch {::saoffset::mismatch "* tt\n.param MC_MM_SWITCH=0.5"} c] $c
} -result {1 {saoffset: the header sets MC_MM_SWITCH 0 times, not once} 1 {saoffset: the header sets MC_MM_SWITCH 2 times, not once} 1 {saoffset: MC_MM_SWITCH is '0.5', not 0 or 1}}

# DECK

set cell {* ag_sense_amp, extracted
.subckt ag_sense_amp VSS SAE INP
+ INN OUTP OUTN VDD
X0 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3
.ends ag_sense_amp}

test saoffset-deck-1 {ports in the .subckt line's order, continuation included, wired by name} -body {
    set p [::saoffset::ports $cell]
    list $p [::saoffset::instance $p]
} -result {{VSS SAE INP INN OUTP OUTN VDD} {Xdut 0 sae inp inn outp outn vdd ag_sense_amp}}

test saoffset-deck-2 {no ag_sense_amp, or a port not known or missing, fails} -body {
    list [catch {::saoffset::ports ".subckt other A B\n.ends"} a] [string match {*no .subckt ag_sense_amp*} $a] \
        [catch {::saoffset::instance {INP INN SAE OUTP OUTN VDD VSS VPB}} b] [string match {*VPB*} $b] \
        [catch {::saoffset::instance {INP INN OUTP OUTN VDD VSS}} c] [string match {*SAE*} $c]
} -result {1 1 1 1 1 1}

test saoffset-deck-3 {title first, header and netlist included, inputs at VDD - 25 mV, SAE at 1 ns} -body {
    set s [::saoffset::deck /h.spice /n.spice {INP INN SAE OUTP OUTN VDD VSS} 1.2]
    list [string match saoffset:* [lindex [split $s \n] 0]] [regexp -line {^\.include "/h.spice"$} $s] \
        [regexp -line {^\.include "/n.spice"$} $s] [regexp -line {^Vinp inp 0 1.175000$} $s] \
        [regexp -line {^Vinn inn 0 1.175000$} $s] [regexp -line {^Vsae sae 0 pulse\(0 \{vdd\} 1e-09 } $s] \
        [lindex [split $s \n] end]
} -result {1 1 1 1 1 1 .end}

# THE SCRIPT AS SIGNOFF RUNS IT
# A stand-in for ngspice in pipe mode on PATH: OUTP ends high when INP - INN exceeds FAKE_OFFSET (V).
# FAKE_MODE garbles vp, leaves vp out, leaves the outputs unresolved, or ends after the first decision.

set bin [makeDirectory fakebin]
set fake [makeFile {
fconfigure stdout -buffering line
set vdd 1.2
set inp 0; set inn 0; set n 0
set mode [expr {[info exists env(FAKE_MODE)] ? $env(FAKE_MODE) : ""}]
puts "Circuit: saoffset stand-in"
while {[gets stdin line] >= 0} {
    if {[regexp {^alter vinp dc=(\S+)} $line -> v]} { set inp $v }
    if {[regexp {^alter vinn dc=(\S+)} $line -> v]} { set inn $v }
    if {[regexp {^meas tran (vp0|vn0) } $line -> name]} { puts "$name                 =  $vdd" }
    if {[regexp {^meas tran (vp|vn) } $line -> name]} {
        set up [expr {$inp - $inn > $env(FAKE_OFFSET)}]
        set v [expr {($name eq "vp") == $up ? $vdd : 0.0}]
        if {$mode eq "unresolved"} { set v 0.6 }
        if {$mode eq "garbled" && $name eq "vp"} { set v 1.2e+0x }
        if {!($mode eq "missing" && $name eq "vp")} { puts "$name                  =  $v" }
    }
    if {[string match "echo *" $line]} {
        if {$mode eq "die" && [incr n] > 1} { exit 0 }
        puts [string range $line 5 end]
    }
    if {$line eq "quit"} { exit 0 }
}
} fake_ngspice.tcl]
set f [open [file join $bin ngspice] w]
puts $f "#!/bin/sh\nexec tclsh $fake"
close $f
file attributes [file join $bin ngspice] -permissions 0755

# the bench in a fresh folder, with a mismatch header unless -header gives another
proc script {args} {
    set header $::sampled
    if {[lindex $args 0] eq "-header"} { set args [lassign $args - header] }
    set d [makeDirectory run[incr ::runs]]
    makeFile $header header.spice $d
    makeFile $::cell cells.spice $d
    set vars [list PATH=$::bin:$::env(PATH) SIGNOFF_DIR=$d SIGNOFF_HEADER=$d/header.spice SIGNOFF_NETLIST=$d/cells.spice \
        SIGNOFF_VDD=1.2 SIGNOFF_TEMP=27 SIGNOFF_PROCESS=tt SIGNOFF_CORNER=tt SIGNOFF_SEED=1 {*}$args]
    set here [pwd]
    cd $::repo
    set rc [catch {exec env -u FAKE_MODE {*}$vars tclsh [file join $::repo benches saoffset.tcl] 2>@1} out]
    cd $here
    list $rc $out
}
proc figures {text} { regexp -all -inline -line {^\w+ = \S+$} $text }

test saoffset-script-1 {an offset of +13.37 mV prints offset = within 0.5 mV and nothing else} -body {
    lassign [script FAKE_OFFSET=0.01337] rc out
    list $rc [regexp {^offset = (\S+)$} $out -> v] [expr {abs($v - 13.37) <= 0.5}]
} -result {0 1 1}

test saoffset-script-2 {-150 mV is measured, not clipped} -body {
    lassign [script FAKE_OFFSET=-0.150] rc out
    list $rc [regexp {^offset = (\S+)$} $out -> v] [expr {abs($v + 150) <= 0.5}]
} -result {0 1 1}

test saoffset-script-3 {an offset beyond the bracket, either side, fails and prints no figure} -body {
    lassign [script FAKE_OFFSET=0.25] rc1 out1
    lassign [script FAKE_OFFSET=-0.25] rc2 out2
    list $rc1 [figures $out1] [string match {*low at both ends*} $out1] $rc2 [figures $out2] [string match {*high at both ends*} $out2]
} -result {1 {} 1 1 {} 1}

test saoffset-script-4 {garbled, missing or unresolved outputs, or ngspice ending early, fail with no figure} -body {
    lmap mode {garbled missing unresolved die} {
        lassign [script FAKE_OFFSET=0.01 FAKE_MODE=$mode] rc out
        list $rc [figures $out]
    }
} -result {{1 {}} {1 {}} {1 {}} {1 {}}}

test saoffset-script-5 {every decision goes to the record: both ends, then 10 bisections} -body {
    lassign [script FAKE_OFFSET=0.01337] rc out
    set f [open [file join $::testtmp run$::runs decisions.txt]]
    set rows [lrange [split [string trim [read $f]] \n] 1 end]
    close $f
    list [llength $rows] [lindex $rows 0] [lindex $rows 1]
} -result {12 {-200.0000 -1.2000 0} {+200.0000 +1.2000 1}}

test saoffset-script-6 {a missing variable or netlist stops the script} -body {
    lassign [script SIGNOFF_HEADER=] rc1 out1
    lassign [script FAKE_OFFSET=0 SIGNOFF_NETLIST=/nonexistent/cells.spice] rc2 out2
    list $rc1 [string match *SIGNOFF_HEADER* $out1] $rc2 [string match {*can't read /nonexistent/cells.spice*} $out2]
} -result {1 1 1 1}

# THE SYSTEMATIC OFFSET
# Without mismatch the search runs 13 bisections (0.05 mV), so an offset 0.03 mV past the row's 1 mV reads
# past it and one 0.03 mV inside reads inside.

proc systematic {offset} {
    lassign [script -header $::nominal FAKE_OFFSET=$offset] rc out
    if {![regexp -line {^offset_systematic = (\S+)$} $out -> v]} { return [list $rc none] }
    list $rc [format %.2f $v]
}

test saoffset-systematic-1 {a run without mismatch prints offset and offset_systematic, the same value} -body {
    lassign [script -header $::nominal FAKE_OFFSET=0.00337] rc out
    list $rc [llength [figures $out]] [regexp -line {^offset = 3.3\d\d$} $out] [regexp -line {^offset_systematic = 3.3\d\d$} $out]
} -result {0 2 1 1}

test saoffset-systematic-2 {0.03 mV past 1 mV reads past it in both senses, 0.03 mV inside reads inside} -body {
    lmap offset {0.00103 -0.00103 0.00097 -0.00097} {
        lassign [systematic $offset] rc v
        list $rc [expr {abs($v) > 1}]
    }
} -result {{0 1} {0 1} {0 0} {0 0}}

test saoffset-systematic-3 {without mismatch both ends and 13 bisections are decided; with it, 10 and no systematic figure} -body {
    lassign [script -header $::nominal FAKE_OFFSET=0.0005] rc1 out1
    set f [open [file join $::testtmp run$::runs decisions.txt]]
    set n1 [expr {[llength [split [string trim [read $f]] \n]] - 1}]
    close $f
    lassign [script FAKE_OFFSET=0.0005] rc2 out2
    set f [open [file join $::testtmp run$::runs decisions.txt]]
    set n2 [expr {[llength [split [string trim [read $f]] \n]] - 1}]
    close $f
    list $rc1 $n1 $rc2 $n2 [regexp offset_systematic $out2]
} -result {0 15 0 12 0}

test saoffset-systematic-4 {a header without the switch, or a garbled or missing output, fails with no figure} -body {
    lassign [script -header "* models\n.param vdd=1.2" FAKE_OFFSET=0] rc1 out1
    lassign [script -header $::nominal FAKE_OFFSET=0 FAKE_MODE=garbled] rc2 out2
    lassign [script -header $::nominal FAKE_OFFSET=0 FAKE_MODE=missing] rc3 out3
    list $rc1 [figures $out1] [string match {*MC_MM_SWITCH 0 times*} $out1] $rc2 [figures $out2] $rc3 [figures $out3]
} -result {1 {} 1 1 {} 1 {}}

finish
