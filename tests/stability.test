source [file join [file dirname [file normalize [info script]]] testlib.tcl]

proc near {x want rel} { expr {abs($x - $want) <= $rel * abs($want)} }

# by hand: C_m 2.5 fF, dV_m 0.8 V, I_psat 8 uA, V_sat 0.3 V, dt 200 ps:
#   Q_m = 2.5e-15 x 0.8 + 8e-6 x 200e-12 x (1 - 0.3 / 1.6) = 2.0e-15 + 1.3e-15 = 3.3e-15 C
#   C_n = Q_m / (1.2 - 0.8) = 8.25e-15 F
test stability-1.1 {Q_m and C_n at 200 ps against the hand calculation} -body {
    set q [::ashground::stability::qm 2.5e-15 0.8 8e-6 0.3 200e-12]
    set c [::ashground::stability::cn 2.5e-15 1.2 0.4 200e-12 8e-6 0.3 symmetric]
    list [near $q 3.3e-15 1e-9] [near $c 8.25e-15 1e-9]
} -result {1 1}

# at 1 ps the pull-up adds 0.0065 fC: C_n = (2.0e-15 + 6.5e-18) / 0.4 = 5.01625e-15 F (DR-7: twice C_m)
test stability-1.2 {C_n at 1 ps is C_m dV_m / V_XGND within 0.4 %; a factor of 2 in C_m shows} -body {
    set c [::ashground::stability::cn 2.5e-15 1.2 0.4 1e-12 8e-6 0.3 symmetric]
    set c2 [::ashground::stability::cn 5.0e-15 1.2 0.4 1e-12 8e-6 0.3 symmetric]
    list [near $c 5.01625e-15 1e-9] [near $c [expr {2.5e-15 * 0.8 / 0.4}] 0.004] [near $c2 $c 0.5]
} -result {1 1 0}

# a pull-up that never saturates (V_sat 1.0 V over dV_m 0.8 V): it supplies I_psat V_SD / V_sat, V_SD
# ramping to 0.8 V: 8e-6 x 0.8 x 200e-12 / (2 x 1.0) = 0.64e-15 C
test stability-1.3 {Q_m of a pull-up that stays linear} -body {
    near [::ashground::stability::qm 2.5e-15 0.8 8e-6 1.0 200e-12] [expr {2.0e-15 + 0.64e-15}] 1e-9
} -result 1

test stability-1.4 {garbled inputs fail naming them} -body {
    list [catch {::ashground::stability::qm 2.5e-15 0.8 nan 0.3 1e-12} m1] [string match {*ipsat = 'nan'*} $m1] \
        [catch {::ashground::stability::qm -1e-15 0.8 8e-6 0.3 1e-12} m2] [string match {*cm = '-1e-15'*} $m2] \
        [catch {::ashground::stability::cn 2.5e-15 1.2 0.4 1e-12 8e-6 0.3 twosided} m3] [string match {*twosided*} $m3] \
        [catch {::ashground::stability::cn 2.5e-15 1.2 1.3 1e-12 8e-6 0.3 symmetric} m4] [string match {*not between*} $m4]
} -result {1 1 1 1 1 1 1 1}

# THE CELL FROM A NETLIST

set extracted {.subckt ag_bitcell BL BLB WL VDD VXGND VSS
X0 VDD__label5xt3 qb__label1xt4 q__label0xt1 VDD__label5xt2 sky130_fd_pr__pfet_01v8_lvt ad=0.1008 pd=0.9 as=0.1197 ps=1.41 w=0.42 l=0.35
X1 qb__label1xt1 q__label0xt3 VXGND__label6xt0 VSS__label7xt0 sky130_fd_pr__nfet_01v8_lvt ad=0.36015 pd=3.64 as=0.8064 ps=3.84 w=3.36 l=0.5
X2 q__label0xt2 WL__label4xt1 BL__label2xt0 VSS__label7xt1 sky130_fd_pr__nfet_01v8_lvt ad=0.36015 pd=3.64 as=0.1197 ps=1.41 w=0.42 l=0.15
X3 VXGND__label6xt1 qb__label1xt3 q__label0xt0 VSS__label7xt3 sky130_fd_pr__nfet_01v8_lvt ad=0.8064 pd=3.84 as=0.36015 ps=3.64 w=3.36 l=0.5
X4 qb__label1xt0 q__label0xt4 VDD__label5xt1 VDD__label5xt0 sky130_fd_pr__pfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1008 ps=0.9 w=0.42 l=0.35
.ends}

test stability-2.1 {pull-up and pull-down of q in an rc extraction; the devices of qb and the access device are not taken} -body {
    ::ashground::stability::cell_of [makeFile $extracted ext.spice]
} -result {pullup {pfet_01v8_lvt 0.35 0.42} pulldown {nfet_01v8_lvt 0.50 3.36}}

