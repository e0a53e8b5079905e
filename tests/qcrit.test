source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $::repo benches qcrit.tcl]

proc near {x want rel} { expr {abs($x - $want) <= $rel * abs($want)} }

# a cell that flips above a fixed C_n; every call is counted
proc threshold {limit cn} {
    incr ::calls
    expr {$cn > $limit}
}
proc always {value cn} { incr ::calls; return $value }

# models of 30 fF at every dt and case, each searched with its own decision (default: flips above 37.5 fF)
proc searched {args} {
    set results [dict create]
    foreach dt $::qcrit::dts {
        foreach case $::qcrit::cases {
            dict set results $dt $case model 30e-15
            set decide [list threshold 37.5e-15]
            if {[dict exists $args "$dt $case"]} { set decide [dict get $args "$dt $case"] }
            set results [::qcrit::attempt $results $dt $case $decide 9]
        }
    }
    return $results
}
proc figures {lines name} {
    set values {}
    foreach line [split $lines \n] {
        if {[regexp "^$name = (\\S+)$" $line -> v]} { lappend values $v }
    }
    return $values
}

# SEARCH

test qcrit-steps-1 {a bracket of 16 x comes down to 1 % in 9 bisections, not 8} -body {
    list [::qcrit::steps 16 0.01] [expr {pow(16, 1.0 / 2**9) <= 1.01}] [expr {pow(16, 1.0 / 2**8) <= 1.01}]
} -result {9 1 0}

test qcrit-search-1 {flips above 37.5 fF, bracket 7.5 to 120 fF from a model of 30 fF: 37.5 fF within 1 %, 11 decisions} -body {
    set ::calls 0
    set c [::qcrit::search [list threshold 37.5e-15] 7.5e-15 120e-15 9]
    list [near $c 37.5e-15 0.01] $::calls
} -result {1 11}

test qcrit-search-2 {a threshold near the low end of the bracket is found as well} -body {
    near [::qcrit::search [list threshold 8e-15] 7.5e-15 120e-15 9] 8e-15 0.01
} -result 1

test qcrit-bracket-1 {both ends flipped: no C_n, and the search stops after the two ends} -body {
    set ::calls 0
    list [catch {::qcrit::search [list always 1] 7.5e-15 120e-15 9} msg] [string match {*both ends flipped*} $msg] $::calls
} -result {1 1 2}

test qcrit-bracket-2 {both ends kept: no C_n} -body {
    list [catch {::qcrit::search [list always 0] 7.5e-15 120e-15 9} msg] [string match {*both ends kept*} $msg]
} -result {1 1}

test qcrit-bracket-3 {low end flipped and high end kept: no C_n} -body {
    list [catch {::qcrit::search {apply {{cn} { expr {$cn < 30e-15} }}} 7.5e-15 120e-15 9} msg] \
        [string match {*low end flipped*} $msg]
} -result {1 1}

test qcrit-bracket-4 {a decision that is not 0 or 1 fails the search} -body {
    catch {::qcrit::search [list always maybe] 7.5e-15 120e-15 9}
} -result 1

test qcrit-bracket-5 {a failing decision fails the search} -body {
    ::qcrit::search {apply {{cn} { error "qcrit: ngspice printed no 'vq'" }}} 7.5e-15 120e-15 9
} -returnCodes error -result {qcrit: ngspice printed no 'vq'}

# REPORT

test qcrit-report-1 {all searches found: three figures for each case and dt, then the ratio, Q_m and C_m} -body {
    lassign [::qcrit::report [searched] 12.1e-15 9.7e-15] lines ok
    list $ok [llength [figures $lines cn_symmetric_sim_ff]] [llength [figures $lines cn_onesided_error]] \
        [near [lindex [figures $lines cn_onesided_sim_ff] 0] 37.5 0.01] [figures $lines symmetric_over_onesided] \
        [figures $lines qm_fc] [figures $lines cm_ff]
} -result {1 3 3 1 1 9.7 12.1}

foreach {name value word} {flipped 1 flipped kept 0 kept} {
    test qcrit-report-bracket-$name "both ends $name at 200 ps, symmetric: no symmetric figure there, no ratio, failed" -body {
        lassign [::qcrit::report [searched "200e-12 symmetric" [list always $value]] 12.1e-15 9.7e-15] lines ok
        list $ok [llength [figures $lines cn_symmetric_sim_ff]] [llength [figures $lines cn_symmetric_model_ff]] \
            [llength [figures $lines cn_symmetric_error]] [llength [figures $lines cn_onesided_error]] \
            [regexp -line "^qcrit: symmetric at 200 ps has no figure: .*both ends $word" $lines] \
            [llength [figures $lines symmetric_over_onesided]]
    } -result {0 2 2 2 3 1 0}
}

