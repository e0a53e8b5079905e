package require Tcl 8.6

namespace eval ::ashground {
    variable libdir [file dirname [file normalize [info script]]]
    # stamp file in every out dir this package writes; an existing out dir is replaced only if it has one
    variable stamp .ashground-sizer
    # every stage name in its fixed order, and the ones built so far
    variable order {fit size netlist layout views}
    variable built {size netlist layout}
}

apply {{libdir} {
    foreach f [list spec.tcl kit.tcl leakage.tcl stability.tcl edp.tcl mismatch.tcl cells.tcl size.tcl netlist.tcl benches.tcl] {
        set p [file join $libdir $f]
        if {$f in {spec.tcl size.tcl} || [file exists $p]} { uplevel #0 [list source $p] }
    }
    foreach p [lsort [glob -nocomplain -type f -directory [file join $libdir layout] *.tcl]] {
        uplevel #0 [list source $p]
    }
}} $::ashground::libdir

# Stages to run for the names given on the command line: size always, then the named ones in the fixed order;
# none named: every built stage. A name not yet built is an error naming it.
proc ::ashground::stagelist {named} {
    variable order
    variable built
    foreach s $named {
        if {$s ni $order} { error "unknown stage '$s' (stages: $order)" }
    }
    if {![llength $named]} { return $built }
    set stages {}
    foreach s $order {
        if {$s in $named || $s eq "size"} { lappend stages $s }
    }
    foreach s $stages {
        if {$s ni $built} { error "stage $s: not built yet" }
    }
    return $stages
}

# Run stages (in the order given) for a spec file into outdir ("" : build/<spec name>).
# Writes into outdir.tmp.<pid> first; outdir is replaced only when every stage has returned.
proc ::ashground::run {specfile outdir stages} {
    variable stamp
    set spec [spec::load $specfile]
    if {$outdir eq ""} { set outdir [file join build [dict get $spec name]] }
    set outdir [file join $outdir]
    foreach s $stages {
        if {[info commands ::ashground::stage_$s] eq ""} {
            error "stage $s: no proc ::ashground::stage_$s (not loaded from lib/ashground)"
        }
    }
    checkoutdir $outdir
    file mkdir [file dirname $outdir]
    set tmp $outdir.tmp.[pid]
    file delete -force $tmp
    file mkdir $tmp
    try {
        set f [open [file join $tmp $stamp] w]
        puts $f "# written by bin/ashground-sizer from $specfile; stages: $stages"
        close $f
        foreach s $stages {
            set t0 [clock milliseconds]
            if {[catch {stage_$s $spec $tmp} msg opts]} {
                dict set opts -errorinfo "stage $s: [dict get $opts -errorinfo]"
                return -options $opts "stage $s: $msg"
            }
            puts "stage $s: done in [expr {[clock milliseconds] - $t0}] ms"
        }
        set old $outdir.old.[pid]
        file delete -force $old
        if {[file exists $outdir]} { file rename $outdir $old }
        if {[catch {file rename $tmp $outdir} msg opts]} {
            if {[file exists $old]} { file rename $old $outdir }
            return -options $opts $msg
        }
        file delete -force $old
    } on error {msg opts} {
        file delete -force $tmp
        return -options $opts $msg
    }
    return $outdir
}

# Refuse an out dir this package may not replace: not a directory, the working directory or one above it,
# or a non-empty directory without the stamp of an earlier run.
proc ::ashground::checkoutdir {outdir} {
    variable stamp
    if {![file exists $outdir]} { return }
    if {![file isdirectory $outdir]} { error "out dir '$outdir' exists and is not a directory" }
    set o [file normalize $outdir]
    set here [file normalize [pwd]]
    if {$o eq $here || [string first $o/ $here/] == 0 || $o eq "/"} {
        error "out dir '$outdir' is the working directory or holds it"
    }
    set entries [lsearch -all -inline -not -regexp [glob -nocomplain -tails -directory $outdir * .*] {^\.\.?$}]
    if {[llength $entries] && ![file exists [file join $outdir $stamp]]} {
        error "out dir '$outdir' is not empty and has no $stamp stamp of an earlier run; remove it or choose\
            another --out"
    }
}

package provide ashground 0.1
