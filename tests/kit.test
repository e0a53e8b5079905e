source [file join [file dirname [file normalize [info script]]] testlib.tcl]
if {[info commands ::ashground::kit::fit] eq ""} { source [file join $::repo lib ashground kit.tcl] }

set ::ashground::kit::builddir [makeDirectory kit]
proc near {x want rel} { expr {abs($x - $want) <= $rel * abs($want)} }
proc fmt {args} { lmap x $args { format %.4g $x } }

# --- kit-1: pfet_01v8_lvt 0.42/0.35 um (the pull-up) at tt, 27 C, against rows of its own sweep files ---
# these run ngspice (two decks, about 12 s) and need $PDK_ROOT/sky130A
set model [dict get [::ashground::spec::load $::defaultspec] model]
set pu [::ashground::kit::fit $model pfet_01v8_lvt 0.35 0.42 tt 27]
set pudir [::ashground::kit::rundir pfet_01v8_lvt 0.35 0.42 tt 27]

# |I_D| (A) of the row at V_SG = v (V) of a pfet sweep file (wrdata rows: v_g, i(vs); v_g = -V_SG)
proc row {name v} {
    set f [open [file join $::pudir $name.dat] r]
    set txt [read $f]
    close $f
    foreach line [split $txt \n] {
        if {[llength $line] == 2 && abs([lindex $line 0] + $v) < 1e-6} { return [expr {abs([lindex $line 1])}] }
    }
    error "no row V_SG $v V in $name.dat"
}

# Hand calculation, numbers written out (27 C: V_T = 8.61733e-5 x 300.15 K = 0.025865 V):
#   S     = 100 mV / log10(I_a(+0.05) / I_a(-0.05)),  n = S / (V_T ln 10)
#   DIBL  = (n V_T ln(I_b(0) / I_a(0)) - n V_T ln(f(1.2) / f(0.1))) / 1.1,  f(V) = 1 - exp(-V / V_T)
#   DIBL_hi = (n V_T ln(I_b(0) / I_e(0)) - n V_T ln(f(1.2) / f(0.8))) / 0.4 (sweep e at V_DS 0.8 V)
#   psi_F = 2 V_T ln(1.7e17 / 9.7e9) (ndep of models_fet.spice, n_i at 300 K)
#   gamma = n V_T ln(I_a(0) / (I_d(0) - I_d(-0.4))) / (sqrt(psi_F + 0.4) - sqrt(psi_F)) (less the junction row)
#   V_cc  = 0.300 + 0.005 ln(1.2e-7 / I_a(0.300)) / ln(I_a(0.305) / I_a(0.300)) (I_D = 100 nA x W/L; rows
#           chosen from the first run, where V_cc read 0.303 V), V_TH0 = V_cc + 0.1 DIBL
#   I_S   = I_a(0) exp(V_cc / (n V_T)) / (0.42 um f(0.1))
set vt 0.025865
set hS [expr {100.0 / log10([row a 0.05] / [row a -0.05])}]
set hn [expr {$hS * 1e-3 / ($vt * log(10.0))}]
set f01 [expr {1.0 - exp(-0.1 / $vt)}]
set f12 [expr {1.0 - exp(-1.2 / $vt)}]
set hDIBL [expr {($hn * $vt * log([row b 0] / [row a 0]) - $hn * $vt * log($f12 / $f01)) / 1.1}]
set f08 [expr {1.0 - exp(-0.8 / $vt)}]
set hDIBLhi [expr {($hn * $vt * log([row b 0] / [row e 0]) - $hn * $vt * log($f12 / $f08)) / 0.4}]
set hpsi [expr {2.0 * $vt * log(1.7e17 / 9.7e9)}]
set hgamma [expr {$hn * $vt * log([row a 0] / ([row d 0] - [row d -0.4])) / (sqrt($hpsi + 0.4) - sqrt($hpsi))}]
set hvcc [expr {0.300 + 0.005 * log(1.2e-7 / [row a 0.300]) / log([row a 0.305] / [row a 0.300])}]
set hVTH0 [expr {$hvcc + 0.1 * $hDIBL}]
set hIS [expr {[row a 0] * exp($hvcc / ($hn * $vt)) / (0.42 * $f01)}]

# junction tables by hand from j.dat (rows: v i(vja) v i(vjp)) at reverse bias 0.6 V (row 13):
#   J_A = |i(vja)| / 2 um^2,  J_P = |i(vjp)| / 20 um
proc jrow {k} {
    set f [open [file join $::pudir j.dat] r]
    set rows [split [string trim [read $f]] \n]
    close $f
    lindex $rows $k
}
set jr [jrow 12]
set hJA [expr {abs([lindex $jr 1]) / 2.0}]
set hJP [expr {abs([lindex $jr 3]) / 20.0}]