test qcrit-report-2 {no line other than the figures is in "name = number" form} -body {
    lassign [::qcrit::report [searched "1e-12 onesided" [list always 1]] 12.1e-15 9.7e-15] lines ok
    set names {}
    foreach line [split $lines \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=} $line -> n]} { lappend names $n }
    }
    lsort -unique $names
} -result {cm_ff cn_onesided_error cn_onesided_model_ff cn_onesided_sim_ff cn_symmetric_error cn_symmetric_model_ff cn_symmetric_sim_ff qm_fc}

test qcrit-report-3 {no Q_m from the model: the other figures stand, failed} -body {
    lassign [::qcrit::report [searched] 12.1e-15 ""] lines ok
    list $ok [llength [figures $lines qm_fc]] [llength [figures $lines cn_symmetric_error]]
} -result {0 0 3}

test qcrit-ratio-1 {the least ratio over dt, least first and least last} -body {
    list [::qcrit::least_ratio {{30 20} {25 20} {36 24}}] [::qcrit::least_ratio {{36 24} {30 20} {25 20}}]
} -result {1.25 1.25}

test qcrit-ratio-2 {the least ratio in the report, at 1 ps and then at 300 ps} -body {
    set r {}
    foreach low {1e-12 300e-12} {
        set args {}
        foreach dt $::qcrit::dts {
            lappend args "$dt onesided" [list threshold [expr {$dt == $low ? 36e-15 : 30e-15}]]
        }
        lappend r [figures [lindex [::qcrit::report [searched {*}$args] 12.1e-15 9.7e-15] 0] symmetric_over_onesided]
    }
    list [near [lindex $r 0] [expr {37.5 / 36}] 0.012] [near [lindex $r 1] [expr {37.5 / 36}] 0.012]
} -result {1 1}

# model = 1.2001 x sim is 20.01 % off, past the +/- 20 % rows; 0.7999 x sim is -20.01 %
test qcrit-error-1 {symmetric and one-sided errors just past 20 %, each with both signs} -body {
    set r {}
    foreach {fs fo} {1.2001 0.7999 0.7999 1.2001} {
        set results [dict create]
        foreach dt $::qcrit::dts {
            dict set results $dt symmetric [dict create sim 30e-15 model [expr {$fs * 30e-15}]]
            dict set results $dt onesided [dict create sim 20e-15 model [expr {$fo * 20e-15}]]
        }
        set lines [lindex [::qcrit::report $results 12.1e-15 9.7e-15] 0]
        lappend r [figures $lines cn_symmetric_error] [figures $lines cn_onesided_error]
    }
    set r
} -result {{20.01 20.01 20.01} {-20.01 -20.01 -20.01} {-20.01 -20.01 -20.01} {20.01 20.01 20.01}}

# C_M LOG

# by hand: 10 fC on the node, 7.3 uA DC over the 50 ps tail and half the 1 ps ramp; 10 fC / 0.8 V = 12.5 fF
proc cmlog {args} {
    set m [dict create q_drawn [expr {10e-15 + 7.3e-6 * 50.5e-12}] i_end 7.3e-6 i_before 7.3e-6]
    foreach {k v} $args { if {$v eq "-unset"} { dict unset m $k } else { dict set m $k $v } }
    set l {"Circuit: qcrit: capacitance of the storage node" "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"}
    dict for {k v} $m { lappend l [format "%-20s=  %s from=  1.00000e-10 to=  1.51000e-10" $k $v] }
    join $l \n
}

test qcrit-cm-1 {C_m from the charge less the DC current, by hand 12.5 fF} -body {
    near [::qcrit::cm [cmlog] 1.2] 12.5e-15 1e-9
} -result 1

test qcrit-cm-2 {a missing measure fails with its name} -body {
    ::qcrit::cm [cmlog q_drawn -unset] 1.2
} -returnCodes error -match glob -result {*q_drawn*}

test qcrit-cm-3 {a garbled measure fails with its name} -body {
    list [catch {::qcrit::cm [cmlog i_end nan] 1.2} a] [string match {*i_end*garbled*} $a] \
        [catch {::qcrit::cm [cmlog i_before 7.3e-6x] 1.2} b] [string match {*i_before*garbled*} $b]
} -result {1 1 1 1}

test qcrit-cm-4 {a measure that ngspice reports failed fails the run} -body {
    ::qcrit::cm "[cmlog q_drawn -unset]\nmeas tran q_drawn integ i(Vq) from=1e-10 to=1.51e-10 failed!" 1.2
} -returnCodes error -match glob -result {*failed!*}