test stability-2.2 {the committed schematics give the cells of both specs} -body {
    list [::ashground::stability::cell_of [file join $::repo views netlist tile16x16 ag_bitcell.spice]] \
        [::ashground::stability::pullup_of [file join $::repo views netlist tile16x16_study_pullup ag_bitcell.spice]]
} -result {{pullup {pfet_01v8_lvt 0.35 0.42} pulldown {nfet_01v8_lvt 0.50 3.36}} {pfet_01v8 0.35 0.42}}

test stability-2.3 {no pfet on q, no pull-down of q, or a missing file, fails} -body {
    set t1 [string map {q__label0xt1 n1} $extracted]
    set t2 [string map {VXGND__label6xt1 n2} $extracted]
    list [catch {::ashground::stability::cell_of [makeFile $t1 noq.spice]} m1] [string match {*0 pullups of q*} $m1] \
        [catch {::ashground::stability::cell_of [makeFile $t2 nopd.spice]} m2] [string match {*0 pulldowns of q*} $m2] \
        [catch {::ashground::stability::cell_of /nonexistent/ag_bitcell.spice} m3] [string match {*not a file*} $m3]
} -result {1 1 1 1 1 1}

# THE PRINTOUT AT ONE POINT BY HAND (DR-7)

# tests/fixtures/qcrit_tt_27_1.2.txt, the bench on the extracted cell at tt 27 C 1.2 V: C_m 12.14 fF,
# C_qqb 4.94 fF, model C_n 34.17 fF at 1 ps. By hand: k = 4.94 / (34.17 + 12.14) = 0.10667,
# dV = 0.8 / (1 - k) = 0.89553 V, dV_QB = k dV = 0.09553 V; through C_n 34.17 x (1.2 - 0.89553) = 10.404 fC;
# needed 12.14 x 0.89553 - 4.94 x 0.09553 = 10.400 fC, plus the pull-up's 0.006 fC in 1 ps (I_psat 7.7 uA).
# Eq. 19 as the reference writes it gives C_m dV_m / V_XGND = 24.28 fF.
proc fixture {name} {
    set f [open [file join $::repo tests fixtures qcrit_tt_27_1.2.txt] r]
    set t [read $f]
    close $f
    if {![regexp -line "^$name = (\\S+)" $t -> v]} { error "no $name in the fixture" }
    return $v
}

test stability-3.0 {C_n at 1 ps from the extracted C_m and C_qqb: the printout balances by hand to 0.1 %; a factor of 2 in C_m does not} -body {
    set cm [expr {[fixture cm_ff] * 1e-15}]
    set cc [expr {[fixture cqqb_ff] * 1e-15}]
    set cn [expr {[fixture cn_symmetric_model_ff] * 1e-15}]
    set k [expr {$cc / ($cn + $cm)}]
    set dv [expr {0.8 / (1.0 - $k)}]
    set through [expr {$cn * (1.2 - $dv)}]
    set needed [expr {$cm * $dv - $cc * $k * $dv + 7.7e-6 * 1e-12 * (1.0 - 0.303 / (2.0 * $dv))}]
    set k2 [expr {$cc / ($cn + 2 * $cm)}]
    set dv2 [expr {0.8 / (1.0 - $k2)}]
    set needed2 [expr {2 * $cm * $dv2 - $cc * $k2 * $dv2}]
    list [near $through $needed 1e-3] [near [expr {$cn * (1.2 - $dv2)}] $needed2 0.25] \
        [near [::ashground::stability::cn $cm 1.2 0.4 1e-12 7.7e-6 0.303 symmetric $cc] $cn 2e-3] \
        [near [::ashground::stability::cn $cm 1.2 0.4 1e-12 7.7e-6 0.303 symmetric 0.0] 24.28e-15 2e-3]
} -result {1 0 1 1}

# ONE-SIDED INTEGRATION

proc tt27 {} {
    set fits [::ashground::stability::load_fits]
    dict create pu [list [::ashground::kit::get $fits pfet_01v8_lvt 0.35 0.42 tt 27] 0.42] \
        pd [list [::ashground::kit::get $fits nfet_01v8_lvt 0.50 3.36 tt 27] 3.36]
}

test stability-4.1 {integration: a small C_n keeps the cell, a large one flips it, in both cases} -body {
    set d [tt27]
    lmap {cn cnb} {5e-15 0 60e-15 0 5e-15 5e-15 120e-15 120e-15} {
        ::ashground::stability::flips $d 12.14e-15 4.94e-15 $cn $cnb 1.2 0.4 1e-12 27
    }
} -result {0 1 0 1}