test kit-1.13 {junction tables at 0.6 V against j.dat by hand; a factor of 2 shows} -body {
    set ja [lindex [dict get $pu J_A] 12]
    set jp [lindex [dict get $pu J_P] 12]
    list [expr {abs([lindex $jr 0] - 0.6) < 1e-9}] [near $ja $hJA 1e-3] [near $jp $hJP 1e-3] \
        [near [expr {2 * $jp}] $hJP 0.5] [expr {$jp > 0}]
} -result {1 1 1 0 1}

test kit-3.7 {a garbled, short or missing junction sweep is an error} -body {
    set good [join [lmap k {0 1 2} { jrow $k }] \n]
    list [catch {::ashground::kit::parsejunction "$good\n0.15 1e-12 0.15 nan"} m1] [string match {*line 4*not four numbers*} $m1] \
        [catch {::ashground::kit::parsejunction $good} m2] [string match {*3 rows, expected 25*} $m2] \
        [catch {::ashground::kit::parsejunction ""} m3] [string match {*no data*} $m3]
} -result {1 1 1 1 1 1}

# tolerances: each well under a factor of 2 (S and psi_F 5 %, DIBL, gamma, V_TH0 15 %, I_S 25 %)
foreach {id p hand rel} [list 1.1 S $hS 0.05 1.2 DIBL $hDIBL 0.15 1.3 psi_F $hpsi 0.05 1.4 gamma $hgamma 0.15 \
        1.5 V_TH0 $hVTH0 0.15 1.6 I_S $hIS 0.25 1.10 DIBL_hi $hDIBLhi 0.15] {
    test kit-$id "pfet_01v8_lvt 0.42/0.35 um tt 27 C: $p against the hand calculation (within [expr {$rel * 100}] %)" \
        -body { list [near [dict get $pu $p] $hand $rel] [fmt [dict get $pu $p] $hand] } \
        -match glob -result {1 *}
}

test kit-1.7 {a factor of 2 in any parameter fails the comparison above} -body {
    set out {}
    foreach {p hand rel} [list S $hS 0.05 DIBL $hDIBL 0.15 psi_F $hpsi 0.05 gamma $hgamma 0.15 V_TH0 $hVTH0 0.15 \
            I_S $hIS 0.25 DIBL_hi $hDIBLhi 0.15] {
        lappend out [near [expr {2.0 * [dict get $pu $p]}] $hand $rel] [near [expr {0.5 * [dict get $pu $p]}] $hand $rel]
    }
    lsort -unique $out
} -result 0

# the model at V_GS 0, V_DS 1.2 V against the sweep row (I_b(0)); and the same for the nfet pull-down
test kit-1.8 {pull-up: model I_off at V_GS 0, V_DS 1.2 V within 25 % of the sweep} -body {
    set m [::ashground::kit::ioff $pu 0.42 0.0 1.2 0.0 27]
    list [near $m [row b 0] 0.25] [fmt $m [row b 0]]
} -match glob -result {1 *}

test kit-1.9 {pull-down nfet_01v8_lvt 3.36/0.50 um: S in 60 to 150 mV/dec, model I_off within 25 % of the sweep} -body {
    set pd [::ashground::kit::fit $model nfet_01v8_lvt 0.50 3.36 tt 27]
    set m [::ashground::kit::ioff $pd 3.36 0.0 1.2 0.0 27]
    set s [dict get $pd log I_b0]
    list [expr {[dict get $pd S] > 60 && [dict get $pd S] < 150}] [near $m $s 0.25] [fmt [dict get $pd S] $m $s]
} -match glob -result {1 1 *}

test kit-1.11 {pull-up: model I_off at V_GS 0, V_DS 0.8 V within 10 % of the sweep (standby range)} -body {
    set m [::ashground::kit::ioff $pu 0.42 0.0 0.8 0.0 27]
    list [near $m [row e 0] 0.10] [fmt $m [row e 0]]
} -match glob -result {1 *}

test kit-1.12 {the V_DS lowering runs through DIBL x 0.1, 1.2 DIBL - 0.4 DIBL_hi and DIBL x 1.2 V} -body {
    set p {DIBL 0.1 DIBL_hi 0.04}
    lmap v {0.1 0.8 1.2 0.45} { format %.4f [::ashground::kit::dibl $p $v] }
} -result {0.0100 0.1040 0.1200 0.0570}

