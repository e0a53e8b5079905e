source [file join [file dirname [file normalize [info script]]] testlib.tcl]

set ::sizes0 [::ashground::size::sizes [::ashground::spec::load $::defaultspec]]
set ::g0 [::ag::bitcell::geometry $::sizes0]
set ::spec1 [dict create name tile16x16]

proc body {text} {
    set out {}
    foreach line [split $text \n] {
        if {$line eq "" || [string index $line 0] eq "*"} continue
        lappend out [regsub -all {\s+} [string trim $line] " "]
    }
    return $out
}

# the default sizes with changes, pairs of a key path and a value
proc sized {args} {
    set s $::sizes0
    foreach {path v} $args { dict set s {*}$path $v }
    return $s
}

proc um {x} { format %.3f $x }
proc span {xs} { lmap x $xs { um $x } }

# NETLISTS
# AD/AS/PD/PS below are the values Magic's extraction of the drawn cells reported (signoff run --only drc,lvs
# of one finger of 1.00 um each, the default sizes when the cells were drawn, and of precharge 3 x 0.84 um,
# write driver 3 x 1.37 um), rounded as the writer prints.

# The precharge cells were drawn and extracted with pfet_01v8 fingers at L 0.15 um, so these two keep that
# device. The diffusion between the gates does not depend on L.
test column-precharge-1 {ag_precharge: equaliser and one finger each to BL and BLB, all gates on PRE_B} -body {
    body [::ashground::netlist::precharge $::spec1 [sized {precharge nf} 1 {precharge w} 1.00 {precharge type} pfet_01v8 \
        {precharge l} 0.15] $::g0]
} -result [list \
    {.subckt ag_precharge BL BLB PRE_B VDDA} \
    {Xeq BL PRE_B BLB VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.1197 ps=1.41} \
    {Xpre_bl0 BL PRE_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.285 pd=2.57 as=0.14 ps=1.28} \
    {Xpre_blb0 BLB PRE_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.285 pd=2.57 as=0.14 ps=1.28} \
    {.ends ag_precharge}]

test column-precharge-2 {ag_precharge with 3 fingers of 0.84 um: end rows on BL and BLB, shared rows halved} -body {
    body [::ashground::netlist::precharge $::spec1 [sized {precharge nf} 3 {precharge w} 0.84 {precharge type} pfet_01v8 \
        {precharge l} 0.15] $::g0]
} -result [list \
    {.subckt ag_precharge BL BLB PRE_B VDDA} \
    {Xeq BL PRE_B BLB VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.1197 ps=1.41} \
    {Xpre_bl0 BL PRE_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 pd=2.25 as=0.1176 ps=1.12} \
    {Xpre_bl1 BL PRE_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1176 pd=1.12 as=0.1176 ps=1.12} \
    {Xpre_bl2 BL PRE_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1176 pd=1.12 as=0.1176 ps=1.12} \
    {Xpre_blb0 BLB PRE_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1176 pd=1.12 as=0.1176 ps=1.12} \
    {Xpre_blb1 BLB PRE_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1176 pd=1.12 as=0.1176 ps=1.12} \
    {Xpre_blb2 BLB PRE_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 pd=2.25 as=0.1176 ps=1.12} \
    {.ends ag_precharge}]

test column-precharge-3 {ag_precharge of the default sizes: 2 lvt fingers of 1.61/0.35 um a side, drains as pfet_01v8 0.15 at the same width} -body {
    set lvt [body [::ashground::netlist::precharge $::spec1 $::sizes0 $::g0]]
    set std [body [::ashground::netlist::precharge $::spec1 [sized {precharge type} pfet_01v8 {precharge l} 0.15] $::g0]]
    set fingers [lsearch -all -inline $lvt {Xpre_*}]
    list [llength $fingers] [llength [lsearch -all $fingers {* sky130_fd_pr__pfet_01v8_lvt w=1.61 l=0.35 *}]] \
        [expr {[string map {pfet_01v8_lvt pfet_01v8 l=0.35 l=0.15} $lvt] eq $std}]
} -result {4 4 1}

