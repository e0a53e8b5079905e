source [file join [file dirname [file normalize [info script]]] testlib.tcl]

set tool [file join $::repo bin ashground-sizer]
set errfile [makeFile {} stderr.txt]

# Run the tool; returns {exit-code stdout stderr}.
proc tool {args} {
    set err $::errfile
    set rc [catch {exec [info nameofexecutable] $::tool {*}$args 2> $err} out opts]
    if {$rc} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error: $out"}]
        if {[lindex $code 0] eq "CHILDSTATUS"} { set out [string map {"child process exited abnormally" ""} $out] }
    }
    set f [open $err r]
    set e [read $f]
    close $f
    list $rc [string trim $out] [string trim $e]
}

# an error: one line on stderr starting "ashground-sizer: "
proc oneline {e} {
    expr {[llength [split $e \n]] == 1 && [string match "ashground-sizer: *" $e]}
}

test cli-1.1 {no SPEC: usage, exit 2} -body {
    lassign [tool] rc out e
    list $rc [oneline $e] [string match "*missing SPEC; usage: ashground-sizer SPEC*" $e]
} -result {2 1 1}

test cli-1.2 {an unknown option: usage, exit 2} -body {
    lassign [tool $::defaultspec --frobnicate] rc out e
    list $rc [oneline $e] [string match "*unknown option '--frobnicate'; usage:*" $e]
} -result {2 1 1}

test cli-1.3 {an unknown stage: usage, exit 2} -body {
    lassign [tool $::defaultspec --stage bogus] rc out e
    list $rc [oneline $e] [string match "*unknown stage 'bogus'; usage:*" $e]
} -result {2 1 1}

test cli-1.4 {--out without a value: usage, exit 2} -body {
    lassign [tool $::defaultspec --out] rc out e
    list $rc [oneline $e]
} -result {2 1}

test cli-1.5 {stage fit is not built yet: exit 1 naming it, nothing written} -body {
    set d [file join [makeDirectory c15] tile]
    lassign [tool $::defaultspec --stage fit --out $d] rc out e
    list $rc $e [file exists $d]
} -result {1 {ashground-sizer: stage fit: not built yet} 0}

test cli-1.6 {stage views is not built yet} -body {
    lassign [tool $::defaultspec --stage size --stage views] rc out e
    list $rc $e
} -result {1 {ashground-sizer: stage views: not built yet}}

test cli-1.7 {a bad spec: exit 1, one line naming the key} -body {
    lassign [tool [specfile clibad kit nokit] --out [file join [makeDirectory c17] tile]] rc out e
    list $rc [oneline $e] [string match "*spec key 'kit': value 'nokit'*" $e]
} -result {1 1 1}

test cli-1.8 {a missing spec file: exit 1, one line} -body {
    lassign [tool [file join [temporaryDirectory] none.tcl]] rc out e
    list $rc [oneline $e]
} -result {1 1}

test cli-2.1 {--stage size --out DIR: the size table, a progress line, sizes.tcl} -body {
    set d [file join [makeDirectory c21] tile]
    lassign [tool $::defaultspec --stage size --out $d] rc out e
    list $rc $e [regexp {stage size: done in [0-9]+ ms} $out] [regexp {pullup\s+pfet_01v8_lvt} $out] \
        [file exists [file join $d sizes.tcl]] [llength [glob -nocomplain $d.tmp.*]]
} -result {0 {} 1 1 1 0}

test cli-2.2 {--help: usage on stdout, exit 0} -body {
    lassign [tool --help] rc out e
    list $rc [string match "usage: ashground-sizer SPEC*" $out] $e
} -result {0 1 {}}

finish