# --- kit-2: the closed forms on a made-up device (no ngspice): sweeps made by the model itself ---
# rows as ngspice writes them for an nfet (v_g, i(vs) = I_D); p: S 90 mV/dec, DIBL 0.05, gamma 0.4 ...
set p0 [dict create I_S 1e-6 S 90.0 V_TH0 0.40 gamma 0.40 psi_F [::ashground::kit::psif 27] DIBL 0.05]
proc madeup {p w vds vsb} {
    set l {}
    for {set k 0} {$k <= 320} {incr k} {
        set v [expr {-0.4 + 0.005 * $k}]
        lappend l [format "%.8e  %.8e" $v [::ashground::kit::ioff $p $w $v $vds $vsb 27]]
    }
    join $l \n
}
test kit-2.1 {fitsweeps gives back the parameters of a made-up model device (within 0.1 %)} -body {
    set sw {}
    foreach {name vds vsb} {a 0.1 0 b 1.2 0 c 0.1 0.2 d 0.1 0.4 e 0.8 0} {
        dict set sw $name [::ashground::kit::parsesweep [madeup $p0 1.0 $vds $vsb] $name nfet_01v8_lvt]
    }
    set r [::ashground::kit::fitsweeps $sw 1.0 0.15 27]
    set bad {}
    # a device linear in V_DS gives DIBL_hi = DIBL
    dict set p0 DIBL_hi [dict get $p0 DIBL]
    foreach k {S DIBL DIBL_hi gamma psi_F} {
        if {![near [dict get $r $k] [dict get $p0 $k] 1e-3]} { lappend bad "$k [dict get $r $k]" }
    }
    # I_S and V_TH0 are one product (the model holds I_S exp(-V_TH0 / n V_T)): the fit's pair gives the same current
    set ia [::ashground::kit::ioff $r 1.0 0.0 1.2 0.3 27]
    set ib [::ashground::kit::ioff $p0 1.0 0.0 1.2 0.3 27]
    if {![near $ia $ib 1e-3]} { lappend bad "I_off $ia $ib" }
    set bad
} -result {}

# --- kit-5: the on-current table of sweep b and the current read from it ---
# made-up nfet sweep b: I_D = 1e-6 x 10^((V_GS - 0.6) / 0.1) A for a width of 2 um, so I_D / W at V_GS
# 0.6 V is 5e-7 A/um and each 0.05 V step multiplies it by sqrt(10); rows under the floor (1.2e-16 A at
# 1.2 V, V_GS under 0.0 V) are refused
proc onsweep {} {
    set l {}
    for {set k 0} {$k <= 320} {incr k} {
        set v [expr {-0.4 + 0.005 * $k}]
        lappend l [format "%.8e  %.8e" $v [expr {1e-6 * 10 ** (($v - 0.6) / 0.1)}]]
    }
    join $l \n
}
test kit-5.1 {ON table by hand: 5e-7 A/um at 0.6 V, 25 entries; a factor of 2 in W shows} -body {
    set pts [::ashground::kit::parsesweep [onsweep] b nfet_01v8_lvt]
    set t [::ashground::kit::ontable $pts 2.0]
    set t2 [::ashground::kit::ontable $pts 1.0]
    list [llength $t] [near [lindex $t 12] 5e-7 1e-6] [near [lindex $t 13] [expr {5e-7 * sqrt(10)}] 1e-6] \
        [near [lindex $t2 12] 5e-7 0.5]
} -result {25 1 1 0}

test kit-5.2 {a refused row leads the table as 0; one above accepted rows, or none accepted, fails} -body {
    set text [string map {"1.00000000e-01  1.00000000e-11" "1.00000000e-01  1.00000000e-30"} [onsweep]]
    set low [regsub -line {^(0\.00000000e\+00)\s+\S+$} [onsweep] {\1  1.0e-30}]
    set t [::ashground::kit::ontable [::ashground::kit::parsesweep $low b nfet_01v8_lvt] 1.0]
    set dead [regsub -all -line {^(\S+)\s+\S+$} [onsweep] {\1  0.0}]
    list [lindex $t 0] [expr {[lindex $t 1] > 0}] \
        [catch {::ashground::kit::ontable [::ashground::kit::parsesweep $text b nfet_01v8_lvt] 1.0} m1] \
        [string match {*refused*above accepted*} $m1] \
        [catch {::ashground::kit::ontable [::ashground::kit::parsesweep $dead b nfet_01v8_lvt] 1.0} m2] \
        [string match {*no accepted point*} $m2]
} -result {0.0 1 1 1 1 1}

