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

# as threshold, but unresolved within width (relative) of the limit
proc blurred {limit width cn} {
    incr ::calls
    if {abs($cn / $limit - 1.0) < $width} { return unresolved }
    expr {$cn > $limit}
}

test qcrit-search-1 {flips above 37.5 fF, bracket 7.5 to 120 fF from a model of 30 fF: 37.5 fF within 1 %, 11 decisions} -body {
    set ::calls 0
    set r [::qcrit::search [list threshold 37.5e-15] 7.5e-15 120e-15 9]
    list [near [dict get $r cn] 37.5e-15 0.01] [dict get $r unresolved] $::calls
} -result {1 0 11}

test qcrit-search-2 {a threshold near the low end of the bracket is found as well} -body {
    near [dict get [::qcrit::search [list threshold 8e-15] 7.5e-15 120e-15 9] cn] 8e-15 0.01
} -result 1

# middles 30, 60, 42.43, 35.68, 38.91, 37.26 (0.64 % off) and 38.07 fF decide; 37.66 fF (0.43 % off) does not
test qcrit-search-3 {a middle decision left unresolved ends the search there, with that C_n, after 10 decisions} -body {
    set ::calls 0
    set r [::qcrit::search [list blurred 37.5e-15 0.005] 7.5e-15 120e-15 9]
    list [near [dict get $r cn] 37.66e-15 0.001] [dict get $r unresolved] $::calls
} -result {1 1 10}

test qcrit-search-4 {an unresolved end is no bracket, the low end and the high end} -body {
    set r {}
    foreach limit {7.5e-15 120e-15} {
        set ::calls 0
        lappend r [catch {::qcrit::search [list blurred $limit 0.001] 7.5e-15 120e-15 9} msg] \
            [string match {*no bracket, an end is unresolved*} $msg] $::calls
    }
    set r
} -result {1 1 2 1 1 2}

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
} -result {cm_ff cn_onesided_error cn_onesided_model_ff cn_onesided_sim_ff cn_symmetric_error cn_symmetric_model_ff cn_symmetric_sim_ff qm_fc searches_unresolved}

test qcrit-report-4 {time constants printed in ns; a search ended at the threshold keeps its figures, says so and is counted} -body {
    set results [searched "200e-12 onesided" [list blurred 37.5e-15 0.005]]
    foreach dt $::qcrit::dts {
        dict set results $dt symmetric tau 1.2e-6
        dict set results $dt onesided tau 6.5e-7
    }
    lassign [::qcrit::report $results 12.1e-15 9.7e-15] lines ok
    list $ok [figures $lines tau_symmetric_ns] [figures $lines tau_onesided_ns] [llength [figures $lines cn_onesided_sim_ff]] \
        [regexp -all -line {^qcrit: onesided at 200 ps ended at the threshold, 37\.66 fF still unresolved 16 time constants after the noise$} $lines] \
        [figures $lines searches_unresolved] [llength [figures $lines symmetric_over_onesided]]
} -result {1 {1200 1200 1200} {650 650 650} 3 1 1 1}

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

# at 1.2 V a decision counts from |dq| = 0.40 V, at 1.08 V from 0.34 V
test qcrit-decision-1 {kept and flipped once |v(q) - v(qb)| reaches half of VDD - V_XGND, open just under it, both signs} -body {
    lmap {vq vqb} {1.2 0.79 0.79 1.2 1.0 0.61 0.61 1.0 0.8 0.4 0.4 0.8} {
        dict get [::qcrit::decision [decisionlog vq $vq vqb $vqb] 1.2] state
    }
} -result {kept flipped open open kept flipped}