test qcrit-cm-5 {a measure printed twice fails} -body {
    ::qcrit::cm "[cmlog]\ni_end = 7.4e-06" 1.2
} -returnCodes error -match glob -result {*i_end*twice*}

test qcrit-cm-6 {Q still charging 10 ps before the end fails} -body {
    ::qcrit::cm [cmlog i_before 1.8e-5] 1.2
} -returnCodes error -match glob -result {*still charging*}

test qcrit-cm-7 {an empty log fails} -body {
    ::qcrit::cm "" 1.2
} -returnCodes error -match glob -result {*printed no*}

# DECISION OUTPUT

# the output of one decision as ngspice's pipe mode prints it
proc decisionlog {args} {
    set m [dict create vq0 1.2 vqb0 0.4 vq 1.199 vqb 0.401]
    foreach {k v} $args { if {$v eq "-unset"} { dict unset m $k } else { dict set m $k $v } }
    set l {"ngspice 3 -> tran 10p 2.0011e-07 0 2e-10" "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
        "No. of Data Rows : 2087"}
    dict for {k v} $m { lappend l "ngspice 4 -> meas tran $k find v(xdut.q) at=1e-10" [format "%-20s=  %s" $k $v] }
    join $l \n
}

test qcrit-decision-1 {kept and flipped by the sign of v(q) - v(qb)} -body {
    list [dict get [::qcrit::decision [decisionlog] 1.2] flipped] \
        [dict get [::qcrit::decision [decisionlog vq 0.40 vqb 1.19] 1.2] flipped] \
        [dict get [::qcrit::decision [decisionlog vq 0.6 vqb 0.59] 1.2] flipped] \
        [dict get [::qcrit::decision [decisionlog vq 0.59 vqb 0.6] 1.2] flipped]
} -result {0 1 0 1}

test qcrit-decision-2 {a missing value fails with its name} -body {
    list [catch {::qcrit::decision [decisionlog vq -unset] 1.2} a] [string match *'vq'* $a] \
        [catch {::qcrit::decision [decisionlog vqb0 -unset] 1.2} b] [string match *'vqb0'* $b]
} -result {1 1 1 1}

test qcrit-decision-3 {a garbled value fails with its name} -body {
    ::qcrit::decision [decisionlog vqb nan] 1.2
} -returnCodes error -match glob -result {*vqb*garbled*}

test qcrit-decision-4 {an ngspice error fails the decision, even with values printed} -body {
    list [catch {::qcrit::decision "[decisionlog]\nError: measure  vq  find(AT) : out of interval" 1.2} a] \
        [string match {*out of interval*} $a] \
        [catch {::qcrit::decision "doAnalyses: TRAN:  Timestep too small\n[decisionlog]" 1.2}]
} -result {1 1 1}

test qcrit-decision-5 {a cell that lost its state before the noise fails} -body {
    list [catch {::qcrit::decision [decisionlog vq0 0.9] 1.2} a] [string match {*lost its state*} $a] \
        [catch {::qcrit::decision [decisionlog vqb0 0.7] 1.2}]
} -result {1 1 1}

test qcrit-decision-6 {no output at all fails} -body {
    ::qcrit::decision "" 1.2
} -returnCodes error -match glob -result {*printed no*}

# SESSION

# a stand-in for ngspice in pipe mode: echoes the marks, answers the measures with VQ and VQB, and ends
# after DIE lines when DIE is set
set fake [makeFile {
n=0
while IFS= read -r line; do
    n=$((n + 1))
    if [ -n "$DIE" ] && [ $n -gt "$DIE" ]; then exit 0; fi
    case "$line" in
        "echo "*) echo "${line#echo }" ;;
        "meas tran vq0 "*) echo "vq0                 =  1.200000e+00" ;;
        "meas tran vqb0 "*) echo "vqb0                =  4.000010e-01" ;;
        "meas tran vq "*) echo "vq                  =  $VQ" ;;
        "meas tran vqb "*) echo "vqb                 =  $VQB" ;;
        quit) exit ${QUIT:-0} ;;
    esac
done
} fake_ngspice.sh]

proc session {args} {
    set log [makeFile {} fake.log]
    set channel [open |[list env {*}$args sh $::fake 2>@1] r+]
    fconfigure $channel -buffering line
    dict create channel $channel log [open $log w] path $log
}

test qcrit-session-1 {a decision through a session: kept, then flipped, each written to the record} -body {
    set rec [makeFile {} decisions.txt]
    set r {}
    foreach {vq vqb} {1.199 0.401 0.401 1.199} {
        set s [session VQ=$vq VQB=$vqb]
        set f [open $rec a]
        lappend r [::qcrit::decide $s $f onesided 1.2 1e-12 30e-15]
        close $f
        ::qcrit::stop $s
    }
    set f [open $rec]; set text [read $f]; close $f
    list $r [regexp -all -line {^onesided 1e-12 3\.000000e-14 [-+]0\.7980 [01]$} $text]
} -result {{0 1} 2}

