namespace eval ::saoffset {
    variable below 0.025                ;# V: common mode VDD - 25 mV, a bitline pair just after precharge
    variable span 0.200                 ;# V: bracket -span to +span
    variable resolution 0.5e-3          ;# V: last bracket no wider than this
    variable fine 0.05e-3               ;# V: the same without mismatch, judged against +/- 1 mV
    variable tsae 1e-9                  ;# SAE rises
    variable edge 20e-12
    # The decision is read 20 ns after SAE rises. The latch pfets are lvt, because pfet_01v8 ones of
    # 1.00/0.30 um split the outputs by 0.6 V from 10 uV only after 33 ns at tt, 27 C, 1.2 V, and after
    # 1.65 us from 20 uV at ss, -40 C, 1.08 V. With lvt pfets the offsets at all five corners (schematic,
    # no mismatch) were the same read at 100 ns and at 20 ns, and an unresolved decision fails the run.
    variable settle 20e-9
    # Steps of 1 ns flipped decisions near the offset, because the integration turned the sign of the
    # growing difference. Steps of 10, 5 and 2 ps gave the same offset.
    variable tmax 10e-12
    variable held 0.05                  ;# V: OUTP and OUTN within this of VDD when SAE rises
    variable split 0.8                  ;# resolved: |v(OUTP) - v(OUTN)| at least this x VDD
}

source [file join [file dirname [file normalize [info script]]] session.tcl]
::session::bind saoffset {parse finite get check spiceinit start ask stop}
interp alias {} ::saoffset::ports {} ::session::ports saoffset ag_sense_amp
interp alias {} ::saoffset::instance {} ::session::instance saoffset ag_sense_amp \
    {INP inp INN inn SAE sae OUTP outp OUTN outn VDD vdd VSS 0}

# LOG PARSING

# One decision's output -> dict high (1 when OUTP ends above OUTN) and dv (V). Both outputs must have been
# precharged when SAE rose and split by most of the supply at the decision time.
proc ::saoffset::decision {text vdd} {
    variable held
    variable split
    check $text
    set m [parse $text]
    foreach name {vp0 vn0 vp vn} { set $name [get $m $name] }
    if {$vp0 < $vdd - $held || $vn0 < $vdd - $held} {
        error [format "saoffset: outputs not precharged when SAE rose (OUTP %.4g V, OUTN %.4g V)" $vp0 $vn0]
    }
    set dv [expr {$vp - $vn}]
    if {abs($dv) < $split * $vdd} {
        error [format "saoffset: the latch has not resolved at the decision time (OUTP %.4g V, OUTN %.4g V)" $vp $vn]
    }
    dict create high [expr {$dv > 0}] dv $dv
}

# Whether the kit's header draws mismatch (MC_MM_SWITCH 1) or not (0); anything else fails, because the
# run would print a figure for the wrong row.
proc ::saoffset::mismatch {header} {
    set found {}
    foreach line [split $header \n] {
        if {[regexp -nocase {^\s*\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$} $line -> v]} { lappend found $v }
    }
    if {[llength $found] != 1} { error "saoffset: the header sets MC_MM_SWITCH [llength $found] times, not once" }
    set v [lindex $found 0]
    if {$v ni {0 1}} { error "saoffset: MC_MM_SWITCH is '$v', not 0 or 1" }
    return $v
}

# SEARCH

proc ::saoffset::steps {span resolution} {
    expr {int(ceil(log(2.0 * $span / $resolution) / log(2.0)))}
}

# The input differential d (V) in lo to hi at which {*}$decide d changes from 0 (OUTP low) to 1. Both ends
# are decided first, then a fixed count of bisections, and the midpoint of the last bracket is returned.
proc ::saoffset::search {decide lo hi steps} {
    if {!($hi > $lo)} { error "saoffset: bracket '$lo' to '$hi' V is not low < high" }
    set ends [format "%+.1f mV and %+.1f mV" [expr {1e3 * $lo}] [expr {1e3 * $hi}]]
    set low [{*}$decide $lo]
    set high [{*}$decide $hi]
    if {$low ni {0 1} || $high ni {0 1}} { error "saoffset: a decision gave '$low' and '$high', not 0 or 1" }
    if {!$low && !$high} { error "saoffset: no bracket, OUTP ended low at both ends ($ends)" }
    if {$low && $high} { error "saoffset: no bracket, OUTP ended high at both ends ($ends)" }
    if {$low} { error "saoffset: no bracket, OUTP ended high at the low end and low at the high end ($ends)" }
    for {set i 0} {$i < $steps} {incr i} {
        set mid [expr {($lo + $hi) / 2.0}]
        set up [{*}$decide $mid]
        if {$up ni {0 1}} { error "saoffset: a decision gave '$up', not 0 or 1" }
        if {$up} { set hi $mid } else { set lo $mid }
    }
    expr {($lo + $hi) / 2.0}
}