# against the bench at the same point (fixture): 24.76 fF simulated at 1 ps, a factor of 2 shows
test stability-4.2 {one-sided C_n from the integration within 20 % of the simulated one; halved C_m moves it past that} -body {
    set d [tt27]
    set c [::ashground::stability::cn_regenerating $d 12.14e-15 4.94e-15 1.2 0.4 1e-12 27]
    set c2 [::ashground::stability::cn_regenerating $d 6.07e-15 2.47e-15 1.2 0.4 1e-12 27]
    set sim [expr {[fixture cn_onesided_sim_ff] * 1e-15}]
    list [near $c $sim 0.2] [near $c2 $sim 0.2]
} -result {1 0}

# QB coupled to Q by 99 % of its capacitance follows Q down, so nothing flips the cell
test stability-4.3 {a cell that never flips in the bracket fails, never an end} -body {
    ::ashground::stability::cn_regenerating [tt27] 12.14e-15 12.0e-15 1.2 0.4 1e-12 27
} -returnCodes error -match glob -result {*does not flip between*}

# DEVICE CURRENT

# made-up device: ON table 1e-5 A/um from 0.6 V up (1e-6 below), no DIBL, no body effect, V_sat 0.3 V at
# VDD 1.2 V. At V_GS 0.8 V the knee is V_sat itself, so at V_DS 0.3 V, 2 um:
#   I = 2 x 1e-5 x tanh(0.3 / 0.3) / tanh(1.2 / 0.3) = 2e-5 x 0.761594 / 0.999329 = 1.52421e-5 A
test stability-6.1 {drain current of a made-up device by hand; a factor of 2 in W shows} -body {
    set on {}
    for {set k 0} {$k < 25} {incr k} { lappend on [expr {$k < 12 ? 1e-6 : 1e-5}] }
    set p [dict create S 90.0 gamma 0.0 psi_F 0.86 DIBL 0.0 SAT {1.2 1e-5 0.3} ON $on]
    set i [::ashground::stability::drain $p 2.0 0.8 0.3 0.0 27 1.2]
    set i1 [::ashground::stability::drain $p 1.0 0.8 0.3 0.0 27 1.2]
    list [near $i 1.52421e-5 1e-4] [near $i1 1.52421e-5 0.2]
} -result {1 0}

# the second measurement is the kit's saturation sweep (sat1.2): the pull-up pfet_01v8_lvt 0.42/0.35 um at
# tt 27 C, |V_GS| = |V_DS| = 0.80 V, read 18.26 uA/um; the current from sweep b's table reads 19.40 uA/um
# (the 210 sweeps of the fixture agree within -20 to +15 %)
test stability-6.2 {pull-up current from the ON table within 10 % of the saturation sweep; half the table is not} -body {
    set p [::ashground::kit::get [::ashground::stability::load_fits] pfet_01v8_lvt 0.35 0.42 tt 27]
    set isat [lindex [::ashground::kit::saturation $p 1.2] 0]
    set i [::ashground::stability::drain $p 1.0 0.8 0.8 0.0 27 1.2]
    dict set p ON [lmap x [dict get $p ON] { expr {$x / 2.0} }]
    set half [::ashground::stability::drain $p 1.0 0.8 0.8 0.0 27 1.2]
    list [near $i $isat 0.1] [near $half $isat 0.1]
} -result {1 0}

# SATURATION FIT

# made-up pull-up: I = 20 uA x min(V / 0.25, 1) over 0 to 1.2 V: g_ds(0) = 80 uA/V, I_psat at 0.80 V = 20 uA,
# V_sat = 20 / 80 = 0.25 V
proc satsweep {} {
    set rows {}
    for {set k 0} {$k <= 120} {incr k} {
        set v [expr {$k * 0.01}]
        lappend rows [format "%.4e %.6e" [expr {-$v}] [expr {-20e-6 * min($v / 0.25, 1.0)}]]
    }
    join $rows \n
}

test stability-5.1 {saturation fit of a made-up sweep by hand: 20 uA and 0.25 V} -body {
    lassign [::ashground::kit::fitsaturation [satsweep] 0.80 sat1.2] i v
    list [near $i 20e-6 1e-6] [near $v 0.25 1e-6]
} -result {1 1}

test stability-5.2 {a garbled or cut saturation sweep fails} -body {
    set l [split [satsweep] \n]
    list [catch {::ashground::kit::fitsaturation [join [lreplace $l 5 5 "0.05 nan"] \n] 0.8 s} m1] \
        [string match {*line 6*not two numbers*} $m1] \
        [catch {::ashground::kit::fitsaturation [join [lrange $l 0 60] \n] 0.8 s} m2] [string match {*61 rows*} $m2]
} -result {1 1 1 1}

finish
