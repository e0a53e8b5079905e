namespace eval ::ashground::size {
    variable roles {access pulldown pullup footswitch clamp}
    variable processes {tt ss ff sf fs}
    variable temps {-40 27 125}
    variable supplies {1.0 0.9}               ;# the rows' supplies as fractions of the spec's vdd
    variable fixture [file normalize [file join [file dirname [info script]] .. .. views kit sky130A_fits.tcl]]
    variable fits ""
    variable mismatch ""
    variable mismatch_file [file normalize [file join [file dirname [info script]] .. .. views kit sky130A_mismatch.tcl]]
    # why: role -> the line printed beside the size
    variable why {}
}

proc ::ashground::size::load_fits {} {
    variable fits
    variable fixture
    if {$fits eq ""} { set fits [::ashground::kit::load $fixture] }
    return $fits
}

# the 30 corner points {process temp vdd} of the standby rows
proc ::ashground::size::points {spec} {
    variable processes
    variable temps
    variable supplies
    set out {}
    foreach p $processes {
        foreach t $temps {
            foreach s $supplies { lappend out [list $p $t [expr {round(100 * $s * [dict get $spec vdd]) / 100.0}]] }
        }
    }
    return $out
}

# The model over every point: dict lo hi (V_XGND), ratio (least), and the points where each was found.
proc ::ashground::size::survey {fits spec} {
    set lo ""; set hi ""; set ratio ""
    foreach pt [points $spec] {
        set r [::ashground::leakage::standby $fits $spec {*}$pt]
        set v [dict get $r vxgnd]
        set x [dict get $r ratio]
        if {$lo eq "" || $v < $lo} { set lo $v; set lo_at $pt }
        if {$hi eq "" || $v > $hi} { set hi $v; set hi_at $pt }
        if {$ratio eq "" || $x < $ratio} { set ratio $x; set ratio_at $pt }
    }
    dict create lo $lo hi $hi ratio $ratio lo_at $lo_at hi_at $hi_at ratio_at $ratio_at
}

proc ::ashground::size::margin {spec s} {
    lassign [dict get $spec standby vxgnd] vmin vmax
    expr {min([dict get $s lo] - $vmin, $vmax - [dict get $s hi])}
}

# low-side margin less high-side margin; falls as fingers are added, because V_XGND falls everywhere
proc ::ashground::size::tilt {spec s} {
    lassign [dict get $spec standby vxgnd] vmin vmax
    expr {([dict get $s lo] - $vmin) - ($vmax - [dict get $s hi])}
}

proc ::ashground::size::with {spec role nf} {
    dict set spec $role nf $nf
    return $spec
}

proc ::ashground::size::pointname {pt} {
    lassign $pt p t v
    return "$p $t C $v V"
}

# M_X: the most fingers, up to the spec's count, at which the least ratio meets the target. The spec's
# count is the upper bound because the footswitch must also carry a row's read current.
proc ::ashground::size::footswitch {fits spec} {
    set target [dict get $spec standby ratio]
    set most [dict get $spec footswitch nf]
    set best ""
    for {set n $most} {$n >= 1} {incr n -1} {
        set s [survey $fits [with $spec footswitch $n]]
        if {$best eq "" || [dict get $s ratio] > [dict get $best ratio]} { set best $s; set best_n $n }
        if {[dict get $s ratio] >= $target} {
            return [list $n [format "the most fingers, up to %d, with a least ratio of %.3g x >= %g x (%s)" \
                $most [dict get $s ratio] $target [pointname [dict get $s ratio_at]]]]
        }
    }
    return [list $most [format "target %g x not reached by 1 to %d fingers (best %.3g x at %d, %s): the most is kept" \
        $target $most [dict get $best ratio] $best_n [pointname [dict get $best ratio_at]]]]
}