# DECK

# the amplifier with both inputs at the common mode; each decision alters the input sources
proc ::saoffset::deck {header netlist ports vdd} {
    variable below
    variable tsae
    variable edge
    set vcm [format %.6f [expr {$vdd - $below}]]
    join [list "saoffset: input offset of ag_sense_amp" ".include \"$header\"" ".include \"$netlist\"" \
        [instance $ports] "Vdd vdd 0 {vdd}" "Vinp inp 0 $vcm" "Vinn inn 0 $vcm" \
        [format "Vsae sae 0 pulse(0 {vdd} %g %g %g 1 2)" $tsae $edge $edge] .end] \n
}

# NGSPICE

proc ::saoffset::decide {session record vdd d} {
    variable below
    variable tsae
    variable settle
    variable tmax
    set vcm [expr {$vdd - $below}]
    set at [expr {$tsae + $settle}]
    set commands [list [format "alter vinp dc=%.7f" [expr {$vcm + $d / 2.0}]] \
        [format "alter vinn dc=%.7f" [expr {$vcm - $d / 2.0}]] \
        [format "tran %.6e %.6e 0 %.6e" $tmax [expr {$at + $tmax}] $tmax] \
        [format "meas tran vp0 find v(outp) at=%.6e" $tsae] \
        [format "meas tran vn0 find v(outn) at=%.6e" $tsae] \
        [format "meas tran vp find v(outp) at=%.6e" $at] \
        [format "meas tran vn find v(outn) at=%.6e" $at]]
    set r [decision [ask $session [join $commands \n]] $vdd]
    puts $record [format "%+.4f %+.4f %d" [expr {1e3 * $d}] [dict get $r dv] [dict get $r high]]
    flush $record
    dict get $r high
}

# RUN

proc ::saoffset::main {} {
    variable span
    variable resolution
    variable fine
    foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} { error "saoffset: $name is not set" }
    }
    set dir [file normalize $::env(SIGNOFF_DIR)]
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set vdd $::env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || !($vdd > 0)} { error "saoffset: SIGNOFF_VDD '$vdd' is not a supply" }
    foreach path [list $header $netlist] {
        if {![file readable $path]} { error "saoffset: can't read $path" }
    }
    if {![file isdirectory $dir]} { error "saoffset: no folder $dir" }

    set f [open $netlist]
    set ports [ports [read $f]]
    close $f
    set f [open $header]
    set sampled [mismatch [read $f]]
    close $f
    cd $dir
    spiceinit $dir
    set ::env(SPICE_USERINIT_DIR) $dir
    set ::env(OMP_NUM_THREADS) 1

    set f [open sa.sp w]
    puts $f [deck $header $netlist $ports $vdd]
    close $f
    set record [open decisions.txt w]
    puts $record "d_mV dv_V outp_high"
    set session [start sa.sp sa.log]
    # a run without mismatch is the corner's systematic offset, searched finer
    set step [expr {$sampled ? $resolution : $fine}]
    set failed [catch {search [list ::saoffset::decide $session $record $vdd] -$span $span [steps $span $step]} d]
    close $record
    if {[catch {stop $session} msg] && !$failed} { error $msg }
    if {$failed} { error $d }
    puts [format "offset = %.3f" [expr {1e3 * $d}]]
    if {!$sampled} { puts [format "offset_systematic = %.3f" [expr {1e3 * $d}]] }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::saoffset::main} msg]} {
        if {[string match saoffset:* $msg]} {
            puts $msg
        } else {
            puts "saoffset: $msg"
            puts stderr $::errorInfo
        }
        exit 1
    }
}
