source [file join [file dirname [file normalize [info script]]] testlib.tcl]

# the check and the case generator need the interpreter that has klayout.db
if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
    file delete -force $::testtmp
    puts stderr "sa_symmetry.test: PYTHON_EXE is not set; it must name the Python that imports klayout.db"
    exit 1
}
set ::checker [file join $::repo checks sa_symmetry.py]
set ::cases [makeDirectory cases]
exec $::env(PYTHON_EXE) [file join $::repo tests sa_symmetry_cases.py] $::cases

# Run the check on a case file; returns {exit-code output}.
proc symmetry {name args} {
    set rc [catch {exec $::env(PYTHON_EXE) $::checker [file join $::cases $name] {*}$args 2>@1} out opts]
    if {$rc} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error: $out"}]
        set out [string map {"child process exited abnormally" ""} $out]
    }
    list $rc [string trim $out]
}

# check verdict pairs of one run's output, e.g. {count PASS shape PASS ...}
proc verdicts {out {pair INP/INN}} {
    set result {}
    foreach line [split $out \n] {
        if {[regexp {^(PASS|FAIL) (\w+) (\S+):} $line -> verdict check name] && $name eq $pair} {
            lappend result $check $verdict
        }
    }
    return $result
}

# the line of one check
proc line {out check {pair INP/INN}} {
    foreach text [split $out \n] {
        if {[string match "* $check $pair: *" $text]} { return $text }
    }
    return ""
}

set ::allpass {count PASS shape PASS centroid PASS dummies PASS route PASS}

# CLEAN ROWS
test sa-1.1 {a clean ABBA row with a dummy at each end passes every check} -body {
    lassign [symmetry clean.gds --pair INP INN] rc out
    list $rc [verdicts $out] [llength [split $out \n]]
} -result [list 0 $::allpass 5]

test sa-1.2 {the same row turned 90 degrees inside a subcell passes, gate length along y} -body {
    lassign [symmetry rotated.gds --pair INP INN] rc out
    list $rc [verdicts $out] [string match {*length along y*} [line $out shape]] \
        [string match {*bottom: dummy at 0.600 um*top: dummy at 0.600 um*} [line $out dummies]]
} -result [list 0 $::allpass 1 1]

# CENTROID
test sa-2.1 {both INN fingers 5 nm off: the offset equals the tolerance and passes} -body {
    lassign [symmetry centroid_at.gds --pair INP INN] rc out
    list $rc [verdicts $out] [string match {*offset dx 0.005 dy 0.000 um*} [line $out centroid]]
} -result [list 0 $::allpass 1]

test sa-2.2 {both INN fingers 6 nm off: the centroid fails} -body {
    lassign [symmetry centroid_over.gds --pair INP INN] rc out
    list $rc [dict get [verdicts $out] centroid] [string match {FAIL*offset dx 0.006 dy 0.000 um*} [line $out centroid]]
} -result {1 FAIL 1}

# DUMMIES
test sa-3.1 {no dummy at the left end: only the dummy check fails} -body {
    lassign [symmetry dummy_left.gds --pair INP INN] rc out
    list $rc [verdicts $out] [string match {*left: no dummy beside the INP finger*} [line $out dummies]]
} -result {1 {count PASS shape PASS centroid PASS dummies FAIL route PASS} 1}

test sa-3.2 {no dummy at the right end: only the dummy check fails} -body {
    lassign [symmetry dummy_right.gds --pair INP INN] rc out
    list $rc [verdicts $out] [string match {*right: no dummy beside the INP finger*} [line $out dummies]]
} -result {1 {count PASS shape PASS centroid PASS dummies FAIL route PASS} 1}

test sa-3.3 {a row broken between A and B (as a latch pair must be) passes at its finger pitch} -body {
    lassign [symmetry broken.gds --pair INP INN] rc out
    list $rc [verdicts $out] [string match {*row pitch 0.600 um*} [line $out dummies]]
} -result [list 0 $::allpass 1]

test sa-3.4 {dummies two pitches out, past a diffusion break, fail} -body {
    lassign [symmetry dummy_far.gds --pair INP INN] rc out
    list $rc [verdicts $out] [string match {*left: dummy at 1.200 um*right: dummy at 1.200 um*} [line $out dummies]]
} -result {1 {count PASS shape PASS centroid PASS dummies FAIL route PASS} 1}

# FINGER COUNT AND SIZE
test sa-4.1 {INP with 3 fingers and INN with 2 fails the count} -body {
    lassign [symmetry a3b2.gds --pair INP INN] rc out
    list $rc [line $out count]
} -result {1 {FAIL count INP/INN: INP 3, INN 2 fingers}}

test sa-4.2 {INN with 3 fingers and INP with 2 fails the count} -body {
    lassign [symmetry b3a2.gds --pair INP INN] rc out
    list $rc [line $out count]
} -result {1 {FAIL count INP/INN: INP 2, INN 3 fingers}}

test sa-4.3 {one INP finger at half width fails the shape and the centroid} -body {
    lassign [symmetry half_width.gds --pair INP INN] rc out
    set v [verdicts $out]
    list $rc [dict get $v shape] [dict get $v centroid] [string match {*W 0.500 um*} [line $out shape]]
} -result {1 FAIL FAIL 1}