# ion by hand on the table {0 0 1e-9 1e-8 1e-7} (grid 0 to 0.2 V by 0.05 V), S 100 mV/dec:
#   0.125 V: halfway from 1e-9 to 1e-8 in log, 3.1623e-9; 0.05 V: 1e-9 x 10^(-0.05 / 0.1) = 3.1623e-10
#   (under the first accepted entry, by S); 0.25 V: the last step once more, 1e-6
test kit-5.3 {ion between entries, below the first accepted one by S, above the grid by the last step} -body {
    set grid0 $::ashground::kit::ongrid
    set ::ashground::kit::ongrid {0.0 0.2 0.05}
    set p [dict create S 100.0 ON {0 0 1e-9 1e-8 1e-7}]
    set r [list [near [::ashground::kit::ion $p 0.125] 3.16228e-9 1e-5] \
        [near [::ashground::kit::ion $p 0.05] 3.16228e-10 1e-5] [near [::ashground::kit::ion $p 0.25] 1e-6 1e-5] \
        [near [::ashground::kit::ion $p 0.125] 6.32456e-9 0.1]]
    set ::ashground::kit::ongrid $grid0
    set r
} -result {1 1 1 0}

# --- kit-3: garbled and missing sweep output fails, naming what is wrong ---
set good [madeup $p0 1.0 0.1 0]
test kit-3.1 {empty sweep output is an error} -body {
    ::ashground::kit::parsesweep "" a nfet_01v8_lvt
} -returnCodes error -result {sweep a: no data (empty or missing output)}

test kit-3.2 {a nan current is an error naming the line} -body {
    set l [split $good \n]
    lset l 80 "0.0000e+00  nan"
    ::ashground::kit::parsesweep [join $l \n] b nfet_01v8_lvt
} -returnCodes error -result {sweep b: line 81 '0.0000e+00  nan' is not two numbers (v_g i(vs))}

test kit-3.3 {a row with a word or a third column is an error} -body {
    set l [split $good \n]
    lset l 3 "-3.85e-01 1.2e-12 extra"
    list [catch {::ashground::kit::parsesweep [join $l \n] c nfet_01v8_lvt} m1] $m1 \
        [catch {::ashground::kit::parsesweep "Error: no such vector i(vs)\n$good" c nfet_01v8_lvt} m2] $m2
} -result {1 {sweep c: line 4 '-3.85e-01 1.2e-12 extra' is not two numbers (v_g i(vs))} 1 {sweep c: line 1 'Error: no such vector i(vs)' is not two numbers (v_g i(vs))}}

test kit-3.4 {a cut-off sweep (100 of 321 rows) is an error} -body {
    ::ashground::kit::parsesweep [join [lrange [split $good \n] 0 99] \n] d nfet_01v8_lvt
} -returnCodes error -result {sweep d: 100 rows, expected 321 (V_GS -0.4 to 1.2 V by 0.005 V)}

test kit-3.5 {a run folder without c.dat is an error naming sweep c and the missing file} -body {
    set d [makeDirectory nodat]
    foreach {n vds vsb} {a 0.1 0 b 1.2 0 d 0.1 0.4} { makeFile [madeup $p0 1.0 $vds $vsb] $n.dat $d }
    makeFile "Error: simulation interrupted" ngspice.log $d
    ::ashground::kit::collect $d nfet_01v8_lvt 0.15 1.0 27
} -returnCodes error -match glob -result {sweep c (V_DS 0.1 V, V_SB 0.2 V): no output */c.dat; ngspice.log ends: Error: simulation interrupted*}

test kit-3.6 {a fixture point without DIBL or ON, or with a nan in either, is an error} -body {
    set ok {I_S 1e-6 S 90 V_TH0 0.4 gamma 0.4 psi_F 0.86 DIBL 0.05 DIBL_hi 0.03 n 1.5 J_A {1e-18} J_P {1e-19}
        SAT {1.2 1e-5 0.1} ON {0 1e-9 1e-8}}
    set f0 [makeFile "dict create fits {{pfet_01v8_lvt 0.35 0.42 tt 27} {$ok}}" f0.tcl]
    set f1 [makeFile "dict create fits {{pfet_01v8_lvt 0.35 0.42 tt 27} {[dict remove $ok DIBL]}}" f1.tcl]
    set f2 [makeFile "dict create fits {{pfet_01v8_lvt 0.35 0.42 tt 27} {[dict replace $ok S nan]}}" f2.tcl]
    set f3 [makeFile "dict create fits {{pfet_01v8_lvt 0.35 0.42 tt 27} {[dict remove $ok ON]}}" f3.tcl]
    set f4 [makeFile "dict create fits {{pfet_01v8_lvt 0.35 0.42 tt 27} {[dict replace $ok ON {0 nan 1e-8}]}}" f4.tcl]
    list [catch {::ashground::kit::load $f0}] \
        [catch {::ashground::kit::load $f1} m1] [string match {*has no DIBL} $m1] \
        [catch {::ashground::kit::load $f2} m2] [string match {*S = 'nan' is not a number} $m2] \
        [catch {::ashground::kit::load $f3} m3] [string match {*has no ON} $m3] \
        [catch {::ashground::kit::load $f4} m4] [string match {*ON holds 'nan'*} $m4]
} -result {0 1 1 1 1 1 1 1 1}