test qcrit-decision-1b {the limit follows VDD: 0.35 V counts at 1.08 V and not at 1.2 V, 0.33 V at neither} -body {
    list [dict get [::qcrit::decision [decisionlog vq0 1.08 vq 0.75 vqb 0.40] 1.08] state] \
        [dict get [::qcrit::decision [decisionlog vq0 1.08 vq 0.40 vqb 0.75] 1.08] state] \
        [dict get [::qcrit::decision [decisionlog vq 0.75 vqb 0.40] 1.2] state] \
        [dict get [::qcrit::decision [decisionlog vq0 1.08 vq 0.73 vqb 0.40] 1.08] state] \
        [format %.2f [dict get [::qcrit::decision [decisionlog vq0 1.08 vq 0.40 vqb 0.73] 1.08] dq]]
} -result {kept flipped open open -0.33}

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

# METASTABLE POINT AND TIME CONSTANT

test qcrit-metastable-1 {V_M from the print of the tied run; missing, garbled or outside the ground and VDD fails} -body {
    set log "Circuit: qcrit: metastable point\nvm = 8.001873e-01"
    list [::qcrit::metastable $log 1.08] \
        [catch {::qcrit::metastable "Circuit: qcrit" 1.08} a] [string match {*'vm'*} $a] \
        [catch {::qcrit::metastable "vm = nan" 1.08} b] [string match {*vm*garbled*} $b] \
        [catch {::qcrit::metastable "vm = 3.9e-01" 1.08} c] [string match {*not between*} $c] \
        [catch {::qcrit::metastable "vm = 1.09" 1.08}]
} -result {8.001873e-01 1 1 1 1 1 1 1}

proc conductancelog {args} {
    set m [dict create gqq -1.40117e-09 gqb -3.36514e-08 gbq -3.36514e-08 gbb -1.40117e-09]
    foreach {k v} $args { if {$v eq "-unset"} { dict unset m $k } else { dict set m $k $v } }
    set l {"Circuit: qcrit: conductances at the metastable point"}
    dict for {k v} $m { lappend l "$k = $v" }
    join $l \n
}

test qcrit-conductances-1 {the four conductances; one missing or garbled fails with its name} -body {
    list [dict get [::qcrit::conductances [conductancelog]] gqb] \
        [catch {::qcrit::conductances [conductancelog gbq -unset]} a] [string match {*'gbq'*} $a] \
        [catch {::qcrit::conductances [conductancelog gqq -1.4e-09x]} b] [string match {*gqq*garbled*} $b]
} -result {-3.36514e-08 1 1 1 1}

# symmetric by hand: the difference of the nodes grows at (g_m - g_ds) / (C_m + C_n + C_qqb),
#   (3.36514e-8 - 1.40117e-9) / (10.13 + 23.5 + 3.58) fF = 3.22502e-8 / 37.21e-15 = 8.66708e5 /s, tau 1.15379 us
test qcrit-tau-1 {tau of the symmetric case by hand; twice the capacitance shows} -body {
    set g [::qcrit::conductances [conductancelog]]
    set t [::qcrit::tau $g 10.13e-15 3.58e-15 23.5e-15 23.5e-15]
    set t2 [::qcrit::tau $g 20.26e-15 3.58e-15 23.5e-15 23.5e-15]
    list [near $t 1.15379e-6 1e-5] [near $t2 1.15379e-6 0.25]
} -result {1 0}

# one-sided by hand, without coupling or g_ds: s^2 C_a C_b = g_m^2, so 1 / tau = 3e-8 / sqrt(40 x 10) fF
#   = 1.5e6 /s, tau 666.67 ns, with C_n on either node
test qcrit-tau-2 {tau of unequal nodes by hand, C_n on Q and on QB} -body {
    set g {gqq 0.0 gqb -3e-8 gbq -3e-8 gbb 0.0}
    list [near [::qcrit::tau $g 10e-15 0.0 30e-15 0.0] 666.67e-9 1e-5] [near [::qcrit::tau $g 10e-15 0.0 0.0 30e-15] 666.67e-9 1e-5]
} -result {1 1}

test qcrit-tau-3 {a cell whose pair gains less than its output conductance does not regenerate, and fails} -body {
    ::qcrit::tau {gqq -3e-8 gqb -1e-8 gbq -1e-8 gbb -3e-8} 10e-15 3e-15 20e-15 0.0
} -returnCodes error -match glob -result {*does not regenerate*}

