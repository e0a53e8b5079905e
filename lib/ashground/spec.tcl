namespace eval ::ashground::spec {
    variable keys    {name kit model rows cols vdd standby access pulldown pullup footswitch clamp sense_amp periphery}
    variable devkeys {type w l nf}
    variable roles   {access pulldown pullup footswitch clamp}
    # sense amplifier: its devices and the types allowed; the input pair's width is the sizer's
    variable sa_parts {input latchn latchp tail precharge}
    variable sa_types {
        input     {nfet_01v8 nfet_01v8_lvt}
        latchn    {nfet_01v8 nfet_01v8_lvt}
        latchp    {pfet_01v8 pfet_01v8_lvt}
        tail      {nfet_01v8 nfet_01v8_lvt}
        precharge {pfet_01v8 pfet_01v8_lvt}
    }
    # column periphery: its devices and the types allowed; precharge and write_driver are sized for time_ns
    variable pe_parts {precharge equaliser write_driver logic_n logic_p}
    variable pe_sized {precharge write_driver}
    variable pe_types {
        precharge    {pfet_01v8 pfet_01v8_lvt}
        equaliser    {pfet_01v8}
        write_driver {nfet_01v8}
        logic_n      {nfet_01v8}
        logic_p      {pfet_01v8}
    }
    # device types allowed per role
    variable types {
        access     {nfet_01v8_lvt nfet_01v8}
        pulldown   {nfet_01v8_lvt nfet_01v8}
        pullup     {pfet_01v8_lvt pfet_01v8 pfet_01v8_hvt}
        footswitch {nfet_01v8 nfet_01v8_lvt}
        clamp      {pfet_01v8_lvt pfet_01v8 pfet_01v8_hvt nfet_01v8 nfet_01v8_lvt}
    }
    variable kits {sky130A}
    # commands a spec script may run (everything else is hidden in its safe interp)
    variable allowed {dict list expr}
    # bins(file): dict type -> list of {lmin lmax wmin wmax} in um, parsed once per models_fet.spice
    variable bins
    array set bins {}
    # tolerance of a bin edge comparison, um
    variable tol 1e-9
    # path of the last spec file loaded (named in generated files)
    variable origin ""
}

# Evaluate a spec-like file in a safe interp that runs only dict, list and expr; returns its result as a dict.
proc ::ashground::spec::read {path} {
    variable allowed
    if {![file isfile $path] || ![file readable $path]} {
        error "spec file '$path': no such readable file"
    }
    set f [open $path r]
    set script [::read $f]
    close $f
    set i [interp create -safe]
    try {
        foreach cmd [$i eval {info commands}] {
            if {$cmd ni $allowed} { $i hide $cmd }
        }
        if {[catch {$i eval $script} result]} {
            error "spec file '$path': $result"
        }
    } finally {
        interp delete $i
    }
    if {[catch {dict size $result}] || [llength $result] % 2} {
        error "spec file '$path': result '[string range $result 0 60]' is not a dict"
    }
    return $result
}

# Expand $PDK_ROOT (or ${PDK_ROOT}) in the model value from the environment.
proc ::ashground::spec::expand {d} {
    if {![dict exists $d model]} { return $d }
    set m [dict get $d model]
    if {[string match {*$*PDK_ROOT*} $m]} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            error "spec key 'model': value '$m' needs PDK_ROOT, which is not set in the environment"
        }
        set m [string map [list "\${PDK_ROOT}" $::env(PDK_ROOT) "\$PDK_ROOT" $::env(PDK_ROOT)] $m]
        dict set d model $m
    }
    return $d
}

# Read, expand and validate a spec file; returns the spec dict.
proc ::ashground::spec::load {path} {
    variable origin
    set d [validate [expand [read $path]]]
    set origin $path
    return $d
}

# A decimal number: no hex, no octal-looking leading zero, no Inf or NaN.
proc ::ashground::spec::isnumber {v} {
    regexp {^[+-]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$} $v
}

proc ::ashground::spec::isinteger {v} {
    regexp {^(0|[1-9][0-9]*)$} $v
}

# D must hold exactly the keys KEYS: an unknown or a missing key is an error naming PREFIX.key
proc ::ashground::spec::exactkeys {d keys prefix what} {
    foreach k [dict keys $d] {
        if {$k ni $keys} {
            error "spec key '$prefix$k': unknown key (value '[dict get $d $k]'); $what are: $keys"
        }
    }
    foreach k $keys {
        if {![dict exists $d $k]} { error "spec key '$prefix$k': missing ($what are: $keys)" }
    }
}

