source [file join [file dirname [file normalize [info script]]] testlib.tcl]

# The tests below need the pull-up study's build (make all SPEC=spec/tile16x16_study_pullup.tcl) and signoff.

set ::views [file join $::repo views netlist tile16x16_study_pullup]
set ::probes {r0c0 r0c15 r1c0 r1c15}

# FLAT PAIR DECK

# Rows 0 and 1 of the study's tile (copy a) with the tile's 16 columns of periphery, and the periphery alone
# (copy b), flat from the committed tile schematic, which holds every part's subcircuit. One operating point
# for the raised ground (r, FS low) and one for the grounded (g, FS high); precharge on, WEN, DIN, SAE and
# the wordlines low, as in the bench. The tile's I(VDDA) is then 8 a - 7 b (eight pairs, one periphery) and
# its I(VDDP) is b's.
proc flatdeck {corner temp vdd} {
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set l [list "standby pair: rows 0 and 1 of the pull-up study with the column periphery, flat, raised then grounded" \
        ".lib $lib $corner" ".temp $temp" ".option gmin=1e-18" ".include [file join $::views ag_tile.spice]"]
    lappend l "Vddaa vddaa 0 $vdd" "Vddpa vddpa 0 $vdd" "Vddab vddab 0 $vdd" "Vddpb vddpb 0 $vdd" \
        "Vssa vssa 0 0" "Vfs fs 0 0" "Xfs vxgnd vssa fs 0 ag_footswitch" \
        "Xcl vxgnd vssa 0 ag_clamp"
    set ns {}
    foreach k {a b} {
        for {set c 0} {$c < 16} {incr c} {
            lappend l "Xpre$k$c bl$k$c blb$k$c 0 vdda$k ag_precharge" "Xwd$k$c bl$k$c blb$k$c 0 0 vddp$k 0 ag_write_driver" \
                "Xsa$k$c bl$k$c blb$k$c 0 outp$k$c outn$k$c vddp$k 0 ag_sense_amp" \
                "Xol$k$c outp$k$c outn$k$c dout$k$c vddp$k 0 ag_output_latch"
            lappend ns "v(xol$k$c.d)=0"
        }
    }

    # checkerboard, Q high where r + c is even
    lappend ns "v(vxgnd)=0.25"
    for {set r 0} {$r < 2} {incr r} {
        for {set c 0} {$c < 16} {incr c} {
            lappend l "Xr${r}c$c bla$c blba$c 0 vddaa vxgnd 0 ag_bitcell"
            lassign [expr {($r + $c) % 2 ? [list 0.25 $vdd] : [list $vdd 0.25]}] q qb
            lappend ns "v(xr${r}c$c.q)=$q" "v(xr${r}c$c.qb)=$qb"
        }
    }
    lappend l ".nodeset [join $ns]" .control

    set names {vx ia ib ipa ipb ivssa}
    foreach p $::probes { lappend names q_$p qb_$p }
    foreach {state fs} [list r 0 g $vdd] {
        lappend l "alter vfs dc = $fs" op \
            "let vx_$state = v(vxgnd)" "let ia_$state = -i(vddaa)" "let ib_$state = -i(vddab)" \
            "let ipa_$state = -i(vddpa)" "let ipb_$state = -i(vddpb)" "let ivssa_$state = i(vssa)"
        foreach p $::probes { lappend l "let q_${p}_$state = v(x$p.q)" "let qb_${p}_$state = v(x$p.qb)" }
        foreach n $names { lappend l "echo \"${n}_$state = \$&${n}_$state\"" }
        # Drop the raised plot before the second op, so that the grounded lets can read no raised value.
        lappend l "destroy all"
    }
    lappend l .endc .end
    join $l \n
}

# LOGS

proc readfile {path} { set f [open $path]; set t [read $f]; close $f; return $t }
proc writefile {path text} { set f [open $path w]; puts $f $text; close $f }

# the number of exactly one "name = number" line of text
proc valueof {text name what} {
    set hits [regexp -all -line -inline "^\\s*$name\\s*=\\s*(\\S*)\\s*\$" $text]
    if {[llength $hits] != 2} { error "$what printed [expr {[llength $hits] / 2}] '$name' lines" }
    set v [lindex $hits 1]
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $v]} { error "$what: '$name' is '$v', not a number" }
    return $v
}

# RUNS

