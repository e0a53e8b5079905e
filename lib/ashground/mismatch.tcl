namespace eval ::ashground::mismatch {
    variable libdir [file dirname [file normalize [info script]]]
    variable builddir [file join [file dirname [file dirname $libdir]] build mismatch]
    variable types {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt}
    variable geometries {{1.00 0.50} {2.00 1.00}}   ;# W L, um
    variable count 200                              ;# instances per geometry
    variable seed 1
    variable process tt
    variable temp 27
    variable icc 1e-7                               ;# A x W/L into each diode
    # Two A_VT estimates from 200 instances each differ by about 7 % (one sigma) on sampling alone, so
    # agreement is asked within three of those. nfet_01v8 falls outside: its card multiplies the mismatch
    # draw by the W and L terms of delvto (1.51 at 1.00/0.50 um, 1.18 at 2.00/1.00 um), so the value used
    # is the larger A_VT, which is the one at the sense amplifier's input finger.
    variable tolerance 0.21
    variable maxjobs 4
}

# STATISTICS

proc ::ashground::mismatch::mean {values} {
    if {![llength $values]} { error "mismatch: no values" }
    set sum 0.0
    foreach v $values { set sum [expr {$sum + $v}] }
    expr {$sum / [llength $values]}
}

# sample standard deviation (N - 1)
proc ::ashground::mismatch::sigma {values} {
    set n [llength $values]
    if {$n < 2} { error "mismatch: $n values, a sigma needs two or more" }
    set m [mean $values]
    set sum 0.0
    foreach v $values { set sum [expr {$sum + ($v - $m) ** 2}] }
    expr {sqrt($sum / ($n - 1))}
}

# A_VT (mV um) of a pair from the V_GS (V) of single devices of W x L (um) at equal current. The pair's
# threshold difference has sqrt(2) times the spread of one device.
proc ::ashground::mismatch::avt_of {vgs w l} {
    expr {sqrt(2.0) * [sigma $vgs] * 1e3 * sqrt($w * $l)}
}

# DECK

proc ::ashground::mismatch::ispfet {type} { string match pfet_* $type }

# Every instance has its own diode node and source. An nfet takes the current into gate and drain; a pfet
# has its source and body at 0 and gives the current out of its drain, so V_SG = -v(node).
proc ::ashground::mismatch::deck {model type} {
    variable geometries
    variable count
    variable seed
    variable process
    variable temp
    variable icc
    set lines [list "* mismatch: sky130_fd_pr__$type, $count instances per geometry, $process $temp C, seed $seed" \
        ".lib \"$model\" ${process}_mm" ".option seed=$seed" ".temp $temp"]
    set probes {}
    foreach geometry $geometries group {a b} {
        lassign $geometry w l
        set current [format %.6g [expr {$icc * $w / $l}]]
        for {set k 1} {$k <= $count} {incr k} {
            set node $group$k
            if {[ispfet $type]} {
                lappend lines "i$node $node 0 $current"
            } else {
                lappend lines "i$node 0 $node $current"
            }
            lappend lines "x$node $node $node 0 0 sky130_fd_pr__$type w=$w l=$l nf=1"
            lappend probes v($node)
        }
    }
    lappend lines .control op "print [join $probes]" .endc .end
    join $lines \n
}

# OUTPUT

# V_GS magnitudes (V) of group (a or b) from the printed lines "v(a17) = 5.93e-01". Every instance must be
# printed exactly once as a finite number, and ngspice must have printed no error.
proc ::ashground::mismatch::parse {text type group} {
    variable count
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|error:|no such vector|singular matrix|timestep too small|aborted} $line]} {
            error "mismatch: ngspice: [string trim $line]"
        }
    }
    set sign [expr {[ispfet $type] ? -1.0 : 1.0}]
    array set seen {}
    foreach line [split $text \n] {
        if {![regexp [format {^\s*v\(%s(\d+)\)\s*=\s*(\S+)\s*$} $group] $line -> k value]} continue
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "mismatch: v($group$k) is '$value', not a number"
        }
        if {[info exists seen($k)]} { error "mismatch: v($group$k) printed twice" }
        set seen($k) [expr {$sign * $value}]
    }
    set out {}
    for {set k 1} {$k <= $count} {incr k} {
        if {![info exists seen($k)]} { error "mismatch: ngspice printed no v($group$k) ([array size seen] of $count in group $group)" }
        lappend out $seen($k)
    }
    if {[array size seen] != $count} { error "mismatch: [array size seen] instances in group $group, expected $count" }
    return $out
}

# Figures of one type from its log: A_VT per geometry, their spread against Pelgrom's law, and the value
# used, which is the larger one.
proc ::ashground::mismatch::figures {text type} {
    variable geometries
    variable tolerance
    set points {}
    set values {}
    foreach geometry $geometries group {a b} {
        lassign $geometry w l
        set vgs [parse $text $type $group]
        set avt [avt_of $vgs $w $l]
        if {!($avt > 0)} { error "mismatch: $type $w/$l um shows no spread (A_VT $avt mV um), is the mismatch switched on?" }
        lappend points [dict create w $w l $l vgs [mean $vgs] sigma_vgs [expr {1e3 * [sigma $vgs]}] avt $avt]
        lappend values $avt
    }
    set high [tcl::mathfunc::max {*}$values]
    set low [tcl::mathfunc::min {*}$values]
    set spread [expr {$high / $low - 1.0}]
    dict create avt $high points $points spread $spread agree [expr {$spread <= $tolerance}]
}