proc ::ashground::spec::validate {d} {
    variable keys
    variable kits
    variable roles
    exactkeys $d $keys "" keys
    set v [dict get $d name]
    if {![regexp {^[A-Za-z0-9_]+$} $v]} {
        error "spec key 'name': value '$v' is not a name of \[A-Za-z0-9_\]+"
    }
    set v [dict get $d kit]
    if {$v ni $kits} {
        error "spec key 'kit': value '$v' is not a known kit ($kits)"
    }
    set v [dict get $d model]
    if {![file isfile $v] || ![file readable $v]} {
        error "spec key 'model': value '$v' is not a readable file"
    }
    modelfet $v
    foreach k {rows cols} {
        set v [dict get $d $k]
        if {![isinteger $v]} { error "spec key '$k': value '$v' is not an integer" }
        if {$v < 2 || $v > 256 || $v % 2} {
            error "spec key '$k': value '$v' is not an even integer in 2 to 256"
        }
    }
    set v [dict get $d vdd]
    if {![isnumber $v] || !($v > 0.0 && $v <= 1.95)} {
        error "spec key 'vdd': value '$v' is not a number in (0, 1.95\] V"
    }
    standby [dict get $d standby] [dict get $d vdd]
    foreach role $roles {
        device $role [dict get $d $role] [dict get $d model]
    }
    sense_amp [dict get $d sense_amp] [dict get $d model]
    periphery [dict get $d periphery] [dict get $d model]
    return $d
}

# Column periphery: one device dict a part. The precharge and the write driver carry time_ns (the time
# the sizer sizes them for) and no w or nf; the others are drawn as given.
proc ::ashground::spec::periphery {t model} {
    variable pe_parts
    variable pe_sized
    variable pe_types
    variable types
    if {[catch {dict size $t}] || [llength $t] % 2} { error "spec key 'periphery': value '$t' is not a dict" }
    exactkeys $t $pe_parts periphery. "periphery keys"
    foreach part $pe_parts {
        set dev [dict get $t $part]
        if {[catch {dict size $dev}] || [llength $dev] % 2} {
            error "spec key 'periphery.$part': value '$dev' is not a dict"
        }
        if {$part in $pe_sized} {
            exactkeys $dev {type l time_ns} periphery.$part. "$part keys (w and nf are sized)"
            set v [dict get $dev time_ns]
            if {![isnumber $v] || !($v > 0)} {
                error "spec key 'periphery.$part.time_ns': value '$v' is not a positive number (ns)"
            }
            set dev [dict merge [dict remove $dev time_ns] {w 1.0 nf 1}]
        }
        set keep $types
        set types [dict create periphery.$part [dict get $pe_types $part]]
        set r [catch {device periphery.$part $dev $model} msg]
        set types $keep
        if {$r} { error $msg }
    }
}

# Sense amplifier: offset (mV, the target of |mean| + 3 sigma for the Pelgrom sizing), latch_gain (the latch
# nfets' input-referred weight) and one device dict a part; the input pair's and latch nfets' have no w.
proc ::ashground::spec::sense_amp {t model} {
    variable sa_parts
    variable sa_types
    variable types
    exactkeys $t [concat offset latch_gain $sa_parts] sense_amp. "sense_amp keys"
    foreach k {offset latch_gain} {
        set v [dict get $t $k]
        if {![isnumber $v] || !($v > 0)} { error "spec key 'sense_amp.$k': value '$v' is not a positive number" }
    }
    foreach part $sa_parts {
        set dev [dict get $t $part]
        if {[catch {dict size $dev}] || [llength $dev] % 2} {
            error "spec key 'sense_amp.$part': value '$dev' is not a dict"
        }
        if {$part in {input latchn}} {
            exactkeys $dev {type l nf} sense_amp.$part. "$part keys (w is sized)"
            set dev [dict merge $dev {w 1.0}]
        }
        set keep $types
        set types [dict create sense_amp.$part [dict get $sa_types $part]]
        set r [catch {device sense_amp.$part $dev $model} msg]
        set types $keep
        if {$r} { error $msg }
    }
}