# the logic devices pinned at 0.42/0.84 um, the sizes at which the expected diffusion was read off Magic
test column-write-1 {ag_write_driver: WEN over DINB from BL, WEN over DIN from BLB, DINB from the inverter} -body {
    body [::ashground::netlist::write_driver $::spec1 [sized {write_driver nf} 1 {write_driver w} 1.00 {logic_n w} 0.42 {logic_p w} 0.84] $::g0]
} -result [list \
    {.subckt ag_write_driver BL BLB WEN DIN VDDP VSS} \
    {Xbl_dinb0 STACK_BL DINB VSS VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.14 pd=1.28 as=0.285 ps=2.57} \
    {Xbl_wen0 BL WEN STACK_BL VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.285 pd=2.57 as=0.14 ps=1.28} \
    {Xblb_din0 STACK_BLB DIN VSS VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.14 pd=1.28 as=0.285 ps=2.57} \
    {Xblb_wen0 BLB WEN STACK_BLB VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.285 pd=2.57 as=0.14 ps=1.28} \
    {Xinv_n DINB DIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.1197 ps=1.41} \
    {Xinv_p DINB DIN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 pd=2.25 as=0.2394 ps=2.25} \
    {.ends ag_write_driver}]

test column-write-2 {ag_write_driver with 3 fingers of 1.37 um: three of each device, the stacks' end rows full} -body {
    set b [body [::ashground::netlist::write_driver $::spec1 [sized {write_driver nf} 3 {write_driver w} 1.37] $::g0]]
    set count {}
    foreach line [lrange $b 1 end-1] {
        lassign $line name d g s body
        dict incr count "$d $g $s $body"
    }
    list [llength $b] [lindex $b 1] [lindex $b 6] [lindex $b 7] [dict get $count {BL WEN STACK_BL VSS}] \
        [dict get $count {STACK_BL DINB VSS VSS}] [dict get $count {BLB WEN STACK_BLB VSS}] [dict get $count {STACK_BLB DIN VSS VSS}]
} -result [list 16 \
    {Xbl_dinb0 STACK_BL DINB VSS VSS sky130_fd_pr__nfet_01v8 w=1.37 l=0.15 ad=0.1918 pd=1.65 as=0.3905 ps=3.31} \
    {Xbl_wen2 BL WEN STACK_BL VSS sky130_fd_pr__nfet_01v8 w=1.37 l=0.15 ad=0.3905 pd=3.31 as=0.1918 ps=1.65} \
    {Xblb_din0 STACK_BLB DIN VSS VSS sky130_fd_pr__nfet_01v8 w=1.37 l=0.15 ad=0.1918 pd=1.65 as=0.3905 ps=3.31} \
    3 3 3 3]

test column-latch-1 {ag_output_latch: DB = NAND(OUTP, D), D = NAND(OUTN, DB), DOUT = NOT DB} -body {
    body [::ashground::netlist::output_latch $::spec1 [sized {logic_n w} 0.42 {logic_p w} 0.84] $::g0]
} -result [list \
    {.subckt ag_output_latch OUTP OUTN DOUT VDDP VSS} \
    {Xout_n DOUT DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.1197 ps=1.41} \
    {Xout_p DOUT DB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 pd=2.25 as=0.2394 ps=2.25} \
    {Xd_outn_p D OUTN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1176 pd=1.12 as=0.2394 ps=2.25} \
    {Xd_db_p D DB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1176 pd=1.12 as=0.1176 ps=1.12} \
    {Xdb_d_p DB D VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1176 pd=1.12 as=0.1176 ps=1.12} \
    {Xdb_outp_p DB OUTP VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1176 pd=1.12 as=0.2394 ps=2.25} \
    {Xd_outn_n D OUTN STACK_D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.0588 ps=0.7} \
    {Xd_db_n STACK_D DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.7 as=0.0588 ps=0.7} \
    {Xdb_d_n STACK_DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.7 as=0.0588 ps=0.7} \
    {Xdb_outp_n DB OUTP STACK_DB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.0588 ps=0.7} \
    {.ends ag_output_latch}]