# --- kit-4: DR-2, points under 100 x gmin x V_DS (1e-17 A at 0.1 V, 1.2e-16 A at 1.2 V) are refused ---
test kit-4.1 {the floor: 5e-18 A at 0.1 V and 1e-16 A at 1.2 V refused, 2e-17 A at 0.1 V taken, wrong sign refused} -body {
    lmap {i v} {5e-18 0.1 1e-16 1.2 2e-17 0.1 -1e-12 0.1} { ::ashground::kit::refused $i $v }
} -result {1 1 0 1}

test kit-4.2 {I_D at V_GS 0 from a sweep whose row there is under the floor is an error, never a value} -body {
    set l [split $good \n]
    lset l 80 "0.00000000e+00  5.0e-18"
    set pts [::ashground::kit::parsesweep [join $l \n] a nfet_01v8_lvt]
    ::ashground::kit::iat $pts 0.1 0.0 a
} -returnCodes error -match glob -result {sweep a: point V_GS 0.0 V, I_D 5e-18 A is under 100 x gmin x V_DS: refused (DR-2)*}

test kit-4.3 {a current bracketed only through a refused row is not found} -body {
    set pts {{-0.01 5e-18} {0.0 1e-16} {0.01 1e-15}}
    list [catch {::ashground::kit::vat $pts 0.1 5e-17 a} m] $m [format %.4f [::ashground::kit::vat $pts 0.1 3.16227766e-16 a]]
} -result {1 {sweep a: no two accepted points bracket I_D = 5e-17 A} 0.0050}

test kit-4.4 {a sweep cut short before V_GS 0 stops the fit, not a fall back to the floor} -body {
    set pts {}
    foreach v {0.1 0.2 0.3} { lappend pts [list $v [expr {1e-9 * pow(10, $v / 0.09)}]] }
    ::ashground::kit::refpoint $pts 0.1 a
} -returnCodes error -match glob -result {*off the sweep*}

# --- kit-6: capacitance and drive decks of the column periphery ---
set fixture [file join $::repo views kit sky130A_fits.tcl]
set capfix [::ashground::kit::loadcaps $fixture]
set capdir [::ashground::kit::rundeck [::ashground::kit::capdir nfet_01v8 0.15 2.00 tt 27] \
    [::ashground::kit::capdeck $model nfet_01v8 0.15 2.00 tt 27]]
exec {*}[::ashground::kit::ngcmd $capdir]
set cap [::ashground::kit::capcollect $capdir 2.00 0.15]

test kit-6.1 {capacitance deck of nfet_01v8 2.00/0.15 um at tt, 27 C: the fixture holds what it gives} -body {
    set f [::ashground::kit::get $capfix nfet_01v8 0.15 2.00 tt 27 "kit capacitance"]
    set out {}
    foreach k {CJ_A CJ_P CJ_W C_G} {
        foreach a [dict get $f $k] b [dict get $cap $k] { lappend out [near $a $b 1e-5] }
    }
    list [lsort -unique $out] [llength [dict get $f C_G]]
} -result {1 13}

# By hand from the model card of nfet_01v8 (the bin of L 0.15 um, W 2.00 um in models_fet.spice; tt:
# sw_nsd_pw_cj = 1.35e-3 F/m^2, mjs 0.44, pbs 0.729 V, tcj 7.92e-4 /K, tpb 1.2287e-3 V/K, tnom 30 C):
#   cjs(27 C) = 1.35 (1 + 7.92e-4 (27 - 30)) = 1.34679 fF/um^2, pbs(27 C) = 0.729 + 1.2287e-3 x 3 = 0.732686 V
#   CJ_A(0.6 V) = 1.34679 / (1 + 0.6 / 0.732686)^0.44 = 1.03513 fF/um^2
test kit-6.2 {CJ_A at 0.6 V reverse bias against the model card by hand (3 %); a factor of 2 shows} -body {
    set ja [::ashground::kit::captable $cap CJ_A 0.6]
    list [near $ja 1.03513e-15 0.03] [near [expr {2.0 * $ja}] 1.03513e-15 0.5] [near [expr {0.5 * $ja}] 1.03513e-15 0.3]
} -result {1 0 0}