# Standby targets of the sizer: ratio (x) and the window vxgnd {min max} (V) of the array ground.
proc ::ashground::spec::standby {t vdd} {
    exactkeys $t {ratio vxgnd} standby. "standby keys"
    set v [dict get $t ratio]
    if {![isnumber $v] || $v <= 1.0} { error "spec key 'standby.ratio': value '$v' is not a number over 1" }
    set v [dict get $t vxgnd]
    if {[llength $v] != 2 || ![isnumber [lindex $v 0]] || ![isnumber [lindex $v 1]]} {
        error "spec key 'standby.vxgnd': value '$v' is not two numbers {min max}"
    }
    lassign $v lo hi
    if {!($lo >= 0.0 && $lo < $hi && $hi < $vdd)} {
        error "spec key 'standby.vxgnd': value '$v' is not 0 <= min < max < vdd"
    }
}

# Check one device dict {type w l nf} of role; model is the expanded model file.
proc ::ashground::spec::device {role dev model} {
    variable devkeys
    variable types
    if {[catch {dict size $dev}] || [llength $dev] % 2} {
        error "spec key '$role': value '$dev' is not a dict of $devkeys"
    }
    exactkeys $dev $devkeys $role. "device keys"
    set type [dict get $dev type]
    set ok [dict get $types $role]
    if {$type ni $ok} {
        error "spec key '$role.type': value '$type' is not allowed for $role ($ok)"
    }
    foreach k {w l} {
        set v [dict get $dev $k]
        if {![isnumber $v] || !($v > 0.0)} {
            error "spec key '$role.$k': value '$v' is not a positive number (um)"
        }
    }
    set nf [dict get $dev nf]
    if {![isinteger $nf] || $nf < 1 || $nf > 64} {
        error "spec key '$role.nf': value '$nf' is not an integer in 1 to 64"
    }
    set w [dict get $dev w]
    set l [dict get $dev l]
    if {![covers $model $type $w $l]} {
        set lbins [bins $model $type]
        set atl {}
        foreach b $lbins {
            lassign $b lmin lmax wmin wmax
            if {[inrange $l $lmin $lmax]} { lappend atl $b }
        }
        if {[llength $atl]} {
            lassign [span $atl 2] lo hi
            error "spec key '$role.w': value '$w' is off the model bins of $type (L = $l um;\
                bins there take $lo <= W < $hi um, W per finger)"
        }
        lassign [span $lbins 0] lo hi
        error "spec key '$role.l': value '$l' is off the model bins of $type (W = $w um;\
            bins take $lo <= L < $hi um)"
    }
}

# Lowest lower edge and highest upper edge of column i (0: L, 2: W) of a list of bins.
proc ::ashground::spec::span {blist i} {
    set lo [lindex $blist 0 $i]
    set hi [lindex $blist 0 [expr {$i + 1}]]
    foreach b $blist {
        set lo [expr {min($lo, [lindex $b $i])}]
        set hi [expr {max($hi, [lindex $b [expr {$i + 1}]])}]
    }
    list [format %.6g $lo] [format %.6g $hi]
}

# A bin takes min <= x < max (edges within tol um count as on the edge), W per finger.
# Probe run while writing this file (ngspice-45, .lib sky130.lib.spice tt, .spiceinit ngbehavior=hsa, one op
# deck a size; tests/bins.test repeats part of it): nfet_01v8_lvt W/L 0.42/0.15 um runs; 0.41/0.15 and
# 0.4199/0.15 fail "could not find a valid modelname"; L 20.19 runs, L 20.2 (lmax of the last bin) fails;
# W 1009.9 runs, W 1010 fails; pfet_01v8_lvt 0.42/0.35 runs, 0.3/0.35 and 0.42/0.34 fail. With hsa the bin is
# chosen on W/nf (w=0.42 nf=2 fails, w=0.84 nf=2 runs: the instance w is the total width of all fingers);
# without hsa ngspice bins on the total W and takes L 20.2 and W 1010. The project runs ngspice with hsa.
proc ::ashground::spec::inrange {x min max} {
    variable tol
    expr {$x >= $min - $tol && $x < $max - $tol}
}

# Is a device of type with width w (per finger) and length l (um) on one of the model's bins?
proc ::ashground::spec::covers {model type w l} {
    foreach b [bins $model $type] {
        lassign $b lmin lmax wmin wmax
        if {[inrange $l $lmin $lmax] && [inrange $w $wmin $wmax]} { return 1 }
    }
    return 0
}

