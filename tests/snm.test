source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $::repo benches snm_post.tcl]

# Two ideal inverters drawn in the (Q, QB) plane, sampled every V/12000 from -0.15 V to 1.15 V (x VDD):
# curve 1: QB = V for Q < a, else G; curve 2: Q = V for QB < b, else G.
# By hand (G = 0): the lobe where Q is low holds a square of side min(a, V - b); the other, min(V - a, b).
proc ideal {V G a b} {
    set c1 {}; set c2 {}
    for {set i -1800} {$i <= 13800} {incr i} {
        set s [expr {$i * $V / 12000.0}]
        lappend c1 [list $s [expr {$s < $a ? $V : $G}]]
        lappend c2 [list [expr {$s < $b ? $V : $G}] $s]
    }
    list $c1 $c2
}
proc mv {x} { expr {round($x * 10000.0) / 10.0} }
proc within {x want tol} { expr {abs($x - $want) <= $tol} }

test snm-lobes-1 {lobes of a = 0.3 V, b = 0.5 V: 0.3 V (Q low) then 0.5 V, to 0.2 mV} -body {
    lassign [ideal 1.2 0.0 0.3 0.5] c1 c2
    lassign [::snm::lobes $c1 $c2] l1 l2
    list [within $l1 0.3 2e-4] [within $l2 0.5 2e-4]
} -result {1 1}

test snm-lobes-2 {a factor of 2 or a swapped axis shows: the lobes are not 0.6/1.0, 0.15/0.25 nor 0.5/0.3} -body {
    lassign [ideal 1.2 0.0 0.3 0.5] c1 c2
    lassign [::snm::lobes $c1 $c2] l1 l2
    list [expr {abs($l1 - 0.6) > 0.1}] [expr {abs($l1 - 0.15) > 0.05}] [expr {abs($l1 - 0.5) > 0.1 && abs($l2 - 0.3) > 0.1}]
} -result {1 1 1}

test snm-min-1 {the smaller lobe when it comes first (0.3 V before 0.5 V)} -body {
    lassign [ideal 1.2 0.0 0.3 0.5] c1 c2
    within [::snm::snm $c1 $c2] 0.3 2e-4
} -result 1

test snm-min-2 {the smaller lobe when it comes second (0.9 V before 0.3 V)} -body {
    lassign [ideal 1.2 0.0 0.9 0.3] c1 c2
    list [within [lindex [::snm::lobes $c1 $c2] 0] 0.9 2e-4] [within [::snm::snm $c1 $c2] 0.3 2e-4]
} -result {1 1}

test snm-ground-1 {with the cell ground at 0.4 V and trips at 0.8 V both squares are 0.4 V} -body {
    lassign [ideal 1.2 0.4 0.8 0.8] c1 c2
    within [::snm::snm $c1 $c2] 0.4 2e-4
} -result 1

test snm-limit-1 {just past the 120 mV limit: a = 0.1195 V gives 119.5 mV, a = 0.1205 V gives 120.5 mV} -body {
    lassign [ideal 1.2 0.0 0.1195 0.5] c1 c2
    set lo [mv [::snm::snm $c1 $c2]]
    lassign [ideal 1.2 0.0 0.1205 0.5] c1 c2
    set hi [mv [::snm::snm $c1 $c2]]
    list [expr {$lo < 120.0}] [expr {$hi > 120.0}] [within $lo 119.5 0.2] [within $hi 120.5 0.2]
} -result {1 1 1 1}

test snm-mono-1 {a cell with one stable point has no two lobes: SNM 0} -body {
    # curve 2 holds Q low whatever QB is
    lassign [ideal 1.2 0.0 0.3 0.5] c1 c2
    set c2 [lmap p $c2 {list 0.0 [lindex $p 1]}]
    ::snm::snm $c1 $c2
} -result 0.0

proc datafile {name text} { makeFile $text $name }

test snm-read-1 {a missing data file fails} -body {
    ::snm::read [file join $::testtmp nofile.dat]
} -returnCodes error -match glob -result {*no butterfly data*}

test snm-read-2 {a row of 7 columns fails} -body {
    set rows {}
    for {set i 0} {$i < 20} {incr i} { lappend rows "$i 0.1 $i 1.1 $i 0.1 $i 1.1" }
    lappend rows "1 2 3 4 5 6 7"
    ::snm::read [datafile short.dat [join $rows \n]]
} -returnCodes error -match glob -result {*7 columns*}

test snm-read-3 {a nan value fails} -body {
    set rows {}
    for {set i 0} {$i < 20} {incr i} { lappend rows "$i 0.1 $i 1.1 $i 0.1 $i 1.1" }
    lappend rows "1 0.1 1 nan 1 0.1 1 1.1"
    ::snm::read [datafile nan.dat [join $rows \n]]
} -returnCodes error -match glob -result {*not a number*}

test snm-read-4 {an empty file fails} -body {
    ::snm::read [datafile empty.dat ""]
} -returnCodes error -match glob -result {*too few*}

test snm-script-1 {the script without SIGNOFF_DIR exits non-zero} -body {
    set env0 [array get ::env]
    catch {exec env -u SIGNOFF_DIR tclsh [file join $::repo benches snm_post.tcl] 2>@1} out opts
    list [dict get $opts -code] [string match *SIGNOFF_DIR* $out]
} -result {1 1}

finish