# SESSION

# a stand-in for ngspice in pipe mode: echoes the marks and answers the measures of the n-th look at a
# decision with the n-th word of VQ and VQB (the last one once they run out); writes what it reads to INPUT,
# ends after DIE lines and garbles the vq of look GARBLE, each when set
set fake [makeFile {
n=0
look=0
word() { echo "$1" | awk -v k="$2" '{ print (k <= NF) ? $k : $NF }'; }
while IFS= read -r line; do
    n=$((n + 1))
    if [ -n "$INPUT" ]; then echo "$line" >> "$INPUT"; fi
    if [ -n "$DIE" ] && [ $n -gt "$DIE" ]; then exit 0; fi
    case "$line" in
        "echo "*) echo "${line#echo }" ;;
        "meas tran vq0 "*) echo "vq0                 =  1.200000e+00" ;;
        "meas tran vqb0 "*) echo "vqb0                =  4.000010e-01" ;;
        "meas tran vq "*)
            look=$((look + 1))
            if [ "$look" = "$GARBLE" ]; then echo "vq                  =  nan"; else echo "vq                  =  $(word "$VQ" $look)"; fi ;;
        "meas tran vqb "*) echo "vqb                 =  $(word "$VQB" $look)" ;;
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

# one decision through a fake session with tau 10 ns; returns the decision and the record's lines
proc decided {args} {
    set rec [makeFile {} decisions.txt]
    set s [session {*}$args]
    set f [open $rec w]
    set d [::qcrit::decide $s $f onesided 1.2 1e-12 10e-9 30e-15]
    close $f
    ::qcrit::stop $s
    set f [open $rec]; set text [string trim [read $f]]; close $f
    list $d [split $text \n]
}

test qcrit-session-1 {resolved at the first look, kept and then flipped, each written to the record} -body {
    lassign [decided VQ=1.199 VQB=0.401] d1 r1
    lassign [decided VQ=0.401 VQB=1.199] d2 r2
    list $d1 $r1 $d2 $r2
} -result {0 {{onesided 1e-12 3.000000e-14 1.0000e-08 1.0000e-08 +0.7980 kept}} 1 {{onesided 1e-12 3.000000e-14 1.0000e-08 1.0000e-08 -0.7980 flipped}}}

test qcrit-session-2 {open at three looks, flipped at the fourth, 4 tau after the noise} -body {
    lassign [decided "VQ=0.80 0.79 0.75 0.40" "VQB=0.81 0.83 0.90 1.19"] d r
    list $d [llength $r] [lmap line $r { lindex $line 6 }] [lindex $r end 4]
} -result {1 4 {extended extended extended flipped} 4.0000e-08}

test qcrit-session-3 {the extension count just past its limit: resolved at the 15th extension counts, still open there is unresolved} -body {
    set open [lrepeat 15 0.80]
    lassign [decided "VQ=[join $open] 1.199" "VQB=[join $open] 0.401"] d1 r1
    lassign [decided "VQ=[join $open] 0.80" "VQB=[join $open] 0.79"] d2 r2
    list $d1 [llength $r1] [lindex $r1 end 6] [lindex $r1 end 4] $d2 [llength $r2] [lindex $r2 end-1 6] [lindex $r2 end 6] [lindex $r2 end 4]
} -result {0 16 kept 1.6000e-07 unresolved 16 extended unresolved 1.6000e-07}

test qcrit-session-4 {ngspice ending in the middle of a decision fails it} -body {
    set s [session VQ=1.199 VQB=0.401 DIE=2]
    set r [catch {::qcrit::decide $s [open /dev/null w] symmetric 1.2 1e-12 10e-9 30e-15} msg]
    catch {::qcrit::stop $s}
    list $r [string match {*ended before*} $msg]
} -result {1 1}