# M_y: the fingers, up to the spec's count, that leave V_XGND the widest margin inside the window.
# The tilt falls with every finger, so its last positive count is found by bisection.
proc ::ashground::size::clamp {fits spec} {
    set most [dict get $spec clamp nf]
    set s_most [survey $fits [with $spec clamp $most]]
    if {[tilt $spec $s_most] >= 0} {
        set n $most; set s $s_most
        set note "the margin still grows at the most fingers"
    } else {
        set s_one [survey $fits [with $spec clamp 1]]
        if {[tilt $spec $s_one] <= 0} {
            set n 1; set s $s_one
            set note "the ground is already too low at one finger"
        } else {
            set a 1; set b $most
            while {$b - $a > 1} {
                set m [expr {($a + $b) / 2}]
                if {[tilt $spec [survey $fits [with $spec clamp $m]]] > 0} { set a $m } else { set b $m }
            }
            set sa [survey $fits [with $spec clamp $a]]
            set sb [survey $fits [with $spec clamp $b]]
            if {[margin $spec $sb] > [margin $spec $sa]} { set n $b; set s $sb } else { set n $a; set s $sa }
            set note "the margins of both sides cross between $a and $b fingers"
        }
    }
    lassign [dict get $spec standby vxgnd] vmin vmax
    set mv [expr {1000 * [margin $spec $s]}]
    set line [format "V_XGND %.3f to %.3f V over 30 points, margin %.0f mV in %g to %g V; %s" \
        [dict get $s lo] [dict get $s hi] $mv $vmin $vmax $note]
    if {$mv < 0} { append line " (outside the window)" }
    return [list $n $line]
}

# SENSE AMPLIFIER
# The input pair and the latch nfets by Pelgrom's law: sigma(dV_T) = A_VT / sqrt(W L) for a pair's threshold
# difference, W the nf fingers of one device. The latch nfets' mismatch reaches the input weighted by
# latch_gain, and each of the two takes half the variance of sigma = offset / 3, so
#   W_input >= (A_VT / s)^2 / L,  W_latch >= (latch_gain A_VT / s)^2 / L,  s = offset / (3 sqrt 2)
# The latch pfets, tail and precharge devices are the spec's; the saoffset bench measures the whole.
proc ::ashground::size::sense_amp {spec} {
    variable mismatch
    variable mismatch_file
    if {$mismatch eq ""} { set mismatch [::ashground::mismatch::load $mismatch_file] }
    set t [dict get $spec sense_amp]
    set offset [dict get $t offset]
    set gain [dict get $t latch_gain]
    set s [expr {$offset / (3.0 * sqrt(2.0))}]
    set out [dict create]
    set parts {}
    foreach part {input latchn latchp tail precharge} {
        set d [dict get $t $part]
        if {$part in {input latchn}} {
            set avt [::ashground::mismatch::avt $mismatch [dict get $d type]]
            set k [expr {$part eq "input" ? 1.0 : $gain}]
            set l [dict get $d l]; set nf [dict get $d nf]
            set wtotal [expr {($k * $avt / $s) ** 2 / $l}]
            set w [expr {max(ceil(100.0 * $wtotal / $nf - 1e-9) / 100.0, 0.42)}]
            dict set d w [format %.2f $w]
            if {![::ashground::spec::covers [dict get $spec model] [dict get $d type] $w $l]} {
                error "size: sense_amp.$part at $nf x $w/$l um is off the model bins of [dict get $d type]"
            }
            set sig($part) [expr {$k * $avt / sqrt($nf * $w * $l)}]
            lappend parts [format "%s %d x %.2f/%.2f um (A_VT %.3g mV um, weight %g): %.2f mV" $part $nf $w $l $avt $k $sig($part)]
        }
        dict set out $part [dict create type [dict get $d type] w [dict get $d w] l [dict get $d l] nf [dict get $d nf]]
    }
    set total [expr {3.0 * sqrt($sig(input) ** 2 + $sig(latchn) ** 2)}]
    set why [format "3 sigma = 3 sqrt(sigma_input^2 + sigma_latch^2) = %.2f mV <= %g mV (Pelgrom, %s); %s" \
        $total $offset [file tail $mismatch_file] [join $parts "; "]]
    list $out $why
}