test qcrit-session-2 {ngspice ending in the middle of a decision fails it} -body {
    set s [session VQ=1.199 VQB=0.401 DIE=2]
    set r [catch {::qcrit::decide $s [open /dev/null w] symmetric 1.2 1e-12 30e-15} msg]
    catch {::qcrit::stop $s}
    list $r [string match {*ended before*} $msg]
} -result {1 1}

test qcrit-session-3 {a value ngspice garbled fails the decision} -body {
    set s [session VQ=1.199 VQB=nan]
    set r [catch {::qcrit::decide $s [open /dev/null w] symmetric 1.2 1e-12 30e-15} msg]
    ::qcrit::stop $s
    list $r [string match {*vqb*garbled*} $msg]
} -result {1 1}

test qcrit-session-4 {ngspice leaving with an error at the end fails} -body {
    set s [session VQ=1.199 VQB=0.401 QUIT=3]
    ::qcrit::decide $s [open /dev/null w] symmetric 1.2 1e-12 30e-15
    ::qcrit::stop $s
} -returnCodes error -match glob -result {*ngspice ended with*}

# DECKS

set cell {* ag_bitcell, extracted by Magic
.subckt ag_bitcell VSS WL BL
+ BLB VXGND VDD
X0 VDD__label5xt3 qb q VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends ag_bitcell}

test qcrit-deck-1 {ports in the .subckt line's order, continuation included, wired by name} -body {
    set p [::qcrit::ports $cell]
    list $p [::qcrit::instance $p]
} -result {{VSS WL BL BLB VXGND VDD} {Xdut 0 0 vdd vdd vx vdd ag_bitcell}}

test qcrit-deck-2 {no ag_bitcell, or a port not known, fails} -body {
    list [catch {::qcrit::ports ".subckt other A B\n.ends"} a] [string match {*no .subckt ag_bitcell*} $a] \
        [catch {::qcrit::instance {BL BLB WL VDD VXGND VSS VPB}} b] [string match {*VPB*} $b] \
        [catch {::qcrit::instance {BL BLB WL VDD VSS}} c] [string match {*VXGND*} $c]
} -result {1 1 1 1 1 1}

test qcrit-deck-3 {title first, header and netlist included, Cq only in the symmetric case, .ic without uic} -body {
    set p {BL BLB WL VDD VXGND VSS}
    set s [::qcrit::flip_deck /h.spice /n.spice $p symmetric]
    set o [::qcrit::flip_deck /h.spice /n.spice $p onesided]
    list [string match qcrit:* [lindex [split $s \n] 0]] [regexp -line {^\.include "/h.spice"$} $s] \
        [regexp -line {^\.include "/n.spice"$} $s] [regexp -line {^Cq xdut.qb 0 \{cn\}$} $s] \
        [regexp -line {^Cq } $o] [regexp -line {^\.ic v\(xdut.q\)=\{vdd\} v\(xdut.qb\)=0.40$} $o] \
        [regexp -nocase {uic} $s] [regexp -all {\{t0\+dt\*} $o] [regexp {\{t0\+dt\*1\} \{vdd\*0\}\)} $o]
} -result {1 1 1 1 0 1 0 20 1}

# THE SCRIPT AS SIGNOFF RUNS IT

proc script {vars} {
    set here [pwd]
    cd $::repo
    set rc [catch {exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER {*}$vars tclsh [file join $::repo benches qcrit.tcl] 2>@1} out]
    cd $here
    list $rc $out
}

test qcrit-script-1 {a missing corner point variable stops the script} -body {
    set d [makeDirectory run1]
    lassign [script [list SIGNOFF_DIR=$d SIGNOFF_PROCESS=tt SIGNOFF_TEMP=27 SIGNOFF_VDD=1.2 \
        SIGNOFF_NETLIST=$d/cells.spice]] rc out
    list $rc [string match *SIGNOFF_HEADER* $out]
} -result {1 1}

test qcrit-script-2 {a missing header file stops the script, nothing printed as a figure} -body {
    set d [makeDirectory run2]
    makeFile $cell cells.spice $d
    lassign [script [list SIGNOFF_DIR=$d SIGNOFF_PROCESS=tt SIGNOFF_TEMP=27 SIGNOFF_VDD=1.2 \
        SIGNOFF_HEADER=$d/header.spice SIGNOFF_NETLIST=$d/cells.spice]] rc out
    list $rc [string match *header.spice* $out] [regexp -line {^\w+ = } $out]
} -result {1 1 0}

finish
