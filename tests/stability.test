# Unit tests of lib/ashground/stability.tcl: eq. 17 to 19 by hand, the pull-up read from a netlist, the
# saturation fit from a sweep, garbled inputs.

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

# PULL-UP FROM A NETLIST

set extracted {.subckt ag_bitcell BL BLB WL VDD VXGND VSS
X0 VDD__label5xt3 qb__label1xt4 q__label0xt1 VDD__label5xt2 sky130_fd_pr__pfet_01v8_lvt ad=0.1008 pd=0.9 as=0.1197 ps=1.41 w=0.42 l=0.35
X1 qb__label1xt1 q__label0xt3 VXGND__label6xt0 VSS__label7xt0 sky130_fd_pr__nfet_01v8_lvt ad=0.36015 pd=3.64 as=0.8064 ps=3.84 w=3.36 l=0.5
X4 qb__label1xt0 q__label0xt4 VDD__label5xt1 VDD__label5xt0 sky130_fd_pr__pfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1008 ps=0.9 w=0.42 l=0.35
.ends}

test stability-2.1 {the pull-up on q of an rc extraction; the one on qb is not taken} -body {
    ::ashground::stability::pullup_of [makeFile $extracted ext.spice]
} -result {pfet_01v8_lvt 0.35 0.42}

test stability-2.2 {the committed schematic gives the same pull-up} -body {
    ::ashground::stability::pullup_of [file join $::repo views netlist tile16x16 ag_bitcell.spice]
} -result {pfet_01v8_lvt 0.35 0.42}

test stability-2.3 {no pfet on q, or a missing file, fails} -body {
    set t [string map {q__label0xt1 n1} $extracted]
    list [catch {::ashground::stability::pullup_of [makeFile $t noq.spice]} m1] [string match {*0 pfets on q*} $m1] \
        [catch {::ashground::stability::pullup_of /nonexistent/ag_bitcell.spice} m2] [string match {*not a file*} $m2]
} -result {1 1 1 1}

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

test stability-3.1 {saturation fit of a made-up sweep by hand: 20 uA and 0.25 V} -body {
    lassign [::ashground::kit::fitsaturation [satsweep] 0.80 sat1.2] i v
    list [near $i 20e-6 1e-6] [near $v 0.25 1e-6]
} -result {1 1}

test stability-3.2 {a garbled or cut saturation sweep fails} -body {
    set l [split [satsweep] \n]
    list [catch {::ashground::kit::fitsaturation [join [lreplace $l 5 5 "0.05 nan"] \n] 0.8 s} m1] \
        [string match {*line 6*not two numbers*} $m1] \
        [catch {::ashground::kit::fitsaturation [join [lrange $l 0 60] \n] 0.8 s} m2] [string match {*61 rows*} $m2]
} -result {1 1 1 1}

finish
