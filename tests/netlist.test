source [file join [file dirname [file normalize [info script]]] testlib.tcl]

set ::sizes0 [::ashground::size::sizes [::ashground::spec::load $::defaultspec]]
set ::g0 [::ag::bitcell::geometry $::sizes0]
set ::spec1 [dict create name tile16x16 rows 16 cols 16]

# the device lines of a subcircuit, without comments, in the order written
proc body {text} {
    set out {}
    foreach line [split $text \n] {
        if {$line eq "" || [string index $line 0] eq "*"} continue
        lappend out [regsub -all {\s+} [string trim $line] " "]
    }
    return $out
}

# AD/AS/PD/PS expected here are the values Magic's extraction of the drawn cell reported (signoff run --only
# drc,lvs,pex on the default spec; the Q and QB regions 0.43575 um2 and 3.685 um), rounded as the writer
# prints, not the writer's own arithmetic.
test netlist-bitcell-1 {ag_bitcell: ports, devices, sizes and diffusion as drawn} -body {
    body [::ashground::netlist::bitcell $::spec1 $::sizes0 $::g0]
} -result [list \
    {.subckt ag_bitcell BL BLB WL VDD VXGND VSS} \
    {Xma1 BL WL Q VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.4357 ps=3.685} \
    {Xma2 BLB WL QB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.4357 ps=3.685} \
    {Xmn1 Q QB VXGND VSS sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.50 ad=0.4357 pd=3.685 as=0.8064 ps=3.84} \
    {Xmn2 QB Q VXGND VSS sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.50 ad=0.4357 pd=3.685 as=0.8064 ps=3.84} \
    {Xmp1 Q QB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1197 pd=1.41 as=0.1008 ps=0.9} \
    {Xmp2 QB Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1197 pd=1.41 as=0.1008 ps=0.9} \
    {.ends ag_bitcell}]

test netlist-footswitch-1 {ag_footswitch: one device per finger, VSSA on the end rows} -body {
    body [::ashground::netlist::footswitch $::spec1 $::sizes0]
} -result [list \
    {.subckt ag_footswitch VXGND VSSA FS VSS} \
    {Xmx0 VXGND FS VSSA VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.28 pd=2.28 as=0.57 ps=4.57} \
    {Xmx1 VXGND FS VSSA VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.28 pd=2.28 as=0.28 ps=2.28} \
    {Xmx2 VXGND FS VSSA VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.28 pd=2.28 as=0.28 ps=2.28} \
    {Xmx3 VXGND FS VSSA VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.28 pd=2.28 as=0.57 ps=4.57} \
    {.ends ag_footswitch}]

test netlist-clamp-1 {ag_clamp: 29 fingers in 6 columns of 5, 5, 5, 5, 5, 4; body on VDD; end rows as drawn} -body {
    set b [body [::ashground::netlist::clamp $::spec1 $::sizes0 $::g0]]
    list [llength $b] [lindex $b 0] [lindex $b 1] [lindex $b 5] [lindex $b end-1] [lindex $b end]
} -result [list 31 {.subckt ag_clamp VXGND VSSA VDD} \
    {Xmy0_0 VSSA VSSA VXGND VDD sky130_fd_pr__pfet_01v8_lvt w=0.70 l=0.45 ad=0.098 pd=0.98 as=0.1995 ps=1.97} \
    {Xmy0_4 VSSA VSSA VXGND VDD sky130_fd_pr__pfet_01v8_lvt w=0.70 l=0.45 ad=0.1995 pd=1.97 as=0.098 ps=0.98} \
    {Xmy5_3 VSSA VSSA VXGND VDD sky130_fd_pr__pfet_01v8_lvt w=0.70 l=0.45 ad=0.098 pd=0.98 as=0.1995 ps=1.97} \
    {.ends ag_clamp}]