# models_fet.spice of a model file: dirname/continuous/models_fet.spice, which the file must include.
proc ::ashground::spec::modelfet {model} {
    set fet [file join [file dirname $model] continuous models_fet.spice]
    if {![file isfile $fet] || ![file readable $fet]} {
        error "spec key 'model': value '$model' has no readable continuous/models_fet.spice beside it ($fet)"
    }
    set f [open $model r]
    set txt [::read $f]
    close $f
    if {![regexp -nocase -line {^\s*\.include\s+"?continuous/models_fet\.spice"?\s*$} $txt]} {
        error "spec key 'model': value '$model' does not include continuous/models_fet.spice"
    }
    return $fet
}

# Bins of sky130_fd_pr__<type> in the model's models_fet.spice: list of {lmin lmax wmin wmax} in um.
proc ::ashground::spec::bins {model type} {
    variable bins
    set fet [file normalize [modelfet $model]]
    if {![info exists bins($fet)]} { set bins($fet) [parsefet $fet] }
    if {![dict exists $bins($fet) $type]} {
        error "spec key 'model': models_fet.spice '$fet' has no bins for sky130_fd_pr__$type"
    }
    dict get $bins($fet) $type
}

# Parse models_fet.spice: each .subckt sky130_fd_pr__<type> names the model its M line instantiates; each
# .model <name>.<N> nmos|pmos block gives lmin lmax wmin wmax in metres (whole words: rdswmin is not wmin).
# Returns dict type -> bins in um. An unparsed edge value is an error.
proc ::ashground::spec::parsefet {fet} {
    set f [open $fet r]
    set lines [split [::read $f] \n]
    close $f
    set sub {}     ;# type -> model name
    set subpol {}  ;# type -> n or p
    set models {}  ;# model name -> list of {pol lmin lmax wmin wmax} (metres)
    set cur ""
    set insub ""
    set n 0
    foreach line $lines {
        incr n
        if {[regexp -nocase {^\s*\.subckt\s+sky130_fd_pr__(\S+)} $line -> t]} {
            set insub $t
            set cur ""
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} { set insub ""; set cur ""; continue }
        if {$insub ne "" && ![dict exists $sub $insub]
                && [regexp -nocase {^\s*m\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+([A-Za-z_]\S*)} $line -> m]} {
            dict set sub $insub [string tolower $m]
            continue
        }
        if {[regexp -nocase {^\s*\.model\s+(\S+)\.([0-9]+)\s+(nmos|pmos)} $line -> m bin pol]} {
            set cur [list [string tolower $m] $bin [string tolower $pol] $n]
            set edges($cur) {}
            continue
        }
        if {$cur ne ""} {
            if {[string match +* [string trimleft $line]]} {
                foreach {- k v} [regexp -all -inline -nocase {\m(lmin|lmax|wmin|wmax)\s*=\s*(\S+)} $line] {
                    dict set edges($cur) [string tolower $k] $v
                }
            } elseif {[string trim $line] ne "" && ![string match {\**} [string trimleft $line]]} {
                set cur ""
            }
        }
    }
    foreach key [array names edges] {
        lassign $key m bin pol line
        set e $edges($key)
        set b [list $pol]
        foreach k {lmin lmax wmin wmax} {
            if {![dict exists $e $k]} {
                error "spec key 'model': $fet line $line: .model $m.$bin has no $k"
            }
            set v [dict get $e $k]
            if {![isnumber $v]} {
                error "spec key 'model': $fet line $line: .model $m.$bin $k = '$v' is not a number"
            }
            lappend b [expr {$v * 1e6}]
        }
        dict lappend models $m $b
    }
    set out {}
    dict for {t m} $sub {
        if {![dict exists $models $m]} { continue }
        set want ""
        if {[regexp {(^|_)nfet_} $t]} { set want nmos }
        if {[regexp {(^|_)pfet_} $t]} { set want pmos }
        set blist {}
        foreach b [lsort -real -index 1 [lsort -real -index 3 [dict get $models $m]]] {
            lassign $b pol lmin lmax wmin wmax
            if {$want ne "" && $pol ne $want} {
                error "spec key 'model': $fet: sky130_fd_pr__$t instantiates $m, a $pol model"
            }
            lappend blist [list $lmin $lmax $wmin $wmax]
        }
        dict set out $t $blist
    }
    return $out
}