# SIZES THAT DO NOT FIT
# The draw procs take these geometry procs' results, so a refusal here stops the layout stage.

foreach {name cell args pattern} {
    pre_nf9   precharge    {{precharge nf} 9}                  {*'periphery.precharge.nf'*'9'*}
    pre_nf0   precharge    {{precharge nf} 0}                  {*'periphery.precharge.nf'*'0'*}
    pre_w201  precharge    {{precharge w} 2.01}                {*'periphery.precharge.w'*'2.01'*}
    pre_w041  precharge    {{precharge w} 0.41}                {*'periphery.precharge.w'*'0.41'*}
    pre_nfet  precharge    {{precharge type} nfet_01v8}        {*'periphery.precharge.type'*'nfet_01v8'*}
    eq_nf2    precharge    {{equaliser nf} 2}                  {*'periphery.equaliser.nf'*'2'*}
    eq_long   precharge    {{equaliser l} 2.0}                 {*'periphery.equaliser.l'*'2.0'*}
    wd_nf9    write_driver {{write_driver nf} 9}               {*'periphery.write_driver.nf'*'9'*}
    wd_w25    write_driver {{write_driver w} 2.5}              {*'periphery.write_driver.w'*'2.5'*}
    wd_pfet   write_driver {{write_driver type} pfet_01v8}     {*'periphery.write_driver.type'*'pfet_01v8'*}
    wd_lp     write_driver {{logic_p l} 0.20}                  {*'periphery.logic_p.l'*'0.20'*}
    wd_ln_nf2 write_driver {{logic_n nf} 2}                    {*'periphery.logic_n.nf'*'2'*}
    la_lp     output_latch {{logic_p l} 0.25}                  {*'periphery.logic_p.l'*'0.25'*}
    la_long   output_latch {{logic_n l} 0.41 {logic_p l} 0.41} {*'periphery.logic_n.l'*'0.41'*}
    la_w      output_latch {{logic_p w} 0.30}                  {*'periphery.logic_p.w'*'0.30'*}
} {
    test column-refuse-$name "$cell refuses $args with an error naming the key" -body {
        ::ag::column::$cell [sized {*}$args] $::g0
    } -returnCodes error -match glob -result $pattern
}

test column-refuse-netlist {the netlist writer refuses what the drawing refuses} -body {
    ::ashground::netlist::write_driver $::spec1 [sized {write_driver nf} 12] $::g0
} -returnCodes error -match glob -result {*'periphery.write_driver.nf'*'12'*}

# PIN AND RAIL CONTRACT

# metal2 runs of NET in geometry G
proc runs {g net} { lmap r [dict get $g m2] { if {[lindex $r 0] ne $net} continue; lrange $r 1 4 } }

set ::cases {{1 1.00} {3 0.84} {8 2.00} {5 0.42} {2 1.37}}

test column-contract-bitlines {precharge and write driver carry BL and BLB on metal2 at the bit cell's x over their height} -body {
    set out {}
    foreach c $::cases {
        lassign $c nf w
        set s [sized {precharge nf} $nf {precharge w} $w {write_driver nf} $nf {write_driver w} $w]
        foreach cell {precharge write_driver} {
            set g [::ag::column::$cell $s $::g0]
            set h [dict get $g h]
            foreach net {BL BLB} key {bl_x blb_x} {
                lassign [lindex [runs $g $net] 0] x1 y1 x2 y2
                if {[span [list $x1 $x2]] ne [span [dict get $::g0 $key]] || [um $y1] ne "0.000" || [um $y2] ne [um $h]} {
                    lappend out "$cell $c $net: $x1 $y1 $x2 $y2"
                }
            }
            if {[um [dict get $g w]] ne [um [dict get $::g0 w]]} { lappend out "$cell $c: w [dict get $g w]" }
        }
    }
    list [span [dict get $::g0 bl_x]] [span [dict get $::g0 blb_x]] $out
} -result {{0.145 0.425} {2.855 3.135} {}}