proc flatstart {} {
    set d [file join $::testtmp flat]
    file mkdir $d
    writefile [file join $d run.sp] [flatdeck fs 125 1.08]
    writefile [file join $d .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    open "|sh -c {cd $d && OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1; echo \$?}" r
}
proc flatfinish {chan} {
    set code [string trim [read $chan]]
    close $chan
    if {$code ne "0"} { error "ngspice exited with '$code' on the flat deck" }
    readfile [file join $::testtmp flat run.log]
}

proc benchlog {} {
    set out [file join $::testtmp sim]
    cd $::repo
    # signoff sim exits non-zero when a row is missed (leakage_model is at this point), so post.log is what
    # counts
    catch {exec signoff sim signoff/study_pullup.toml standby --corner fs \
        --at temp=125 --at vdd=1.08 --out $out -j 1 2>@1} msg
    set logs [glob -nocomplain -directory $out -type f spec/standby/*/post.log]
    if {[llength $logs] != 1} { error "signoff sim left [llength $logs] post.log under $out: $msg" }
    readfile [lindex $logs 0]
}

# The flat deck runs while the bench does, two ngspice at most.
set ::flatfail [catch {flatstart} ::flat]
set ::benchfail [catch {benchlog} ::bench]
if {!$::flatfail} { set ::flatfail [catch {flatfinish $::flat} ::flat] }

proc flat {name} {
    if {$::flatfail} { error "flat deck: $::flat" }
    valueof $::flat $name "the flat deck"
}
proc bench {name} {
    if {$::benchfail} { error "bench: $::bench" }
    valueof $::bench $name "the bench's post.log"
}
# the tile's I(VDDA) from the two copies (A), in state r or g
proc tile_ia {state} { expr {8.0 * [flat ia_$state] - 7.0 * [flat ib_$state]} }
proc ratio {kind} {
    if {$kind eq "ia"} { return [expr {[tile_ia g] / [tile_ia r]}] }
    expr {[flat ${kind}_g] / [flat ${kind}_r]}
}

# TESTS

test standby-supply-1 {flat pair at fs, 125 C, 1.08 V: both operating points converge and every probed cell keeps its data} -body {
    set wrong {}
    foreach state {r g} {
        foreach p $::probes {
            regexp {r(\d+)c(\d+)} $p -> r c
            lassign [expr {($r + $c) % 2 ? {qb q} : {q qb}}] high low
            if {[flat ${high}_${p}_$state] <= 0.9 || [flat ${low}_${p}_$state] >= 0.4} { lappend wrong ${p}_$state }
        }
    }
    set positive [expr {[tile_ia r] > 0 && [tile_ia g] > 0 && [flat ivssa_r] > 0 && [flat ivssa_g] > 0}]
    puts [format "standby-supply-1: VXGND %.4f V raised, %.3g V grounded; tile I(VDDA) %.4g / %.4g nA (%.4g x),\
        periphery alone %.4g nA; I(VSSA) %.4g / %.4g nA (%.4g x); I(VDDP) %.4g nA" \
        [flat vx_r] [flat vx_g] [expr {1e9 * [tile_ia r]}] [expr {1e9 * [tile_ia g]}] [ratio ia] [expr {1e9 * [flat ib_r]}] \
        [expr {1e9 * [flat ivssa_r]}] [expr {1e9 * [flat ivssa_g]}] [ratio ivssa] [expr {1e9 * [flat ipb_r]}]]
    list $wrong $positive
} -result {{} 1}

test standby-supply-2 {the bench's leak_ratio within 10 % of the flat tile's I(VDDA) ratio, which its I(VSSA) ratio exceeds 5 times} -body {
    set b [bench leak_ratio]
    set s [ratio ia]
    set v [ratio ivssa]
    puts [format "standby-supply-2: bench leak_ratio %.4g x, flat I(VDDA) ratio %.4g x, flat I(VSSA) ratio %.4g x" $b $s $v]
    list [expr {abs($b - $s) / $s <= 0.10}] [expr {$v >= 5 * $s}] [format "bench %.4g x, flat %.4g x" $b $s]
} -match glob -result {1 1 *}

test standby-supply-3 {the bench's leak_ratio_vssa within 10 % of the flat pair's I(VSSA) ratio} -body {
    set b [bench leak_ratio_vssa]
    set v [ratio ivssa]
    puts [format "standby-supply-3: bench leak_ratio_vssa %.4g x, flat I(VSSA) ratio %.4g x" $b $v]
    list [expr {abs($b - $v) / $v <= 0.10}] [format "bench %.4g x, flat %.4g x" $b $v]
} -match glob -result {1 *}

test standby-supply-4 {the bench's I(VDDA) a bit within 10 % of the flat tile's over its 256 bits} -body {
    set out {}
    foreach {name state} {i_standby_raised_pa_bit r i_standby_grounded_pa_bit g} {
        set b [bench $name]
        set s [expr {1e12 * [tile_ia $state] / 256}]
        puts [format "standby-supply-4: bench %s %.4g pA, flat tile %.4g pA a bit" $name $b $s]
        lappend out [expr {abs($b - $s) / $s <= 0.10}]
    }
    lappend out [format "raised %.4g, grounded %.4g pA a bit" [bench i_standby_raised_pa_bit] [bench i_standby_grounded_pa_bit]]
} -match glob -result {1 1 *}

test standby-supply-5 {the bench's I(VDDP) within 10 % of the flat periphery's, in both states} -body {
    set out {}
    foreach {name state} {i_vddp_raised_pa r i_vddp_grounded_pa g} {
        set b [bench $name]
        set s [expr {1e12 * [flat ipb_$state]}]
        puts [format "standby-supply-5: bench %s %.4g pA, flat periphery %.4g pA" $name $b $s]
        lappend out [expr {abs($b - $s) / $s <= 0.10}]
    }
    set out
} -result {1 1}

finish