# A second simulation: the charge that a ramp of 0 to 1.2 V in 10 ns puts on an access drain of the bit cell
# (AD 0.1197 um^2, PD 1.41 um, W 0.42 um) and on the gate of one of the sense amplifier's input fingers
# (3.11/0.50 um, drain, source and body at 0), against the fixture's tables integrated over the ramp. The gate's
# point is at the reference width, 2.00 um, so the gate checks the per-area scaling as well.
set ramp [list "* charge over a ramp: an access drain and a sense amplifier input gate" ".lib \"$model\" tt" ".temp 27" \
    "vd d 0 pwl(0 0 10n 1.2)" "xd d 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1197 as=0 pd=1.41 ps=0.42" \
    "vg g 0 pwl(0 0 10n 1.2)" "xg 0 g 0 0 sky130_fd_pr__nfet_01v8 w=3.11 l=0.50 nf=1 ad=0 as=0 pd=3.11 ps=3.11" \
    ".tran 5p 10n" ".meas tran qd integ i(vd) from=0 to=10n" ".meas tran qg integ i(vg) from=0 to=10n" ".end"]
set rampdir [::ashground::kit::rundeck [file join $::ashground::kit::builddir ramp] [join $ramp \n]]
exec {*}[::ashground::kit::ngcmd $rampdir]
set f [open [file join $rampdir ngspice.log] r]
set ramplog [read $f]
close $f
proc measured {name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $::ramplog -> v]} { error "no $name in the ramp's ngspice.log" }
    expr {-$v}
}
proc charge {what args} {
    set q 0.0
    for {set k 0} {$k < 1200} {incr k} {
        set v [expr {($k + 0.5) * 1e-3}]
        set q [expr {$q + 1e-3 * [::ashground::kit::$what {*}$args $v]}]
    }
    return $q
}

test kit-6.3 {drain and gate charge over a ramp: the fixture against a transient of ngspice (5 %); a factor of 2 shows} -body {
    set ca [::ashground::kit::get $capfix nfet_01v8_lvt 0.15 0.42 tt 27 "kit capacitance"]
    set cg [::ashground::kit::get $capfix nfet_01v8 0.50 2.00 tt 27 "kit capacitance"]
    set qd [charge cdrain $ca 0.1197 1.41 0.42]
    set qg [charge cgate $cg [expr {3.11 * 0.50}]]
    list [near $qd [measured qd] 0.05] [near $qg [measured qg] 0.05] [near [expr {2 * $qd}] [measured qd] 0.5] \
        [near [expr {2 * $qg}] [measured qg] 0.5] [fmt $qd [measured qd] $qg [measured qg]]
} -match glob -result {1 1 0 0 *}

test kit-6.4 {a garbled, short or inductive capacitance output is an error} -body {
    set f [open [file join $capdir c.dat] r]
    set rows [split [string trim [read $f]] \n]
    close $f
    set bad [lreplace $rows 2 2 [string map {e- x-} [lindex $rows 2]]]
    set flip [lreplace $rows 0 0 [regsub {(\S+\s+\S+\s+)-(\S+)} [lindex $rows 0] {\1\2}]]
    list [catch {::ashground::kit::parsecap [join $bad \n] 2.00 0.15} m1] [string match {*line 3*not twelve numbers*} $m1] \
        [catch {::ashground::kit::parsecap [join [lrange $rows 0 4] \n] 2.00 0.15} m2] [string match {*5 rows, expected 13*} $m2] \
        [catch {::ashground::kit::parsecap [join $flip \n] 2.00 0.15} m3] [string match {*line 1, device xa*not capacitive*} $m3] \
        [catch {::ashground::kit::parsecap "" 2.00 0.15} m4] [string match {*no data*} $m4]
} -result {1 1 1 1 1 1 1 1}

test kit-6.5 {a fixture without caps, a point without C_G, or a short table, fails naming it} -body {
    set ok [dict create CJ_A [lrepeat 13 1e-15] CJ_P [lrepeat 13 1e-16] CJ_W [lrepeat 13 3e-16] C_G [lrepeat 13 8e-15]]
    set k {pfet_01v8 0.15 2.00 ss 125}
    set f0 [makeFile "dict create fits {} caps {{$k} {$ok}}" c0.tcl]
    set f1 [makeFile "dict create fits {}" c1.tcl]
    set f2 [makeFile "dict create caps {{$k} {[dict remove $ok C_G]}}" c2.tcl]
    set f3 [makeFile "dict create caps {{$k} {[dict replace $ok CJ_P [lrepeat 12 1e-16]]}}" c3.tcl]
    list [dict size [::ashground::kit::loadcaps $f0]] \
        [catch {::ashground::kit::loadcaps $f1} m1] [string match "*c1.tcl': no key caps*" $m1] \
        [catch {::ashground::kit::loadcaps $f2} m2] [string match "*c2.tcl': caps point '$k' has no C_G" $m2] \
        [catch {::ashground::kit::loadcaps $f3} m3] [string match "*c3.tcl': caps point '$k' CJ_P holds 12 values, not 13" $m3] \
        [catch {::ashground::kit::get [::ashground::kit::loadcaps $f0] pfet_01v8 0.15 2.00 tt 27 "kit capacitance"} m4] $m4
} -result {1 1 1 1 1 1 1 1 {kit capacitance: no point pfet_01v8 L 0.15 um W 2.00 um tt 27 C}}