# RUN

proc ::ashground::mismatch::rundir {type} {
    variable builddir
    file join $builddir $type
}

proc ::ashground::mismatch::prepare {model type} {
    ::ashground::kit::rundeck [rundir $type] [deck $model $type]
}

proc ::ashground::mismatch::collect {dir type} {
    set log [file join $dir ngspice.log]
    if {![file isfile $log]} { error "mismatch: $type: no output $log" }
    set f [open $log]
    set text [read $f]
    close $f
    if {[catch {figures $text $type} result]} { error "$result (see $log)" }
    return $result
}

# One ngspice per type, up to maxjobs at once. Returns dict type -> figures.
proc ::ashground::mismatch::measure {model} {
    variable types
    variable maxjobs
    ::ashground::kit::runall $types $maxjobs [list ::ashground::mismatch::prepare $model] \
        {apply {{type dir} { ::ashground::mismatch::collect $dir $type }}}
}

# FIXTURE

proc ::ashground::mismatch::write {file results model} {
    variable count
    variable seed
    variable process
    variable temp
    variable icc
    variable tolerance
    file mkdir [file dirname $file]
    set f [open $file.tmp w]
    puts $f "# generated by lib/ashground/mismatch.tcl (::ashground::mismatch::generate) from $model, section ${process}_mm; do not edit"
    puts $f "# Diode-connected single devices at I_D = $icc A x W/L, $process, $temp C, seed $seed, $count per geometry."
    puts $f "# avt: A_VT of a pair in mV um, the larger of the geometries; points: W and L in um, mean V_GS in V,"
    puts $f "# sigma_vgs of one device in mV, avt. spread: larger over smaller A_VT, less 1; agree: spread <= tolerance."
    puts $f "# Read by ::ashground::mismatch::load."
    puts $f "dict create model [list $model] process $process temp $temp seed $seed count $count tolerance $tolerance types \[dict create \\"
    dict for {type r} $results {
        set points {}
        foreach p [dict get $r points] {
            lappend points [list w [dict get $p w] l [dict get $p l] vgs [format %.6g [dict get $p vgs]] \
                sigma_vgs [format %.4g [dict get $p sigma_vgs]] avt [format %.4g [dict get $p avt]]]
        }
        set row [list avt [format %.4g [dict get $r avt]] spread [format %.3f [dict get $r spread]] \
            agree [dict get $r agree] points $points]
        puts $f "    $type [list $row] \\"
    }
    puts $f "\]"
    close $f
    file rename -force $file.tmp $file
}

proc ::ashground::mismatch::load {file} {
    set d [::ashground::spec::read $file]
    if {![dict exists $d types] || ![dict size [dict get $d types]]} { error "mismatch fixture '$file': no types" }
    dict for {type r} [dict get $d types] {
        if {![dict exists $r avt] || ![::ashground::spec::isnumber [dict get $r avt]] || !([dict get $r avt] > 0)} {
            error "mismatch fixture '$file': $type has no A_VT"
        }
    }
    return $d
}

# A_VT (mV um) of type from loaded data
proc ::ashground::mismatch::avt {data type} {
    if {![dict exists $data types $type avt]} {
        set known [expr {[dict exists $data types] ? [dict keys [dict get $data types]] : {}}]
        error "mismatch: no A_VT for device type '$type' (the fixture has: [join $known {, }])"
    }
    dict get $data types $type avt
}

# Run by the make rule of views/kit/sky130A_mismatch.tcl. model: the kit's library, $PDK_ROOT/sky130A by
# default.
proc ::ashground::mismatch::generate {file {model ""}} {
    variable types
    variable tolerance
    if {$model eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { error "mismatch: PDK_ROOT is not set" }
        set model [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    }
    if {![file readable $model]} { error "mismatch: can't read $model" }
    set t0 [clock milliseconds]
    set results [measure $model]
    set seconds [expr {([clock milliseconds] - $t0) / 1e3}]
    write $file $results $model
    foreach type $types {
        set r [dict get $results $type]
        set each [lmap p [dict get $r points] {
            format "%.4g mV um at %s/%s um" [dict get $p avt] [dict get $p w] [dict get $p l]
        }]
        set line [format "mismatch: %-14s A_VT %.4g mV um (%s)" $type [dict get $r avt] [join $each {, }]]
        if {![dict get $r agree]} {
            append line [format ", spread %.0f %% exceeds %.0f %%" [expr {100 * [dict get $r spread]}] [expr {100 * $tolerance}]]
        }
        puts $line
    }
    puts [format "mismatch: %d types in %.1f s; wrote %s" [llength $types] $seconds $file]
    return $results
}
