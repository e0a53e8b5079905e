namespace eval ::ashground::layout {
    variable here [file dirname [file normalize [info script]]]
    variable cells {ag_bitcell ag_footswitch ag_clamp ag_tile ag_sense_amp ag_precharge ag_write_driver ag_output_latch}
}

proc ::ashground::layout::magicrc {spec} {
    if {![info exists ::env(PDK_ROOT)]} { error "layout: PDK_ROOT is not set (the kit's magicrc is \$PDK_ROOT/[dict get $spec kit]/libs.tech/magic/[dict get $spec kit].magicrc)" }
    set rc [file join $::env(PDK_ROOT) [dict get $spec kit] libs.tech magic [dict get $spec kit].magicrc]
    if {![file readable $rc]} { error "layout: no magicrc at $rc" }
    return $rc
}

# the Tcl that magic runs: draw every cell, save .mag, write GDS, then a status line
proc ::ashground::layout::driver {spec sizes} {
    variable here
    set l {}
    lappend l "# Magic driver written by bin/ashground-sizer (lib/ashground/layout/layout.tcl); runs in magic -dnull"
    foreach f {draw.tcl ag_bitcell.tcl ag_periphery.tcl ag_tile.tcl ag_sense_amp.tcl ag_column.tcl} {
        lappend l [list source [file join $here $f]]
    }
    lappend l [list set spec $spec] [list set sizes $sizes]
    lappend l {set status [catch {
    set g [::ag::bitcell::draw $sizes]
    save ag_bitcell
    ::ag::periphery::footswitch $sizes $g
    save ag_footswitch
    set pg [::ag::periphery::clamp $sizes $g]
    save ag_clamp
    set sg [::ag::sense::draw $sizes $g]
    save ag_sense_amp
    set cg [dict create]
    dict set cg ag_precharge [::ag::column::draw_precharge $sizes $g]
    save ag_precharge
    dict set cg ag_write_driver [::ag::column::draw_write_driver $sizes $g]
    save ag_write_driver
    dict set cg ag_output_latch [::ag::column::draw_output_latch $sizes $g]
    save ag_output_latch
    dict for {c d} $cg { dict set cg $c [dict remove $d islands] }
    set tg [::ag::tile::draw $spec $sizes $g $pg [dict remove $sg rows] $cg]
    save ag_tile
    foreach c {ag_bitcell ag_footswitch ag_clamp ag_tile ag_sense_amp ag_precharge ag_write_driver ag_output_latch} {
        load $c
        gds write ../gds/$c.gds
    }
    set f [open ../geometry.tcl w]
    puts $f "# cell geometry (um) written by bin/ashground-sizer (layout stage)"
    puts $f [list dict create ag_bitcell $g ag_periphery $pg ag_tile $tg ag_sense_amp [dict remove $sg rows] {*}$cg]
    close $f
} msg]}
    lappend l {if {$status} { puts "AG_LAYOUT_ERROR: $msg" } else { puts "AG_LAYOUT_DONE" }}
    lappend l {quit -noprompt}
    return [join $l \n]\n
}

proc ::ashground::stage_layout {spec dir} {
    variable ::ashground::layout::cells
    set sizes [::ashground::size::sizes $spec]
    set rc [::ashground::layout::magicrc $spec]
    file mkdir [file join $dir mag] [file join $dir gds]
    set drv [file join $dir mag driver.tcl]
    set f [open $drv w]
    puts -nonewline $f [::ashground::layout::driver $spec $sizes]
    close $f
    set log [file join $dir mag magic.log]
    set here [pwd]
    cd [file join $dir mag]
    set rcode [catch {exec magic -dnull -noconsole -rcfile $rc driver.tcl < /dev/null > magic.log 2>@1} err]
    cd $here
    set text [read [set fh [open $log]]][close $fh]
    if {[regexp {AG_LAYOUT_ERROR: ([^\n]*)} $text -> msg]} { error "layout: $msg (see $log)" }
    if {$rcode || ![string match *AG_LAYOUT_DONE* $text]} { error "layout: magic did not finish (see $log)" }
    foreach c $cells {
        if {![file exists [file join $dir gds $c.gds]]} { error "layout: magic wrote no [file join gds $c.gds]" }
    }
}