# ROUTE
test sa-5.1 {an INN strap 1 um longer fails the route only} -body {
    lassign [symmetry route.gds --pair INP INN] rc out
    list $rc [verdicts $out] [string match {*met1 4.40/6.40*} [line $out route]]
} -result {1 {count PASS shape PASS centroid PASS dummies PASS route FAIL} 1}

# CHECKS THAT CANNOT RUN
test sa-6.1 {a missing file fails} -body {
    symmetry nothere.gds --pair INP INN
} -match glob -result {1 {FAIL read: cannot read *nothere.gds*}}

test sa-6.2 {a garbled file and a truncated file fail} -body {
    lassign [symmetry garbled.gds] rc1 out1
    lassign [symmetry truncated.gds] rc2 out2
    list $rc1 [string match {FAIL read: cannot read*} $out1] $rc2 [string match {FAIL read: cannot read*} $out2]
} -result {1 1 1 1}

test sa-6.3 {a missing cell fails} -body {
    symmetry clean.gds --cell ag_nothere --pair INP INN
} -result {1 {FAIL read: no cell ag_nothere in */clean.gds}} -match glob

test sa-6.4 {a cell without the labels fails every check} -body {
    lassign [symmetry nolabels.gds --pair INP INN] rc out
    list $rc [verdicts $out] [string match {*cannot run: no label INP *} [line $out route]]
} -result {1 {count FAIL shape FAIL centroid FAIL dummies FAIL route FAIL} 1}

test sa-6.5 {a labelled net without fingers fails} -body {
    lassign [symmetry clean.gds --pair INP VSS] rc out
    list $rc [verdicts $out INP/VSS] [string match {*cannot run: net VSS has no nfet gate} [line $out count INP/VSS]]
} -result {1 {count FAIL shape FAIL centroid FAIL dummies FAIL route FAIL} 1}

test sa-6.6 {two labels on one net fail} -body {
    lassign [symmetry shorted.gds --pair INP INN] rc out
    list $rc [line $out count]
} -result {1 {FAIL count INP/INN: cannot run: INP and INN are one net}}

test sa-6.7 {by default both pairs and both drain pairs are checked, and the missing OUTP/OUTN fails the run} -body {
    lassign [symmetry clean.gds] rc out
    list $rc [verdicts $out] [verdicts $out OUTP/OUTN] [verdicts $out X1/X2]
} -result [list 1 $::allpass {count FAIL shape FAIL centroid FAIL dummies FAIL route FAIL diffusion FAIL} {diffusion FAIL}]

# DUMMIES OVER FIELD
test sa-7.1 {dummies over field, past a diffusion break and 0.075 um past one pitch, pass} -body {
    lassign [symmetry field.gds --pair INP INN] rc out
    list $rc [verdicts $out] [string match {*left: dummy at 0.675 um*right: dummy at 0.675 um*} [line $out dummies]]
} -result [list 0 $::allpass 1]

test sa-7.2 {0.080 um past one pitch is the tolerance and passes, 0.081 um fails} -body {
    lassign [symmetry field_at.gds --pair INP INN] rc1 out1
    lassign [symmetry field_over.gds --pair INP INN] rc2 out2
    list $rc1 [dict get [verdicts $out1] dummies] $rc2 [verdicts $out2]
} -result {0 PASS 1 {count PASS shape PASS centroid PASS dummies FAIL route PASS}}

test sa-7.3 {one dummy over field and one on diffusion fail, either way round} -body {
    lmap name {field_left field_right} {
        lassign [symmetry $name.gds --pair INP INN] rc out
        list $rc [dict get [verdicts $out] dummies] [string match {*the two ends differ*} [line $out dummies]]
    }
} -result {{1 FAIL 1} {1 FAIL 1}}

# DRAIN DIFFUSION
test sa-8.1 {X1 and X2 each ending two islands carry equal diffusion and pass} -body {
    lassign [symmetry nodes.gds --nodes X1 X2] rc out
    list $rc $out
} -result {0 {PASS diffusion X1/X2: nfet X1 0.5600 um2 5.120 um, X2 0.5600 um2 5.120 um}}

test sa-8.2 {one column more on X1, or on X2, fails} -body {
    lassign [symmetry nodes_x1_more.gds --nodes X1 X2] rc1 out1
    lassign [symmetry nodes_x2_more.gds --nodes X1 X2] rc2 out2
    list $rc1 $out1 $rc2 $out2
} -result {1 {FAIL diffusion X1/X2: nfet X1 0.8400 um2 7.680 um, X2 0.5600 um2 5.120 um} 1 {FAIL diffusion X1/X2: nfet X1 0.5600 um2 5.120 um, X2 0.8400 um2 7.680 um}}

test sa-8.3 {equal diffusion with a gate between two X2 columns fails, because the extraction drops one side} -body {
    lassign [symmetry nodes_shared.gds --nodes X1 X2] rc out
    list $rc [string match {FAIL diffusion X1/X2: *X2 0.5600 um2 5.120 um; 1 gate(s) with X2 on both sides} $out]
} -result {1 1}

test sa-8.4 {a drain net without diffusion or without a label fails} -body {
    lassign [symmetry nodes.gds --nodes X1 X3] rc1 out1
    lassign [symmetry nodes.gds --nodes X1 X4] rc2 out2
    list $rc1 $out1 $rc2 [string match {FAIL diffusion X1/X4: cannot run: no label X4 *} $out2]
} -result {1 {FAIL diffusion X1/X3: cannot run: net X3 has no diffusion} 1 1}

finish
