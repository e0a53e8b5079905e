source [file join [file dirname [file normalize [info script]]] testlib.tcl]

# a stage that fails after stage size has written its files
proc ::ashground::stage_boom {spec dir} { error "planted failure" }

proc marker {outdir} {
    set f [open [file join $outdir marker.txt] w]
    puts -nonewline $f "kept"
    close $f
}
proc readfile {path} {
    set f [open $path r]
    set s [read $f]
    close $f
    return $s
}
# run a script with stdout discarded (setup runs print their tables)
proc quiet {script} {
    chan push stdout {apply {{cmd args} {
        if {$cmd eq "initialize"} { return {initialize finalize write} }
        return ""
    }}}
    try { uplevel 1 $script } finally { chan pop stdout }
}
proc leftovers {outdir} {
    glob -nocomplain $outdir.tmp.* $outdir.old.*
}

test run-1.1 {a good run into a new out dir writes sizes.tcl, prints a progress line, leaves no tmp} -body {
    set out [file join [makeDirectory r11] tile]
    set r [::ashground::run $::defaultspec $out size]
    list [expr {$r eq $out}] [file exists [file join $out sizes.tcl]] [leftovers $out]
} -match glob -output {*stage size: done in * ms*} -result {1 1 {}}

test run-1.2 {a run failing at a later stage leaves the existing out dir untouched and no tmp behind} -setup {
    set out [file join [makeDirectory r12] tile]
    quiet { ::ashground::run $::defaultspec $out size }
    marker $out
    set before [lsort [glob -tails -directory $out * .*]]
} -body {
    set rc [catch {::ashground::run $::defaultspec $out {size boom}} msg]
    list $rc $msg [readfile [file join $out marker.txt]] \
        [expr {[lsort [glob -tails -directory $out * .*]] eq $before}] [leftovers $out]
} -match glob -output {*stage size: done*} -result {1 {stage boom: planted failure} kept 1 {}}

test run-1.3 {a stage without a proc is an error naming it; out dir untouched, no tmp} -setup {
    set out [file join [makeDirectory r13] tile]
    quiet { ::ashground::run $::defaultspec $out size }
    marker $out
} -body {
    set rc [catch {::ashground::run $::defaultspec $out {size nosuch}} msg]
    list $rc [string match "stage nosuch: *" $msg] [readfile [file join $out marker.txt]] [leftovers $out]
} -result {1 1 kept {}}

test run-1.4 {a good run replaces the out dir} -setup {
    set out [file join [makeDirectory r14] tile]
    quiet { ::ashground::run $::defaultspec $out size }
    marker $out
} -body {
    ::ashground::run $::defaultspec $out size
    list [file exists [file join $out marker.txt]] [file exists [file join $out sizes.tcl]] [leftovers $out]
} -match glob -output {*stage size: done*} -result {0 1 {}}

test run-1.5 {a bad spec leaves the out dir untouched and no tmp behind} -setup {
    set out [file join [makeDirectory r15] tile]
    quiet { ::ashground::run $::defaultspec $out size }
    marker $out
} -body {
    set rc [catch {::ashground::run [specfile badkit kit nokit] $out size} msg]
    list $rc [string match "spec key 'kit':*" $msg] [readfile [file join $out marker.txt]] [leftovers $out]
} -result {1 1 kept {}}

test run-1.6 {a non-empty out dir that no run wrote is refused and kept} -setup {
    set out [makeDirectory r16]
    marker $out
} -body {
    set rc [catch {::ashground::run $::defaultspec $out size} msg]
    list $rc [string match "out dir '*' is not empty and has no .ashground-sizer stamp*" $msg] \
        [readfile [file join $out marker.txt]] [leftovers $out]
} -result {1 1 kept {}}

test run-1.7 {the working directory is never an out dir} -body {
    set here [pwd]
    cd [makeDirectory r17]
    set rc [catch {::ashground::run $::defaultspec . size} msg]
    cd $here
    list $rc $msg
} -result {1 {out dir '.' is the working directory or holds it}}

test run-2.1 {stage list: size always first, then the named stages in the fixed order} -body {
    list [::ashground::stagelist {}] [::ashground::stagelist netlist] [::ashground::stagelist {layout netlist}] \
        [::ashground::stagelist {layout size}]
} -result {{size netlist layout} {size netlist} {size netlist layout} {size layout}}

test run-2.2 {stage list: fit and views are not built yet} -body {
    list [catch {::ashground::stagelist fit} m1] $m1 [catch {::ashground::stagelist {size views}} m2] $m2
} -result {1 {stage fit: not built yet} 1 {stage views: not built yet}}

test run-2.3 {stage list: an unknown stage} -body {
    list [catch {::ashground::stagelist bogus} m] $m
} -match glob -result {1 {unknown stage 'bogus'*}}

test size-1.1 {sizes: role -> type w l nf from the spec, the sense amplifier and the column periphery} -body {
    set s [::ashground::size::sizes [::ashground::spec::load $::defaultspec]]
    list [dict keys $s] [dict get $s pullup] [dict get $s footswitch] [dict get $s equaliser]
} -result {{access pulldown pullup footswitch clamp sense_amp precharge equaliser write_driver logic_n logic_p} {type pfet_01v8_lvt w 0.42 l 0.35 nf 1} {type nfet_01v8 w 2.00 l 0.15 nf 4} {type pfet_01v8 w 0.42 l 0.15 nf 1}}

test size-1.2 {sizes.tcl: its first line names the generator and the spec; it reads back as the sizes dict} -body {
    set out [file join [makeDirectory s12] tile]
    ::ashground::run $::defaultspec $out size
    set f [file join $out sizes.tcl]
    list [lindex [split [readfile $f] \n] 0] \
        [expr {[::ashground::spec::read $f] eq [::ashground::size::sizes [::ashground::spec::load $::defaultspec]]}]
} -match glob -output {*stage size: done*} -result [list "# generated by bin/ashground-sizer (size.tcl) from $::defaultspec" 1]

test size-1.3 {stage size prints one table row per device with total W and its source} -body {
    ::ashground::stage_size [::ashground::spec::load $::defaultspec] [makeDirectory s13]
} -match regexp -output {footswitch\s+nfet_01v8\s+2\.000\s+0\.150\s+4\s+8\.000\s+leakage model}

finish
