source [file join [file dirname [file normalize [info script]]] testlib.tcl]

set model [dict get [::ashground::spec::load $::defaultspec] model]

# lowest and highest edges of a type's bins: {lmin lmax wmin wmax} in um, rounded to 1e-6 um
proc extent {type} {
    set b [::ashground::spec::bins $::model $type]
    set out {}
    foreach i {0 1 2 3} f {min max min max} {
        set x [lindex $b 0 $i]
        foreach r $b { set x [expr "$f\($x, [lindex $r $i])"] }
        lappend out [format %g [expr {round($x * 1e6) / 1e6}]]
    }
    return $out
}

test bins-1.1 {nfet_01v8_lvt: 40 bins, W from 0.42 um, L from 0.15 um} -body {
    list [llength [::ashground::spec::bins $model nfet_01v8_lvt]] [extent nfet_01v8_lvt]
} -result {40 {0.15 20.2 0.42 1010}}

test bins-1.2 {pfet_01v8_lvt: 42 bins, L from 0.35 um} -body {
    list [llength [::ashground::spec::bins $model pfet_01v8_lvt]] [extent pfet_01v8_lvt]
} -result {42 {0.35 20.2 0.42 1010}}

test bins-1.3 {nfet_01v8: 48 bins, W from 0.42 um, L from 0.15 um} -body {
    list [llength [::ashground::spec::bins $model nfet_01v8]] [extent nfet_01v8]
} -result {48 {0.15 20.2 0.42 1010}}

test bins-1.4 {pfet_01v8 and pfet_01v8_hvt: 48 bins each, L from 0.15 um} -body {
    list [extent pfet_01v8] [extent pfet_01v8_hvt]
} -result {{0.15 20.2 0.42 1010} {0.15 20.2 0.42 1010}}

test bins-1.5 {every bin has lmin < lmax and wmin < wmax (rdswmin = 0 is not read as wmin)} -body {
    set bad {}
    foreach t {nfet_01v8_lvt nfet_01v8 pfet_01v8_lvt pfet_01v8 pfet_01v8_hvt} {
        foreach b [::ashground::spec::bins $model $t] {
            lassign $b lmin lmax wmin wmax
            if {!($lmin > 0 && $lmin < $lmax && $wmin > 0 && $wmin < $wmax)} { lappend bad "$t $b" }
        }
    }
    set bad
} -result {}

# ngspice: one op deck of the given devices {type w l nf} (w per finger; the instance takes w * nf)
proc ngrun {name devs} {
    set d [makeDirectory ng_$name]
    makeFile "set ngbehavior=hsa\nset ng_nomodcheck" .spiceinit $d
    set deck "* bin probe $name (tests/bins.test)\n.lib \"$::model\" tt\nvd d 0 0.6\nvg g 0 0.6\nvz z 0 0\n"
    set i 0
    foreach dev $devs {
        lassign $dev type w l nf
        set b [expr {[string match p* $type] ? "d" : "z"}]
        append deck "xm[incr i] d g z $b sky130_fd_pr__$type w=[expr {$w * $nf}] l=$l nf=$nf\n"
    }
    append deck ".control\nop\nprint i(vd)\n.endc\n.end\n"
    makeFile $deck deck.sp $d
    set here [pwd]
    cd $d
    set env(OMP_NUM_THREADS) 1
    catch {exec ngspice -b deck.sp 2>@1} out
    cd $here
    if {[regexp -nocase {could not find a valid modelname} $out]} { return refused }
    if {[regexp {i\(vd\)\s*=\s*\S+} $out]} { return runs }
    return "neither: [string range $out end-300 end]"
}

proc verdict {dev} {
    lassign $dev type w l nf
    expr {[::ashground::spec::covers $::model $type $w $l] ? "runs" : "refused"}
}

# sizes the parser takes: the default spec's, and sizes on the lower edges and just under the upper edges
set takes {
    {nfet_01v8_lvt 0.42 0.15 1} {nfet_01v8_lvt 0.84 0.15 1} {pfet_01v8_lvt 0.42 0.35 1}
    {nfet_01v8 2.00 0.15 4} {pfet_01v8_lvt 2.00 0.35 2} {nfet_01v8_lvt 0.42 20.19 1}
    {pfet_01v8_lvt 0.55 0.5 1} {nfet_01v8 0.42 0.15 1} {pfet_01v8_hvt 0.42 0.15 1} {pfet_01v8 0.42 0.15 1}
}
test bins-2.1 {ngspice runs one deck of every size the parser takes} -body {
    set v {}
    foreach dev $takes { lappend v [verdict $dev] }
    list [lsort -unique $v] [ngrun takes $takes]
} -result {runs runs}

# sizes the parser refuses; ngspice must refuse each
set refuses {
    2.2 {nfet_01v8_lvt 0.41 0.15 1}
    2.3 {nfet_01v8_lvt 0.42 20.2 1}
    2.4 {pfet_01v8_lvt 0.3 0.35 1}
    2.5 {pfet_01v8_lvt 0.42 0.34 1}
}
foreach {id dev} $refuses {
    test bins-$id "ngspice refuses a size the parser refuses: $dev" -body {
        list [verdict $dev] [ngrun r$id [list $dev]]
    } -result {refused refused}
}

finish
