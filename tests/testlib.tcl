package require tcltest 2.5
namespace import ::tcltest::*

set ::repo [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::repo lib]
package require ashground 0.1

# tcltest options from tests/all.tcl, then a private tmp folder for makeFile/makeDirectory (never the repo)
configure {*}$argv
set ::testtmp [file join [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}] \
    ashground-tests.[pid].[clock clicks]]
file mkdir $::testtmp
configure -tmpdir $::testtmp

# The default spec as written (before $PDK_ROOT is expanded).
set ::defaultspec [file join $::repo spec tile16x16.tcl]
set ::spec0 [::ashground::spec::read $::defaultspec]

# Write a spec file from the default spec with changes; returns its path.
# args: pairs of key path (a list, e.g. {pullup w}) and value; value "-unset" removes the key.
proc specfile {name args} {
    set d $::spec0
    foreach {path v} $args {
        if {$v eq "-unset"} { dict unset d {*}$path } else { dict set d {*}$path $v }
    }
    makeFile "dict create $d" $name.tcl
}

# Load a spec file; returns "ok" or the error message.
proc tryload {path} {
    if {[catch {::ashground::spec::load $path} msg]} { return $msg }
    return ok
}

proc finish {} {
    cleanupTests
    file delete -force $::testtmp
}