test netlist-tile-1 {ag_tile of 2 x 2: instances, the probed cell flat with q_p0/qb_p0, the column, children after} -body {
    body [::ashground::netlist::tile [dict create name t rows 2 cols 2] $::sizes0 $::g0]
} -match glob -result [list \
    {.subckt ag_tile DIN0 DIN1 DOUT0 DOUT1 WL0 WL1 FS0 PRE_B WEN SAE VDDA VDDP VSS VSSA} \
    {Xr0c0 bl0 blb0 WL0 VDDA vxgnd0 VSS ag_bitcell} \
    {Xr0c1_ma1 bl1 WL0 q_p0 VSS *} \
    {Xr0c1_ma2 blb1 WL0 qb_p0 VSS *} \
    {Xr0c1_mn1 q_p0 qb_p0 vxgnd0 VSS *} \
    {Xr0c1_mn2 qb_p0 q_p0 vxgnd0 VSS *} \
    {Xr0c1_mp1 q_p0 qb_p0 VDDA VDDA *} \
    {Xr0c1_mp2 qb_p0 q_p0 VDDA VDDA *} \
    {Xr1c0 bl0 blb0 WL1 VDDA vxgnd0 VSS ag_bitcell} \
    {Xr1c1 bl1 blb1 WL1 VDDA vxgnd0 VSS ag_bitcell} \
    {Xfs0 vxgnd0 VSSA FS0 VSS ag_footswitch} \
    {Xcl0 vxgnd0 VSSA VDDA ag_clamp} \
    {Xpre0 bl0 blb0 PRE_B VDDA ag_precharge} \
    {Xwd0 bl0 blb0 WEN DIN0 VDDP VSS ag_write_driver} \
    {Xsa0 bl0 blb0 SAE outp0 outn0 VDDP VSS ag_sense_amp} \
    {Xol0 outp0 outn0 DOUT0 VDDP VSS ag_output_latch} \
    {Xpre1 bl1 blb1 PRE_B VDDA ag_precharge} \
    {Xwd1 bl1 blb1 WEN DIN1 VDDP VSS ag_write_driver} \
    {Xsa1 bl1 blb1 SAE outp1 outn1 VDDP VSS ag_sense_amp} \
    {Xol1 outp1 outn1 DOUT1 VDDP VSS ag_output_latch} \
    {.ends ag_tile} \
    {.subckt ag_bitcell *} * * * * * * {.ends ag_bitcell} \
    {.subckt ag_footswitch *} * * * * {.ends ag_footswitch} \
    {.subckt ag_clamp *} * * * * * * * * * * * * * * * * * * * * * * * * * * * * * {.ends ag_clamp} \
    {.subckt ag_precharge BL BLB PRE_B VDDA} * {.ends ag_precharge} \
    {.subckt ag_write_driver BL BLB WEN DIN VDDP VSS} * {.ends ag_write_driver} \
    {.subckt ag_sense_amp INP INN SAE OUTP OUTN VDD VSS} * {.ends ag_sense_amp} \
    {.subckt ag_output_latch OUTP OUTN DOUT VDDP VSS} * {.ends ag_output_latch}]

test netlist-geometry-1 {a pull-up too long for the strip stops with the key named} -body {
    set s $::sizes0
    dict set s pullup l 1.5
    ::ag::bitcell::geometry $s
} -returnCodes error -match glob -result {*pullup.l*1.5*}

test netlist-geometry-2 {an access wider than the pull-down stops with the key named} -body {
    set s $::sizes0
    dict set s access w 4.0
    ::ag::bitcell::geometry $s
} -returnCodes error -match glob -result {*access.w*4.0*}

test netlist-geometry-3 {two fingers in a cell device stop with the key named} -body {
    set s $::sizes0
    dict set s pulldown nf 2
    ::ag::bitcell::geometry $s
} -returnCodes error -match glob -result {*pulldown.nf*2*}

# source/drain lengths of the bit cell's strips as ag_bitcell.tcl draws them: the NMOS strip's diffusion
# from 0.14 um to w - 0.14 um, its step to pull-down width the geometry's step clear of the access gates,
# and the PMOS strip's ends 0.145 um past its contacts' centres
proc sd_lengths {g} {
    dict with g {}
    list [expr {$xa1 - 0.14}] [expr {$xg1 - ($xa2 + $step)}] [expr {$xg2 - $xg1 - $Ld}] \
        [expr {($xb1 - $step) - ($xg2 + $Ld)}] [expr {($w - 0.14) - $xb2}] \
        [expr {($xg1 + $Ld - $Lu) - ($xpq - 0.145)}] [expr {($xpqb + 0.145) - ($xg2 + $Lu)}]
}

test netlist-geometry-4 {every source/drain region of the bit cell is at least 0.25 um long (poly.7), in both specs and with a longer access gate} -body {
    set out {}
    foreach s [list $::sizes0 \
        [::ashground::size::sizes [::ashground::spec::load [file join $::repo spec tile16x16_study_pullup.tcl]]] \
        [dict replace $::sizes0 access [dict replace [dict get $::sizes0 access] l 0.30]]] {
        set short [tcl::mathfunc::min {*}[sd_lengths [::ag::bitcell::geometry $s]]]
        lappend out [expr {$short >= 0.25 - 1e-9}]
    }
    set out
} -result {1 1 1}

test netlist-geometry-5 {the pull-down's source/drain beside the access gate is 0.25 um long, so the cell is no wider than poly.7 asks} -body {
    format %.3f [lindex [sd_lengths $::g0] 1]
} -result 0.250

finish