test qcrit-session-5 {a value ngspice garbled fails the decision, at the first look and at an extension} -body {
    set r {}
    foreach {vq vqb garble} {1.199 nan 0 {0.8 0.8 0.8} {0.8 0.8 0.8} 3} {
        set s [session "VQ=$vq" "VQB=$vqb" GARBLE=$garble]
        lappend r [catch {::qcrit::decide $s [open /dev/null w] symmetric 1.2 1e-12 10e-9 30e-15} msg] [string match {*garbled*} $msg]
        ::qcrit::stop $s
    }
    set r
} -result {1 1 1 1}

test qcrit-session-6 {ngspice leaving with an error at the end fails} -body {
    set s [session VQ=1.199 VQB=0.401 QUIT=3]
    ::qcrit::decide $s [open /dev/null w] symmetric 1.2 1e-12 10e-9 30e-15
    ::qcrit::stop $s
} -returnCodes error -match glob -result {*ngspice ended with*}

# noise over 1 ps from 100 ps, tau 10 ns: looks at 10.101 and 20.101 ns, the transient to 16 tau and two
# steps of tau / 500 past the noise
test qcrit-session-7 {the commands of a decision: a stop before each look, one transient, a resume for the extension} -body {
    set input [makeFile {} input.txt]
    set s [session "VQ=0.80 0.40" "VQB=0.81 1.19" INPUT=$input]
    ::qcrit::decide $s [open /dev/null w] symmetric 1.2 1e-12 10e-9 30e-15
    ::qcrit::stop $s
    set f [open $input]; set text [read $f]; close $f
    list [regexp -all -line {^tran } $text] [regexp -all -line {^resume$} $text] [regexp -all -line {^delete all$} $text] \
        [regexp -all -inline -line {^stop when time > \S+$} $text] [regexp -inline -line {^tran .*$} $text] \
        [regexp -all -line {^meas tran vq find v\(xdut.q\) at=2.010100e-08$} $text]
} -result {1 1 2 {{stop when time > 1.010100e-08} {stop when time > 2.010100e-08}} {{tran 10p 1.601410e-07 0 2.000000e-11}} 1}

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

test qcrit-deck-4 {the metastable deck ties Q to QB; the conductance deck holds both at V_M and sweeps each by 1 mV} -body {
    set p {BL BLB WL VDD VXGND VSS}
    set m [::qcrit::metastable_deck /h.spice /n.spice $p]
    set g [::qcrit::conductance_deck /h.spice /n.spice $p 0.8001873]
    list [string match qcrit:* [lindex [split $m \n] 0]] [regexp -line {^Vtie xdut.q xdut.qb 0$} $m] \
        [regexp -line {^op$} $m] [regexp -line {^print vm$} $m] \
        [regexp -line {^Vfq xdut.q 0 0.800187$} $g] [regexp -line {^Vfqb xdut.qb 0 0.800187$} $g] \
        [regexp -all -line {^dc Vfqb? 0.799187 0.801187 0.001000$} $g] \
        [regexp -line {^let gbq = \(i\(vfqb\)\[2\] - i\(vfqb\)\[0\]\) / 2.000000e-03$} $g] \
        [regexp -all -line {^print g(qq|qb|bq|bb)$} $g]
} -result {1 1 1 1 1 1 2 1 4}

# TIME CONSTANT BY A SECOND SIMULATION

# The corner's section of the spec's model library with its includes made absolute. ngspice took 3.3 s to
# read the library through .lib against 0.2 s for the same files included.
proc section {corner} {
    set model [dict get [::ashground::spec::load $::defaultspec] model]
    set f [open $model]; set text [read $f]; close $f
    if {![regexp "\n\\.lib $corner\n(.*?)\n\\.endl $corner" $text -> body]} { error "no section $corner in $model" }
    join [lmap line [split $body \n] { regsub {^\.include (\S+)} $line ".include [file dirname $model]/\\1" }] \n
}