test kit-6.6 {the periphery's sized parts are fitted at both ends of the bin of 2.00 um, and driven at both ends of each bin in 0.42 to 2.00 um} -body {
    set s [::ashground::spec::load $::defaultspec]
    list [lrange [::ashground::kit::devices $s] end-2 end] [::ashground::kit::drivewidths $model nfet_01v8 0.15] \
        [::ashground::kit::drivewidths $model pfet_01v8_lvt 0.35] \
        [llength [::ashground::kit::drivedevices $s]] [lrange [::ashground::kit::capdevices $s] 0 end]
} -result {{{pfet_01v8_lvt 0.35 2.00} {pfet_01v8_lvt 0.35 1.00} {nfet_01v8 0.15 1.00}} {0.42 0.54 0.55 0.99 1.00 2.00} {0.42 0.54 0.55 0.99 1.00 2.00} 12 {{nfet_01v8_lvt 0.15 0.42} {pfet_01v8_lvt 0.35 2.00} {pfet_01v8 0.15 2.00} {nfet_01v8 0.15 2.00} {nfet_01v8 0.50 2.00}}}

test kit-6.10 {the pfet_01v8 precharge that no spec names is kept: fitted at 1.00 and 2.00 um, driven at every drive width, at 15 points} -body {
    set fits [::ashground::kit::load $fixture]
    set drive [::ashground::kit::loaddrive $fixture]
    set n 0; set m 0
    foreach process {tt ss ff sf fs} {
        foreach temp {-40 27 125} {
            foreach w {1.00 2.00} { incr n [expr {![catch {::ashground::kit::get $fits pfet_01v8 0.15 $w $process $temp}]}] }
            foreach w [::ashground::kit::drivewidths $model pfet_01v8 0.15] {
                incr m [expr {![catch {::ashground::kit::get $drive pfet_01v8 0.15 $w $process $temp "kit drive"}]}]
            }
        }
    }
    list $::ashground::kit::kept $n $m
} -result {{{pfet_01v8 0.15}} 30 90}

# A second simulation: dc sweeps of nfet_01v8 1.35/0.15 um and pfet_01v8 1.01/0.15 um (the first sizes) and of
# pfet_01v8_lvt 1.58/0.35 um (the lvt precharge's L, 0.03 um under its finger), at ss, 125 C, V_GS 1.08 V,
# against the drive decks around each width, linear in 1 / W between them
set sweep [list "* output curves of two finger widths between drive decks" ".lib \"$model\" ss" ".temp 125" \
    "vdn dn 0 0" "vgn gn 0 1.08" "xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 nf=1" \
    "vdp dp 0 0" "vgp gp 0 -1.08" "xp dp gp 0 0 sky130_fd_pr__pfet_01v8 w=1.01 l=0.15 nf=1" \
    "vdl dl 0 0" "vgl gl 0 -1.08" "xl dl gl 0 0 sky130_fd_pr__pfet_01v8_lvt w=1.58 l=0.35 nf=1" \
    ".control" "dc vdn 0 1.2 0.01" "wrdata n.dat i(vdn)" "dc vdp 0 -1.2 -0.01" "wrdata p.dat i(vdp)" \
    "dc vdl 0 -1.2 -0.01" "wrdata l.dat i(vdl)" ".endc" ".end"]
set sweepdir [::ashground::kit::rundeck [file join $::ashground::kit::builddir outsweep] [join $sweep \n]]
exec {*}[::ashground::kit::ngcmd $sweepdir]
proc swept {name v w} {
    set f [open [file join $::sweepdir $name.dat] r]
    set rows [split [string trim [read $f]] \n]
    close $f
    foreach r $rows {
        if {abs(abs([lindex $r 0]) - $v) < 1e-6} { return [expr {abs([lindex $r 1]) / $w}] }
    }
    error "no row at $v V in $name.dat"
}

