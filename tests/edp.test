source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $::repo benches edp.tcl]

proc near {x want tol} { expr {abs($x - $want) <= $tol} }

# By hand, reference inputs at eta = 0.01: a = 0.01 x 0.020 W / 160 MHz = 1.25e-12 J/V^2,
# b = 2 um x 131072 x 0.1 uA/um / 160 MHz = 1.6384e-10 C, k = ln 10 / 0.1 V = 23.026 / V. The slope is zero
# where b 10^(-V / S) (k (1 - V) - 2) = 2 a, so V = S log10(b (k (1 - V) - 2) / 2a). From V = 0.300:
# k 0.700 - 2 = 14.118, 1.6384e-10 x 14.118 / 2.5e-12 = 925.3, V = 0.29663; then 14.196, 930.4, V = 0.29687;
# then 14.191, 930.1, V = 0.29685 V.
test edp-1.1 {optimum at eta 0.01 against the hand solution, 296.85 mV} -body {
    set v [::ashground::edp::optimum [::ashground::edp::terms [::ashground::edp::reference 0.01]]]
    list [near $v 0.29685 2e-5] [format %.5f $v]
} -match glob -result {1 *}

test edp-1.2 {a factor of 2 in S or a leakage ten times larger moves the optimum far from the hand value} -body {
    set p [::ashground::edp::reference 0.01]
    set v2 [::ashground::edp::optimum [::ashground::edp::terms [dict replace $p s 0.2]]]
    set v3 [::ashground::edp::optimum [::ashground::edp::terms [dict replace $p i_s 1e-6]]]
    list [expr {abs($v2 - 0.29685) > 0.1}] [expr {abs($v3 - 0.29685 - 0.0955) < 0.01}]
} -result {1 1}

test edp-1.3 {the optimum is a minimum of EDP, not a maximum: 10 mV either side is worse} -body {
    set t [::ashground::edp::terms [::ashground::edp::reference 0.01]]
    set v [::ashground::edp::optimum $t]
    list [expr {[::ashground::edp::edp $t [expr {$v - 0.01}]] > [::ashground::edp::edp $t $v]}] \
        [expr {[::ashground::edp::edp $t [expr {$v + 0.01}]] > [::ashground::edp::edp $t $v]}]
} -result {1 1}

test edp-1.4 {the leakage cut to 1/10 lowers the optimum by the decade's shift: 203.00 mV at eta 0.01} -body {
    format %.2f [expr {1e3 * [::ashground::edp::optimum [::ashground::edp::terms [::ashground::edp::reference 0.01 0.1]]]}]
} -result 203.00

# BRACKETS AND INPUTS

test edp-2.1 {a bracket without the minimum fails and never returns an end (both sides)} -body {
    set t [::ashground::edp::terms [::ashground::edp::reference 0.01]]
    list [catch {::ashground::edp::optimum $t 0.5 0.9} m1] [string match {*no minimum*} $m1] \
        [catch {::ashground::edp::optimum $t 0.0 0.1} m2] [string match {*no minimum*} $m2]
} -result {1 1 1 1}

test edp-2.2 {garbled inputs fail with the key named} -body {
    set p [::ashground::edp::reference 0.01]
    lmap change {{s -0.1} {eta 1.5} {eta 0} {cut 2} {vdd nan} {i_s abc}} {
        catch {::ashground::edp::terms [dict replace $p {*}$change]} m
        string match "edp: key '[lindex $change 0]'*" $m
    }
} -result {1 1 1 1 1 1}

test edp-2.3 {a missing key fails naming it} -body {
    catch {::ashground::edp::terms [dict remove [::ashground::edp::reference 0.01] w_t]} m
    set m
} -result {edp: key 'w_t' is missing}

# SHIFTS

# made up: 500, 380, 300 mV at eta 1e-4, 1e-3, 1e-2: shifts 120 and 80 mV, mean 100
test edp-3.1 {shifts: greatest, least and mean with unequal shifts in both orders, and the sweep unsorted} -body {
    set a [::ashground::edp::shifts {{1e-4 0.500} {1e-3 0.380} {1e-2 0.300}}]
    set b [::ashground::edp::shifts {{1e-2 0.300} {1e-4 0.500} {1e-3 0.420}}]
    lmap x [list [dict get $a greatest] [dict get $a least] [dict get $a mean] [dict get $b greatest] [dict get $b least]] {
        format %.3f $x
    }
} -result {0.120 0.080 0.100 0.120 0.080}

test edp-3.2 {a sweep of one point, or two points at one eta, fails} -body {
    list [catch {::ashground::edp::shifts {{1e-2 0.3}}} m1] [catch {::ashground::edp::shifts {{1e-2 0.3} {1e-2 0.2}}} m2] $m2
} -result {1 1 {edp: two sweep points at eta 1e-2}}

test edp-3.3 {the bench's figure lines: the mean shift and both optima at eta 0.01} -body {
    set lines [::edpbench::reference]
    list [lsearch -inline $lines {vth_shift_per_decade = *}] [lsearch -inline $lines {vth_opt_eta001 = *}] \
        [lsearch -inline $lines {vth_opt_eta001_cut = *}] [lsearch -inline $lines {reference_vth_opt_eta001 = *}]
} -result {{vth_shift_per_decade = 93.240} {vth_opt_eta001 = 296.85} {vth_opt_eta001_cut = 203.00} {reference_vth_opt_eta001 = 300}}

# LINES OF THE TILE

set netlist {.subckt ag_tile BL0 BLB0 WL0 WL1 VDD VSS
Cw0 BL0 BLB0 2e-15
Cw1 BL0 VDD 10e-15
Cw2 BLB0__3 VSS 8e-15
Cw3 WL0 VSS 5e-15
Cw4 WL1 WL0 1e-15
.ends}

# by hand: BL0 12 fF, BLB0 10 fF (its piece BLB0__3 counts), WL0 6 fF and WL1 1 fF, mean 3.5 fF;
# switched: 3.5 + 1 x (12 + 10) = 25.5 fF
test edp-4.1 {line capacitance and the switched capacitance of one access by hand} -body {
    set l [::ashground::edp::lines [makeFile $netlist tile.spice]]
    lmap x [list [dict get $l bl] [dict get $l blb] [dict get $l wl] [::ashground::edp::switched $l]] { format %.3g [expr {$x * 1e15}] }
} -result {12 10 3.5 25.5}

test edp-4.1b {the tile's inner bitline nets bl<c> and blb<c> count as BL and BLB} -body {
    set l [::ashground::edp::lines [makeFile [string map {BL0 bl0 BLB0 blb0} $netlist] inner.spice]]
    lmap x [list [dict get $l bl] [dict get $l blb] [dict get $l wl] [dict get $l wl_max]] { format %.3g [expr {$x * 1e15}] }
} -result {12 10 3.5 6}

test edp-4.2 {a garbled capacitor, a netlist without bitlines, or a missing file fails} -body {
    list [catch {::ashground::edp::lines [makeFile [string map {2e-15 2ff} $netlist] g.spice]} m1] [string match {*not a number*} $m1] \
        [catch {::ashground::edp::lines [makeFile [regsub -all {BL0 } $netlist {X0 }] nobl.spice]} m2] [string match {*no BL line*} $m2] \
        [catch {::ashground::edp::lines /nonexistent/tile.spice} m3] [string match {*not a file*} $m3]
} -result {1 1 1 1 1 1}

finish