test column-contract-precharge {the precharge keeps nwell 0.50 um and metal1 0.20 um off its bottom edge} -body {
    set out {}
    foreach c $::cases {
        lassign $c nf w
        set g [::ag::column::precharge [sized {precharge nf} $nf {precharge w} $w] $::g0]
        lappend out [expr {[lindex [dict get $g nwell_y] 0] >= 0.50 - 1e-9 && [lindex [dict get $g pre_b_y] 0] >= 0.20 - 1e-9
            && [lindex [dict get $g vdda_y] 1] <= [dict get $g h] - 0.20 + 1e-9}]
    }
    set out
} -result {1 1 1 1 1}

test column-contract-din {DIN on metal2 centred at 1.640 um up to the top edge, nothing else there between the bitlines} -body {
    set out {}
    foreach c $::cases {
        lassign $c nf w
        set g [::ag::column::write_driver [sized {write_driver nf} $nf {write_driver w} $w] $::g0]
        set h [dict get $g h]
        lassign [lindex [runs $g DIN] 0] x1 y1 x2 y2
        set near {}
        foreach r [dict get $g m2] {
            lassign $r net a - b top
            if {$net ni {DIN BL BLB} && $b > 0.425 && $a < 2.855 && $top > $h - 0.30} { lappend near $net }
        }
        lappend out [list [um [expr {($x1 + $x2) / 2.0}]] [um [expr {$x2 - $x1}]] [expr {[um $y2] eq [um $h]}] $near]
    }
    lsort -unique $out
} -result {{1.640 0.280 1 {}}}

test column-contract-latch {latch pins: OUTP at 2.00 and OUTN at 1.20 up to the top, DOUT at 1.60 down to the bottom, 0.28 um wide} -body {
    set g [::ag::column::output_latch $::sizes0 $::g0]
    set h [dict get $g h]
    set out {}
    foreach net {OUTP OUTN DOUT} {
        lassign [lindex [runs $g $net] 0] x1 y1 x2 y2
        lappend out $net [um [expr {($x1 + $x2) / 2.0}]] [um [expr {$x2 - $x1}]] \
            [expr {$net eq "DOUT" ? [um $y1] eq "0.000" : [um $y2] eq [um $h]}]
    }
    set inside 1
    foreach r [dict get $g m2] {
        if {[lindex $r 1] < 0.14 - 1e-9 || [lindex $r 3] > [dict get $g w] - 0.14 + 1e-9} { set inside 0 }
    }
    lappend out $inside
} -result {OUTP 2.000 0.280 1 OUTN 1.200 0.280 1 DOUT 1.600 0.280 1 1}

test column-contract-rails {every rail lies inside its cell, 0.14 um or more from the next} -body {
    set out {}
    foreach {cell keys} {precharge {pre_b_y vdda_y} write_driver {vss_y wen_y vss2_y vddp_y} output_latch {vss_y vddp_y}} {
        set g [::ag::column::$cell $::sizes0 $::g0]
        set ys [lsort -real -index 0 [lmap k $keys { dict get $g $k }]]
        set ok [expr {[lindex $ys 0 0] >= 0 && [lindex $ys end 1] <= [dict get $g h] + 1e-9}]
        foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] { if {[lindex $b 0] - [lindex $a 1] < 0.14 - 1e-9} { set ok 0 } }
        lappend out $cell $ok
    }
    set out
} -result {precharge 1 write_driver 1 output_latch 1}

finish
