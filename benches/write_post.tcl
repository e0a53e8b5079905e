source [file join [file dirname [file normalize [info script]]] standby_post.tcl]

namespace eval ::write {}

# the figures from the measures: dict with write_errors, lost (the cells counted, as r<row>c<col>@<write> or
# p<pair>), t_write and t_restore (s, the worse of the two cycles, or "" with the reason in why_write and
# why_restore; each must lie within write_window or restore_window of its cycle). A cell of row 0 counts once for each write it missed; a probed cell of another pair counts
# once when it lost its data at either read-out.
proc ::write::figures {m} {
    set vdd [::standby::get $m vdd_run]
    if {$vdd <= 0} { error "write: vdd_run is $vdd V" }
    set cols 0
    while {[dict exists $m want1_c$cols]} { incr cols }
    if {$cols == 0} { error "write: the run printed no want1_c0 (no cell of row 0)" }

    set errors 0; set lost {}
    foreach k {1 2} {
        set vx [::standby::get $m vx0_$k]
        for {set c 0} {$c < $cols} {incr c} {
            set want [::standby::get $m want${k}_c$c]
            if {$want ni {0 1}} { error "write: want${k}_c$c is '$want', not 0 or 1" }
            if {[::standby::lost $want [::standby::get $m q${k}_c$c] [::standby::get $m qb${k}_c$c] $vx $vdd]} {
                incr errors
                lappend lost r0c$c@$k
            }
        }
    }
    for {set p 1} {[dict exists $m stored_p$p]} {incr p} {
        set want [::standby::get $m stored_p$p]
        if {$want ni {0 1}} { error "write: stored_p$p is '$want', not 0 or 1" }
        set gone 0
        foreach k {1 2} {
            if {[::standby::lost $want [::standby::get $m q${k}_p$p] [::standby::get $m qb${k}_p$p] \
                    [::standby::get $m vx${k}_p$p] $vdd]} { set gone 1 }
        }
        if {$gone} { incr errors; lappend lost p$p }
    }

    set out [dict create write_errors $errors lost $lost]
    foreach {key names} {write {t_write_1 t_write_2} restore {t_restore_1 t_restore_2}} {
        if {[catch {
            set window [::standby::get $m ${key}_window]
            set worst ""
            foreach n $names {
                set t [::standby::get $m $n]
                if {$t <= 0} { error "'$n' is $t s" }
                # a crossing past its own cycle belongs to the next one
                if {$t > $window} { error "'$n' is $t s, past its cycle's $window s" }
                if {$worst eq "" || $t > $worst} { set worst $t }
            }
            set worst
        } t]} {
            dict set out t_$key ""
            dict set out why_$key [string map {"standby: " ""} $t]
        } else {
            dict set out t_$key $t
        }
    }
    return $out
}

proc ::write::report {f} {
    set l [list [format "write_errors = %d" [dict get $f write_errors]]]
    if {[llength [dict get $f lost]]} { lappend l "write: wrong after the write: [join [dict get $f lost] {, }]" }
    foreach {key name} {write t_write_ns restore t_restore_ns} {
        if {[dict get $f t_$key] eq ""} {
            lappend l "write: $name withheld: [dict get $f why_$key]"
        } else {
            lappend l [format "%s = %.4g" $name [expr {1e9 * [dict get $f t_$key]}]]
        }
    }
    join $l \n
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} { puts stderr "write: SIGNOFF_DIR is not set"; exit 1 }
    set log [file join $::env(SIGNOFF_DIR) run.log]
    if {[catch {
        if {![file readable $log]} { error "write: no $log" }
        set fh [open $log]; set text [read $fh]; close $fh
        puts [::write::report [::write::figures [::standby::parse $text]]]
    } msg]} { puts stderr $msg; exit 1 }
}
