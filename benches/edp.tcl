namespace eval ::edpbench {
    variable lib [file join [file dirname [file dirname [file normalize [info script]]]] lib]
    variable etas {1e-4 1e-3 1e-2 1e-1 1}
    # the reference design's optima at eta = 0.01 (section II, Fig. 3), printed beside ours and never tested
    variable printed {vth_opt_eta001 300 vth_opt_eta001_cut 200}
}

# Figure lines of the reference case: the optimum over eta 1e-4 to 1 by decades, without and with the
# leakage cut to 1/10.
proc ::edpbench::reference {} {
    variable etas
    variable printed
    set lines {}
    foreach cut {1.0 0.1} tag {"" _cut} {
        set pairs [::ashground::edp::sweep [::ashground::edp::reference 1.0 $cut] $etas]
        set sh [::ashground::edp::shifts $pairs]
        set text {}
        foreach {eta vth} [concat {*}$pairs] { lappend text [format "eta %g: %.2f mV" $eta [expr {1e3 * $vth}]] }
        lappend lines "edp optimum, leakage x $cut: [join $text {, }]"
        lappend lines [format "vth_shift_per_decade%s = %.3f" $tag [expr {1e3 * [dict get $sh mean]}]]
        lappend lines [format "vth_shift_greatest%s = %.3f" $tag [expr {1e3 * [dict get $sh greatest]}]]
        lappend lines [format "vth_shift_least%s = %.3f" $tag [expr {1e3 * [dict get $sh least]}]]
        foreach {eta vth} [concat {*}$pairs] {
            if {$eta == 1e-2} { lappend lines [format "vth_opt_eta001%s = %.2f" $tag [expr {1e3 * $vth}]] }
        }
    }
    foreach {name mv} $printed { lappend lines "reference_$name = $mv" }
    return $lines
}

# The same optimiser on the spec's SKY130 devices at this corner point, with the switched capacitance of the
# extracted tile ($SIGNOFF_NETLIST): text lines, no figures.
proc ::edpbench::sky130 {specfile} {
    foreach name {SIGNOFF_NETLIST SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    }
    set spec [::ashground::spec::load $specfile]
    dict for {role dev} [::ashground::size::sizes $spec] { dict set spec $role $dev }
    set fits [::ashground::size::load_fits]
    set lines [::ashground::edp::lines $::env(SIGNOFF_NETLIST)]
    set process $::env(SIGNOFF_PROCESS); set temp $::env(SIGNOFF_TEMP); set vdd $::env(SIGNOFF_VDD)
    set ratio [dict get [::ashground::leakage::standby $fits $spec $process $temp $vdd] ratio]
    set rows [::ashground::edp::table $spec $fits $lines $process $temp $vdd 160e6 {1e-2 1e-4 1e-6} $ratio]
    list [format "edp on SKY130, spec %s at %s %s C %s V, 160 MHz, C_T %.3g pF a access, standby ratio %.3g x (model):" \
        [dict get $spec name] $process $temp $vdd [expr {[::ashground::edp::switched $lines] * 1e12}] $ratio] \
        [::ashground::edp::format_table $rows]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $::argv] != 1} { error "usage: tclsh benches/edp.tcl SPECFILE" }
        lappend ::auto_path $::edpbench::lib
        package require ashground
        puts [join [::edpbench::reference] \n]
        puts [join [::edpbench::sky130 [lindex $::argv 0]] \n]
    } msg]} {
        puts "edp: $msg"
        exit 1
    }
}
