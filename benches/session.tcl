namespace eval ::session {
    variable asked 0
}

# LOG PARSING

# "name = value" lines -> dict; a value that is not a finite number, or a name printed twice, fails only
# when it is read (get)
proc ::session::parse {who text} {
    set m [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s.*)?$} $line -> name value]} continue
        if {![finite $who $value]} { set value [list garbled $value] }
        if {[dict exists $m $name]} { set value [list twice $value] }
        dict set m $name $value
    }
    return $m
}

proc ::session::finite {who v} {
    expr {[string is double -strict $v] && ![string match -nocase *nan* $v] && ![string match -nocase *inf* $v]}
}

proc ::session::get {who m name} {
    if {![dict exists $m $name]} { error "$who: ngspice printed no '$name'" }
    set v [dict get $m $name]
    if {[llength $v] > 1} { error "$who: '$name' is [lindex $v 0]: '[lindex $v 1]'" }
    return $v
}

proc ::session::check {who text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|error:|failed!|timestep too small|aborted|no such vector} $line]} {
            error "$who: ngspice: [string trim $line]"
        }
    }
}

# DECKS

# ports of the cell in the order of its .subckt line (continuation lines included)
proc ::session::ports {who cell text} {
    set text [regsub -all {\n\+} $text " "]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [string equal -nocase [lindex $words 1] $cell]} {
            set ports {}
            foreach w [lrange $words 2 end] {
                if {[string first = $w] >= 0} break
                lappend ports $w
            }
            return $ports
        }
    }
    error "$who: the netlist has no .subckt $cell"
}

# instance Xdut of the cell, each port on the node that nodes (port -> node) gives it; every port must be
# named there and every name must be a port
proc ::session::instance {who cell nodes ports} {
    set line Xdut
    foreach p $ports {
        set p [string toupper $p]
        if {![dict exists $nodes $p]} { error "$who: $cell port '$p' is not one of [dict keys $nodes]" }
        lappend line [dict get $nodes $p]
        dict unset nodes $p
    }
    if {[dict size $nodes]} { error "$who: $cell has no port [join [dict keys $nodes] {, }]" }
    append line " $cell"
}

# NGSPICE

proc ::session::spiceinit {who dir} {
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1\nset ngbehavior=hsa\nset noaskquit"
    close $f
}

proc ::session::batch {who deck log} {
    if {[catch {exec stdbuf -oL ngspice -b $deck >& $log} msg]} {
        error "$who: ngspice failed on $deck: [lindex [split $msg \n] 0] (see $log)"
    }
    set f [open $log]
    set text [read $f]
    close $f
    return $text
}

# One ngspice session in pipe mode, which loads the models once and keeps a mismatch draw. Each ask sends
# a few commands and reads the output back up to an echoed mark, and everything read goes to the log.
proc ::session::start {who deck log} {
    set channel [open |[list stdbuf -oL ngspice -p $deck 2>@1] r+]
    fconfigure $channel -buffering line
    dict create channel $channel log [open $log w] path $log
}

proc ::session::ask {who session commands} {
    variable asked
    set channel [dict get $session channel]
    set log [dict get $session log]
    set mark "$who-mark [incr asked]"
    puts $channel "$commands\necho $mark"
    set out {}
    while {[gets $channel line] >= 0} {
        puts $log $line
        if {$line eq $mark} { return [join $out \n] }
        lappend out $line
    }
    error "$who: ngspice ended before '$mark' (see [dict get $session path])"
}

proc ::session::stop {who session} {
    set channel [dict get $session channel]
    set log [dict get $session log]
    catch {puts $channel quit; flush $channel}
    catch {puts -nonewline $log [read $channel]}
    set failed [catch {close $channel} msg]
    close $log
    if {$failed} { error "$who: ngspice ended with '$msg' (see [dict get $session path])" }
}

# ::who::name for each of names, calling ::session::name with who first, so that errors read as the bench's
proc ::session::bind {who names} {
    foreach name $names { interp alias {} ::${who}::$name {} ::session::$name $who }
}
