namespace eval ::snm {}

# wrdata rows "s Qa s QBa s QBb s Qb" -> {curve1 curve2}, each a list of {x y} in the (Q, QB) plane:
# curve 1 is QB = f(Q) (copy a), curve 2 is Q = g(QB) (copy b) drawn with Q on x
proc ::snm::read {path} {
    if {![file readable $path]} { error "snm: no butterfly data at $path" }
    set f [open $path]; set text [::read $f]; close $f
    set c1 {}; set c2 {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != 8} { error "snm: line of [llength $w] columns, not 8: '$line'" }
        foreach v $w {
            if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
                error "snm: not a number '$v' in '$line'"
            }
        }
        lassign $w - qa - qba - qbb - qb
        lappend c1 [list $qa $qba]
        lappend c2 [list $qb $qbb]
    }
    if {[llength $c1] < 10} { error "snm: [llength $c1] points in $path, too few for a butterfly" }
    return [list $c1 $c2]
}

# curve in the frame turned by 45 degrees: u = (x - y)/sqrt2, v = (x + y)/sqrt2, sorted by u
proc ::snm::rotate {curve} {
    set r {}
    foreach p $curve {
        lassign $p x y
        lappend r [list [expr {($x - $y) / sqrt(2.0)}] [expr {($x + $y) / sqrt(2.0)}]]
    }
    return [lsort -real -index 0 $r]
}

# v of a sorted rotated curve at u, linear between neighbours
proc ::snm::at {curve u} {
    set lo 0; set hi [expr {[llength $curve] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $curve $mid 0] <= $u} { set lo $mid } else { set hi $mid }
    }
    lassign [lindex $curve $lo] u0 v0
    lassign [lindex $curve $hi] u1 v1
    if {$u1 == $u0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0) * ($u - $u0) / ($u1 - $u0)}]
}

# the lobes' largest squares (side, same unit as the data), in order of u: the lobe where Q is low first.
# A lobe is a stretch between two crossings of the curves; with fewer than two the cell is not bistable
# and the list is shorter. Seevinck's construction: side = (v1 - v2) / sqrt2 at fixed u.
proc ::snm::lobes {c1 c2} {
    set r1 [rotate $c1]; set r2 [rotate $c2]
    set ua [expr {max([lindex $r1 0 0], [lindex $r2 0 0])}]
    set ub [expr {min([lindex $r1 end 0], [lindex $r2 end 0])}]
    if {$ub <= $ua} { error "snm: the two curves share no range" }
    # each stretch between two crossings of the curves is a lobe; the stretches before the first
    # and after the last crossing are open and are not lobes
    set regions {}; set crossed 0; set best 0.0; set prev 0
    # both curves are piecewise linear, so their distance peaks at a vertex of one of them
    set grid {}
    foreach p [concat $r1 $r2] {
        set u [lindex $p 0]
        if {$u >= $ua && $u <= $ub} { lappend grid $u }
    }
    foreach u [lsort -real -unique $grid] {
        set d [expr {[at $r1 $u] - [at $r2 $u]}]
        set s [expr {$d > 0 ? 1 : ($d < 0 ? -1 : 0)}]
        if {$s == 0 || ($prev != 0 && $s != $prev)} {
            if {$crossed && $best > 0} { lappend regions $best }
            set crossed 1; set best 0.0
        }
        set best [expr {max($best, abs($d) / sqrt(2.0))}]
        if {$s != 0} { set prev $s }
    }
    return $regions
}

# hold SNM: the smaller of the two largest lobes; 0 when the cell has fewer than two lobes
proc ::snm::snm {c1 c2} {
    set l [lobes $c1 $c2]
    if {[llength $l] < 2} { return 0.0 }
    set two [lrange [lsort -real -decreasing $l] 0 1]
    return [tcl::mathfunc::min {*}$two]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} { puts stderr "snm: SIGNOFF_DIR is not set"; exit 1 }
    if {[catch {
        lassign [::snm::read [file join $::env(SIGNOFF_DIR) snm.dat]] c1 c2
        set l [::snm::lobes $c1 $c2]
        puts [format "snm lobes (mV): %s" [join [lmap x $l {format %.1f [expr {$x * 1000}]}] ", "]]
        puts [format "hold_snm = %.2f" [expr {1000.0 * [::snm::snm $c1 $c2]}]]
    } msg]} { puts stderr $msg; exit 1 }
}
