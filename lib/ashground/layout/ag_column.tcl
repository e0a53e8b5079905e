namespace eval ::ag::column {}
# stand-in cells for the tile's routing only (rails, bitlines, pins)
proc ::ag::column::geometry {cell sizes bitg} {
    set w [dict get $bitg w]
    switch $cell {
        ag_precharge { dict create w $w h 3.0 pre_b_y {0.60 0.90} vdda_y {2.40 2.80} }
        ag_write_driver { dict create w $w h 5.0 wen_y {0.50 0.80} vss_y {1.20 1.60} vddp_y {4.20 4.60} x_din 1.595 }
        ag_output_latch { dict create w $w h 6.0 vddp_y {5.40 5.80} vss_y {0.50 0.90} x_outp 2.00 x_outn 1.20 x_dout 1.60 }
    }
}
proc ::ag::column::draw {cell sizes bitg} {
    namespace import -force ::ag::draw::*
    set g [geometry $cell $sizes $bitg]
    newcell $cell
    set w [dict get $g w]; set h [dict get $g h]
    if {$cell ne "ag_output_latch"} {
        foreach key {bl_x blb_x} name {BL BLB} { lassign [dict get $bitg $key] a b; rect m2 $a 0 $b $h; pin $name m2 $a 1.0 $b 1.2 }
    }
    foreach {k name} {pre_b_y PRE_B vdda_y VDDA wen_y WEN vss_y VSS vddp_y VDDP} {
        if {[dict exists $g $k]} { lassign [dict get $g $k] a b; rect m1 0 $a $w $b; pin $name m1 1.0 $a 1.2 $b }
    }
    if {$cell eq "ag_write_driver"} { set x [dict get $g x_din]; rect m2 [expr {$x-0.14}] [expr {$h-1}] [expr {$x+0.14}] $h; pin DIN m2 [expr {$x-0.14}] [expr {$h-0.3}] [expr {$x+0.14}] $h }
    if {$cell eq "ag_output_latch"} {
        foreach k {x_outp x_outn} n {OUTP OUTN} { set x [dict get $g $k]; rect m2 [expr {$x-0.14}] [expr {$h-1}] [expr {$x+0.14}] $h; pin $n m2 [expr {$x-0.14}] [expr {$h-0.3}] [expr {$x+0.14}] $h }
        set x [dict get $g x_dout]; rect m2 [expr {$x-0.14}] 0 [expr {$x+0.14}] 1; pin DOUT m2 [expr {$x-0.14}] 0 [expr {$x+0.14}] 0.3
    }
    return $g
}