test kit-6.7 {drive: the kit's output curves between drive widths against a dc sweep at the sized width (3 %)} -body {
    set drive [::ashground::kit::loaddrive $fixture]
    set out {}
    foreach {type l w name} {nfet_01v8 0.15 1.35 n pfet_01v8 0.15 1.01 p pfet_01v8_lvt 0.35 1.58 l} {
        set p [::ashground::kit::get [::ashground::kit::load $fixture] $type $l 2.00 ss 125]
        set nodes [lmap x [::ashground::kit::drivewidths $model $type $l] {
            list $x [::ashground::kit::get $drive $type $l $x ss 125 "kit drive"] }]
        foreach v {1.08 0.5 0.1} {
            lappend out [near [::ashground::kit::idrive $p $nodes $w 1.08 $v 0.0] [swept $name $v $w] 0.03]
        }
    }
    set out
} -result {1 1 1 1 1 1 1 1 1}

# The same at sf, -40 C, where the precharge is slowest: pfet_01v8 1.84/0.15 um at V_SG 1.08 V, near its
# threshold, pfet_01v8_lvt 1.58/0.35 um and nfet_01v8 1.81/0.15 um at V_GS 1.08 V
set cold [list "* output curves at sf, -40 C" ".lib \"$model\" sf" ".temp -40" \
    "vdn dn 0 0" "vgn gn 0 1.08" "xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=1.81 l=0.15 nf=1" \
    "vdp dp 0 0" "vgp gp 0 -1.08" "xp dp gp 0 0 sky130_fd_pr__pfet_01v8 w=1.84 l=0.15 nf=1" \
    "vdl dl 0 0" "vgl gl 0 -1.08" "xl dl gl 0 0 sky130_fd_pr__pfet_01v8_lvt w=1.58 l=0.35 nf=1" \
    ".control" "dc vdn 0 1.2 0.01" "wrdata n.dat i(vdn)" "dc vdp 0 -1.2 -0.01" "wrdata p.dat i(vdp)" \
    "dc vdl 0 -1.2 -0.01" "wrdata l.dat i(vdl)" ".endc" ".end"]
set colddir [::ashground::kit::rundeck [file join $::ashground::kit::builddir outsweep_cold] [join $cold \n]]
exec {*}[::ashground::kit::ngcmd $colddir]

test kit-6.9 {drive at sf, -40 C: the output curves between drive widths against a dc sweep (3 %); every drive width at 15 points} -body {
    set drive [::ashground::kit::loaddrive $fixture]
    set fits [::ashground::kit::load $fixture]
    set keep $::sweepdir
    set ::sweepdir $colddir
    set out {}
    foreach {type l w name} {nfet_01v8 0.15 1.81 n pfet_01v8 0.15 1.84 p pfet_01v8_lvt 0.35 1.58 l} {
        set p [::ashground::kit::get $fits $type $l 2.00 sf -40]
        set nodes [lmap x [::ashground::kit::drivewidths $model $type $l] {
            list $x [::ashground::kit::get $drive $type $l $x sf -40 "kit drive"] }]
        foreach v {1.08 0.5 0.1} {
            lappend out [near [::ashground::kit::idrive $p $nodes $w 1.08 $v 0.0] [swept $name $v $w] 0.03]
        }
    }
    set ::sweepdir $keep
    set points {}
    foreach dev [::ashground::kit::drivedevices [::ashground::spec::load $::defaultspec]] {
        foreach process {tt ss ff sf fs} {
            foreach temp {-40 27 125} {
                if {![catch {::ashground::kit::get $drive {*}$dev $process $temp "kit drive"}]} { lappend points $dev }
            }
        }
    }
    list $out [llength $points] [dict size $drive]
} -result {{1 1 1 1 1 1 1 1 1} 180 270}

test kit-6.8 {drive: a current against the channel, a short table or a width off the decks is an error} -body {
    set rows [lrepeat 175 "0.5 1e-5"]
    list [catch {::ashground::kit::parsedrive [join [lreplace $rows 3 3 "0.15 -2e-9"] \n] nfet_01v8 1.0} m1] \
        [string match {*line 4*against the channel*} $m1] \
        [dict size [::ashground::kit::parsedrive [join [lreplace $rows 0 0 "0.0 -5e-24"] \n] nfet_01v8 1.0]] \
        [catch {::ashground::kit::parsedrive [join [lrange $rows 0 99] \n] nfet_01v8 1.0} m2] [string match {*100 rows, expected 175*} $m2] \
        [catch {::ashground::kit::between {0.42 1.00 2.00} 2.5} m3] [string match {*2.5 um is outside*} $m3]
} -result {1 1 1 1 1 1 1}

finish