# The schematic cell at a corner point, C_n = 2.3 C_m on Q (one-sided) or on both nodes (symmetric): tau by
# the bench's equation from its own C_m, V_M and conductance runs, and by a transient written here that
# releases the cell from V_M + 1 mV and V_M - 1 mV and times v(q) - v(qb) from 4 to 16 mV. Returns
# {equation growth} for each case.
proc taus {corner temp vdd} {
    set dir [makeDirectory tau_${corner}_$temp]
    set header [makeFile "[section $corner]\n.temp $temp\n.param vdd=$vdd" header.spice $dir]
    set netlist [file join $::repo views netlist tile16x16 ag_bitcell.spice]
    set f [open $netlist]; set ports [::qcrit::ports [read $f]]; close $f
    set here [pwd]
    cd $dir
    ::qcrit::spiceinit $dir
    set ::env(OMP_NUM_THREADS) 1
    try {
        ::qcrit::write cm.sp [::qcrit::cm_deck $header $netlist $ports]
        set log [::qcrit::batch cm.sp cm.log]
        set cm [::qcrit::cm $log $vdd]
        set cc [::qcrit::cc $log $vdd]
        ::qcrit::write metastable.sp [::qcrit::metastable_deck $header $netlist $ports]
        set vm [::qcrit::metastable [::qcrit::batch metastable.sp metastable.log] $vdd]
        ::qcrit::write conductance.sp [::qcrit::conductance_deck $header $netlist $ports $vm]
        set g [::qcrit::conductances [::qcrit::batch conductance.sp conductance.log]]
        set r {}
        foreach case {onesided symmetric} {
            set cn [expr {2.3 * $cm}]
            set cnb [expr {$case eq "symmetric" ? $cn : 0.0}]
            set tau [::qcrit::tau $g $cm $cc $cn $cnb]
            set step [expr {$tau / 200.0}]
            set deck [list "growth at the metastable point" ".include \"$header\"" ".include \"$netlist\"" \
                "Xdut vdd vdd 0 vdd vx 0 ag_bitcell" "Vdd vdd 0 {vdd}" "Vx vx 0 0.40" "Ca xdut.q 0 $cn"]
            if {$cnb > 0} { lappend deck "Cb xdut.qb 0 $cnb" }
            lappend deck [format ".ic v(xdut.q)=%.6f v(xdut.qb)=%.6f" [expr {$vm + 1e-3}] [expr {$vm - 1e-3}]] .control \
                [format "tran %g %g 0 %g" $step [expr {12 * $tau}] $step] "let d = v(xdut.q) - v(xdut.qb)" \
                "meas tran ta when d=4e-3 rise=1" "meas tran tb when d=16e-3 rise=1" .endc .end
            ::qcrit::write growth_$case.sp [join $deck \n]
            set log [::qcrit::batch growth_$case.sp growth_$case.log]
            ::qcrit::check $log
            set m [::qcrit::parse $log]
            set grown [expr {([::qcrit::get $m tb] - [::qcrit::get $m ta]) / log(4.0)}]
            puts [format "qcrit-tau-sim: %s %g C %g V %s: tau %.4g ns by the equation, %.4g ns grown (V_M %.4f V, C_m %.4g fF)" \
                $corner $temp $vdd $case [expr {1e9 * $tau}] [expr {1e9 * $grown}] $vm [expr {1e15 * $cm}]]
            lappend r [list $tau $grown]
        }
    } finally {
        cd $here
    }
    return $r
}

test qcrit-tau-sim-1 {tau by the equation within 25 % of the growth simulated at ss -40 C 1.08 V and ff 125 C 1.2 V, both cases; twice or half does not} -body {
    set r {}
    foreach point {{ss -40 1.08} {ff 125 1.2}} {
        foreach pair [taus {*}$point] {
            lassign $pair tau grown
            lappend r [near $tau $grown 0.25] [near [expr {2 * $tau}] $grown 0.25] [near [expr {$tau / 2}] $grown 0.25]
        }
    }
    set r
} -result {1 0 0 1 0 0 1 0 0 1 0 0}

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