# Sizes of every device role: dict role -> {type T w W l L nf NF}; w, l in um, w per finger; and sense_amp,
# a dict of the amplifier's parts. M_X is sized first with the clamp at its most fingers, then M_y with that
# M_X. Called by the netlist and layout code.
proc ::ashground::size::sizes {spec} {
    variable roles
    variable why
    set fits [load_fits]
    lassign [footswitch $fits $spec] nx wx
    set spec [with $spec footswitch $nx]
    lassign [clamp $fits $spec] ny wy
    set spec [with $spec clamp $ny]
    set why [dict create footswitch $wx clamp $wy]
    set out {}
    foreach role $roles {
        set dev [dict get $spec $role]
        dict set out $role [dict create type [dict get $dev type] w [dict get $dev w] \
            l [dict get $dev l] nf [dict get $dev nf]]
    }
    lassign [sense_amp $spec] sa wsa
    dict set out sense_amp $sa
    dict set why sense_amp $wsa
    dict for {part dev} [periphery $spec] { dict set out $part $dev }
    return $out
}

# COLUMN PERIPHERY
# Every part as a device dict {type w l nf}. The precharge and the write driver are the sizer's: until their
# equations are written they are one finger of 1.00 um.
proc ::ashground::size::periphery {spec} {
    set out [dict create]
    dict for {part dev} [dict get $spec periphery] {
        if {[dict exists $dev time_ns]} { set dev [dict merge [dict remove $dev time_ns] {w 1.00 nf 1}] }
        dict set out $part [dict create type [dict get $dev type] w [dict get $dev w] l [dict get $dev l] nf [dict get $dev nf]]
    }
    return $out
}

# EQUATIONS

proc ::ashground::size::equation {role} {
    switch -- $role {
        footswitch {
            return "M_X: ratio = I_supply(0) / I_supply(V_XGND), V_XGND from 2 cols I_cell(V) = I_MX(V) + I_My(V)\
                + junctions to VSS (eq. 11 to 13 with every leaking device)"
        }
        clamp {
            return "M_y: nf I_My(V_XGND) + I_MX(V_XGND) = 2 cols I_cell(V_XGND), V_XGND inside the standby window"
        }
        default { return "" }
    }
}

# Stage size: writes dir/sizes.tcl (a Tcl script whose result is the sizes dict) and prints the table.
proc ::ashground::stage_size {spec dir} {
    set sizes [::ashground::size::sizes $spec]
    set from $::ashground::spec::origin
    if {$from eq ""} { set from "spec [dict get $spec name]" }
    set f [open [file join $dir sizes.tcl] w]
    puts $f "# generated by bin/ashground-sizer (size.tcl) from $from"
    puts $f "# Sizes of ag_tile [dict get $spec name]: role -> type, w (um, one finger), l (um), nf."
    puts $f "dict create \\"
    set n [dict size $sizes]
    set i 0
    dict for {role dev} $sizes {
        incr i
        set tail [expr {$i < $n ? " \\" : ""}]
        puts $f [format "    %-10s %s%s" $role [list $dev] $tail]
    }
    close $f
    puts [format "sizes of %s (%d rows x %d cols, vdd %s V):" [dict get $spec name] \
        [dict get $spec rows] [dict get $spec cols] [dict get $spec vdd]]
    puts [format "  %-10s %-14s %8s %8s %3s %12s  %s" role type "W/um" "L/um" nf "total W/um" source]
    dict for {role dev} $sizes {
        if {$role eq "sense_amp"} { continue }
        set source [expr {[dict exists $::ashground::size::why $role] ? "leakage model" : "spec"}]
        dict with dev {
            puts [format "  %-10s %-14s %8.3f %8.3f %3d %12.3f  %s" $role $type $w $l $nf \
                [expr {$w * $nf}] $source]
        }
    }
    dict for {part dev} [dict get $sizes sense_amp] {
        set source [expr {$part in {input latchn} ? "Pelgrom" : "spec"}]
        dict with dev {
            puts [format "  %-12s %-12s %8.3f %8.3f %3d %12.3f  %s" sa.$part $type $w $l $nf [expr {$w * $nf}] $source]
        }
    }
    dict for {role line} $::ashground::size::why {
        if {$role eq "sense_amp"} { puts "  sense amplifier: $line"; continue }
        puts "  [::ashground::size::equation $role]"
        puts "    nf = [dict get $sizes $role nf]: $line"
    }
    set sized $spec
    dict for {role dev} $sizes { dict set sized $role $dev }
    puts [join [::ashground::edp::printout $sized [::ashground::size::load_fits]] \n]
}
