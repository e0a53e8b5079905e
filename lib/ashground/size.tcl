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
    variable caps ""
    variable drive ""
    # tables over a bitline's swing, each under the fixture file it came from {file mtime size}:
    # currents({from part type l w pt steps k}), capsteps({from fit kind part pt steps}); drainsof({type w l nf})
    # and swingsof (the last swings)
    variable currents
    array set currents {}
    variable capsteps
    array set capsteps {}
    variable drainsof
    array set drainsof {}
    variable caps_from ""
    variable drive_from ""
    variable swingsof {}
    # column periphery's equations: the point whose time is printed beside the worst {process temp supply}
    variable shown {ss 125 0.9}
    variable finger {0.42 2.00}               ;# least and widest finger of a sized part (um), w by 0.01 um
    variable precharge_end 0.05               ;# V under VDDA where a precharge ends
    variable write_end 0.1                    ;# fraction of VDDA where a write ends
    variable steps 200                        ;# integration steps over a bitline's swing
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

# Sizes of every device role: dict role -> {type T w W l L nf NF}; w, l in um, w per finger; sense_amp, a
# dict of the amplifier's parts; and the column periphery's parts. The periphery comes first, because the
# leakage model carries the write drivers' off current; then M_X with the clamp at its most fingers, then
# M_y with that M_X. Called by the netlist and layout code.
proc ::ashground::size::sizes {spec} {
    variable roles
    variable why
    set fits [load_fits]
    lassign [sense_amp $spec] sa wsa
    lassign [periphery $spec $sa] pe wpe
    dict for {part dev} $pe { dict set spec $part $dev }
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
    dict set out sense_amp $sa
    dict set why sense_amp $wsa
    dict for {part dev} $pe { dict set out $part $dev }
    dict for {part line} $wpe { dict set why $part $line }
    return $out
}

# COLUMN PERIPHERY
# The precharge and the write driver are sized for their time_ns at the worst of the 30 points by
#   t = integral of C_BL(V) dV / I(V) over the bitline's swing
# precharge: V_BL from 0 to VDDA - 50 mV through the pfet at V_SG = VDDA, V_SD = VDDA - V_BL;
# write driver: V_BL from VDDA to 0.1 VDDA through its two nfets in series, both at V_GS = VDDP = VDDA.
# I(V) comes from the kit's output curves of the part's type at its finger width (::ashground::kit::idrive),
# C_BL(V) from the longest bitline's wiring (lines.tcl) and the kit capacitance of every device on the bitline
# at its own bias. Left out: the equaliser's help, the selected cell during a write and the driving devices'
# own channel charge. Each part takes the fewest fingers of at most 2.00 um whose worst time meets time_ns,
# then the least width on the 0.01 um grid. The two parts load each other's bitline, so they are sized in
# turn until neither changes.

# Every part of the periphery as a device dict {type w l nf}, and the line printed with each sized part:
# {parts why}. sa is the sense amplifier's sizes (sense_amp of a sized spec when not given).
proc ::ashground::size::periphery {spec {sa ""}} {
    variable finger
    if {$sa eq "" && [dict exists $spec sense_amp offset]} { lassign [sense_amp $spec] sa }
    if {$sa eq ""} { set sa [dict get $spec sense_amp] }
    set out [dict create]
    dict for {part dev} [dict get $spec periphery] {
        if {[dict exists $dev time_ns]} {
            set dev [dict merge [dict remove $dev time_ns] [list w [format %.2f [lindex $finger 0]] nf 1]]
        }
        dict set out $part [dict create type [dict get $dev type] w [dict get $dev w] l [dict get $dev l] \
            nf [dict get $dev nf]]
    }
    set why [dict create]
    for {set round 0} {$round < 10} {incr round} {
        set before $out
        foreach part {precharge write_driver} {
            set r [sizepart $spec [dict merge $out [dict create sense_amp $sa]] $part]
            dict set out $part [dict get $r dev]
            dict set why $part [dict get $r why]
        }
        if {$out eq $before} { return [list $out $why] }
    }
    error "size: precharge and write driver still change after 10 rounds of sizing each for the other's drains"
}

proc ::ashground::size::load_caps {} {
    variable caps
    variable fixture
    variable caps_from
    if {$caps eq ""} {
        set caps [::ashground::kit::loadcaps $fixture]
        set caps_from [list $fixture [file mtime $fixture] [file size $fixture]]
    }
    return $caps
}

proc ::ashground::size::load_drive {} {
    variable drive
    variable fixture
    variable drive_from
    if {$drive eq ""} {
        set drive [::ashground::kit::loaddrive $fixture]
        set drive_from [list $fixture [file mtime $fixture] [file size $fixture]]
    }
    return $drive
}

# fit and drive points {p nodes} of a sized part at process and temp, nodes a list of {width point}
proc ::ashground::size::device {spec dev process temp} {
    lassign [::ashground::kit::reference $dev] type l w
    set nodes {}
    foreach width [::ashground::kit::drivewidths [dict get $spec model] $type $l] {
        lappend nodes [list $width [::ashground::kit::get [load_drive] $type $l $width $process $temp "kit drive"]]
    }
    list [::ashground::kit::get [load_fits] $type $l $w $process $temp] $nodes
}

# Wiring capacitance (F) of the longest bitline (bl_max of views/netlist/<spec>/lines.tcl). The odd columns'
# bitlines also cross the sense amplifiers' row, so the mean would understate them. A missing file, or a key
# that is missing or not a positive number, is an error naming the file.
proc ::ashground::size::wiring {spec} {
    set file [::ashground::edp::fixture [dict get $spec name]]
    if {![file isfile $file]} {
        error "size: no bitline wiring '$file' (make lines SPEC=... after a sign-off extraction)"
    }
    if {[catch {::ashground::spec::read $file} d]} { error "size: bitline wiring '$file': $d" }
    if {![dict exists $d bl_max]} { error "size: bitline wiring '$file': no key bl_max (make lines)" }
    set c [dict get $d bl_max]
    if {![::ashground::spec::isnumber $c] || !($c > 0 && $c < 1e-11)} {
        error "size: bitline wiring '$file': bl_max = '$c' is not a capacitance in F (0 to 10 pF)"
    }
    return $c
}

# Drains of a part on BL, from the finger stack the tool draws: {AD sum(PD - W) W}, um^2, um, um
proc ::ashground::size::drains {dev} {
    variable drainsof
    set key [list [dict get $dev type] [dict get $dev w] [dict get $dev l] [dict get $dev nf]]
    if {[info exists drainsof($key)]} { return $drainsof($key) }
    set ad 0.0; set edge 0.0; set width 0.0
    foreach line [::ashground::netlist::stack_devices m part [dict create part $dev] OTHER BL G B] {
        lassign [::ashground::leakage::fetline $line] name d g s b a p
        set ad [expr {$ad + $a}]
        set edge [expr {$edge + $p - [dict get $dev w]}]
        set width [expr {$width + [dict get $dev w]}]
    }
    set drainsof($key) [list $ad $edge $width]
}

# The loads on one bitline: list of {name count kind fit geometry}, kind n (an n+ drain, reverse bias V_BL),
# p (a p+ drain in an nwell on VDDA, reverse bias VDDA - V_BL) or gate (|V_GS| = V_BL), geometry
# {AD sum(PD - W) W} of a drain or {area} of a gate, fit the capacitance point {type l w}. sizes holds the
# periphery's parts and sense_amp.
proc ::ashground::size::loads {spec sizes} {
    set g [::ag::bitcell::geometry $spec]
    set ma1 [lindex [::ashground::netlist::bitcell_devices $spec $g "" BL BLB WL VDD VX VSS Q QB] 0]
    lassign [::ashground::leakage::fetline $ma1] name d gate s b ad pd
    set a [dict get $spec access]
    set out [list [list access [dict get $spec rows] n [list [dict get $a type] [dict get $a l] [dict get $a w]] \
        [list $ad [expr {$pd - [dict get $a w]}] [dict get $a w]]]]
    foreach part {precharge equaliser write_driver} kind {p p n} {
        set dev [dict get $sizes $part]
        lappend out [list $part 1 $kind [::ashground::kit::reference $dev] [drains $dev]]
    }
    set in [dict get $sizes sense_amp input]
    lappend out [list sense_amp 1 gate [::ashground::kit::reference $in] \
        [list [expr {[dict get $in nf] * [dict get $in w] * [dict get $in l]}]]]
    return $out
}

# Current (A a um of each device's width) of two equal nfets in series at V_G vg with the stack across vds:
# the node V_M between them where the upper device (V_GS vg - V_M, V_DS vds - V_M, V_SB V_M) carries what
# the lower one (V_GS vg, V_DS V_M) does
proc ::ashground::size::istack {p d vg vds} {
    lindex [stacknode $p $d $vg $vds] 1
}

# {V_M I} of the stack above, by regula falsi (Illinois) to 0.1 ppm of the current, V_M searched in a to b
# (0 to vds when not given). A bracket that does not hold the node is widened to 0 to vds.
proc ::ashground::size::stacknode {p d vg vds {a 0.0} {b ""}} {
    if {$b eq "" || $b > $vds} { set b $vds }
    set f {apply {{p d vg vds m} {
        expr {[::ashground::kit::idrain $p $d [expr {$vg - $m}] [expr {$vds - $m}] $m] \
            - [::ashground::kit::idrain $p $d $vg $m 0.0]}
    }}}
    set fa [{*}$f $p $d $vg $vds $a]
    set fb [{*}$f $p $d $vg $vds $b]
    if {!($fa > 0 && $fb <= 0)} {
        set a 0.0; set b $vds
        set fa [{*}$f $p $d $vg $vds $a]
        set fb [{*}$f $p $d $vg $vds $b]
        if {!($fa > 0)} { return [list 0.0 0.0] }
    }
    set side 0
    for {set n 0} {$n < 100} {incr n} {
        set m [expr {($a * $fb - $b * $fa) / ($fb - $fa)}]
        set low [::ashground::kit::idrain $p $d $vg $m 0.0]
        set fm [expr {[::ashground::kit::idrain $p $d [expr {$vg - $m}] [expr {$vds - $m}] $m] - $low}]
        if {abs($fm) <= 1e-7 * $low || $b - $a < 1e-12} { break }
        if {$fm > 0} {
            set a $m; set fa $fm
            if {$side > 0} { set fb [expr {$fb / 2.0}] }
            set side 1
        } else {
            set b $m; set fb $fm
            if {$side < 0} { set fa [expr {$fa / 2.0}] }
            set side -1
        }
    }
    list $m $low
}

# V_BL at the midpoint of each step of a part's swing at VDDA vdda: {from to dv volts}
proc ::ashground::size::steps {part vdda} {
    variable precharge_end
    variable write_end
    variable steps
    if {$part eq "precharge"} {
        set from 0.0; set to [expr {$vdda - $precharge_end}]
    } else {
        set from $vdda; set to [expr {$write_end * $vdda}]
    }
    set dv [expr {abs($to - $from) / double($steps)}]
    set lo [expr {min($from, $to)}]
    set volts {}
    for {set k 0} {$k < $steps} {incr k} { lappend volts [expr {$lo + ($k + 0.5) * $dv}] }
    list $from $to $dv $volts
}

# Capacitance tables of a load's fit {type l w} and kind (n, p or gate) over the steps of a part's swing at pt:
# {CJ_A CJ_P CJ_W} of a drain or {C_G} of a gate, each a list over the steps
proc ::ashground::size::stepcaps {fit kind part pt} {
    variable capsteps
    variable caps_from
    variable steps
    set caps [load_caps]
    set key [list $caps_from $fit $kind $part $pt $steps]
    if {[info exists capsteps($key)]} { return $capsteps($key) }
    lassign $pt process temp vdda
    set c [::ashground::kit::get $caps {*}$fit $process $temp "kit capacitance"]
    set volts [lindex [steps $part $vdda] 3]
    switch -- $kind {
        n { set out [lmap name {CJ_A CJ_P CJ_W} { ::ashground::kit::captables $c $name $volts }] }
        p {
            set biases [lmap v $volts { expr {$vdda - $v} }]
            set out [lmap name {CJ_A CJ_P CJ_W} { ::ashground::kit::captables $c $name $biases }]
        }
        gate { set out [list [::ashground::kit::captables $c C_G $volts]] }
    }
    set capsteps($key) $out
}

# The current table of a swing's part at its drive width k, one value a step (A a um). A table depends on
# the part's type and the point alone, so it is built on first use and kept, because the write driver's
# take seconds at 30 points and the search needs few of them at most points.
proc ::ashground::size::column {sw k} {
    variable currents
    if {[dict exists $sw i]} { return [lindex [dict get $sw i] $k] }
    set key [list {*}[dict get $sw key] $k]
    if {[info exists currents($key)]} { return $currents($key) }
    set p [dict get $sw p]
    set d [lindex [dict get $sw nodes] $k 1]
    set vdda [dict get $sw vdda]
    set volts [lindex [steps [dict get $sw part] $vdda] 3]
    if {[dict get $sw part] eq "precharge"} {
        set out [lmap v $volts { ::ashground::kit::idrain $p $d $vdda [expr {$vdda - $v}] 0.0 }]
    } else {
        # V_M rises with the stack's voltage, by no more than it does, so each step's node brackets the next
        set m 0.0; set last 0.0; set out {}
        foreach v $volts {
            lassign [stacknode $p $d $vdda $v $m [expr {$m + $v - $last}]] m i
            lappend out $i
            set last $v
        }
    }
    set currents($key) $out
}

# The swing of one part at the point pt {process temp VDDA} in steps of V_BL, with every load but the part's
# own drains fixed: dict pt, part, vdda, from, to, dv, widths (of the drive decks), p and nodes (the part's fit
# and drive points, of device), key (of its current tables, see column), fixed (F of the other loads and the
# wiring at each step), ja, jp, jw (the part's own CJ_A, CJ_P and CJ_W at each step) and means (name -> F
# over the swing of the wiring and every other load). A made-up swing can hold its current tables as i, one
# list over the steps a drive width, instead of p, nodes and key. wire (F) and loads (of loads) are taken
# from spec and sizes when not given.
proc ::ashground::size::swing {spec sizes part pt {wire ""} {loads ""}} {
    variable steps
    variable drive_from
    lassign $pt process temp vdda
    if {$wire eq ""} { set wire [wiring $spec] }
    if {$loads eq ""} { set loads [loads $spec $sizes] }
    set dev [dict get $sizes $part]
    lassign [steps $part $vdda] from to dv
    lassign [device $spec $dev $process $temp] p nodes
    set out [dict create pt $pt part $part vdda $vdda from $from to $to dv $dv \
        widths [lmap n $nodes { lindex $n 0 }] p $p nodes $nodes \
        key [list $drive_from $part {*}[::ashground::kit::reference $dev] $pt $steps]]

    set fixed [lrepeat $steps $wire]
    set means [dict create wiring $wire]
    foreach load $loads {
        lassign $load name count kind fit geo
        set tables [stepcaps $fit $kind $part $pt]
        if {$name eq $part} {
            foreach name {ja jp jw} table $tables { dict set out $name $table }
            continue
        }
        if {$kind eq "gate"} {
            set area [lindex $geo 0]
            set c [lmap cg [lindex $tables 0] { expr {$count * $cg * $area} }]
        } else {
            lassign $geo ad edge width
            lassign $tables jas jps jws
            set c [lmap ja $jas jp $jps jw $jws { expr {$count * ($ja * $ad + $jp * $edge + $jw * $width)} }]
        }
        set fixed [lmap f $fixed x $c { expr {$f + $x} }]
        dict set means $name [expr {[::tcl::mathop::+ {*}$c] / $steps}]
    }
    dict set out fixed $fixed
    dict set out means $means
    return $out
}

# The swings of a part at every point of points: list of {pt swing}
# The swings of a part at every point of points: list of {pt swing}. The last 16 are kept, because the rounds
# of periphery size each part again for loads that often have not changed.
proc ::ashground::size::swings {spec sizes part} {
    variable swingsof
    variable steps
    variable precharge_end
    variable write_end
    variable drive_from
    variable caps_from
    set wire [wiring $spec]
    set loads [loads $spec $sizes]
    load_caps
    load_drive
    set key [list $part [dict get $spec model] [::ashground::kit::reference [dict get $sizes $part]] $loads $wire \
        [points $spec] $steps $precharge_end $write_end $drive_from $caps_from]
    if {[dict exists $swingsof $key]} { return [dict get $swingsof $key] }
    if {[dict size $swingsof] >= 16} { set swingsof [dict create] }
    set out [lmap pt [points $spec] { list $pt [swing $spec $sizes $part $pt $wire $loads] }]
    dict set swingsof $key $out
    return $out
}

# Time (s) of a swing for the part dev {type w l nf}; with its name part, the mean capacitance of each load
# over the swing (dict name -> F, the part's own drains under its name) as well, {t means}
proc ::ashground::size::swingtime {sw dev {part ""}} {
    lassign [drains $dev] ad edge width
    lassign [::ashground::kit::between [dict get $sw widths] [dict get $dev w]] k x
    set y [expr {1.0 - $x}]
    set t 0.0
    foreach a [column $sw $k] b [column $sw [expr {$k + 1}]] f [dict get $sw fixed] \
        ja [dict get $sw ja] jp [dict get $sw jp] jw [dict get $sw jw] {
        set t [expr {$t + ($f + $ja * $ad + $jp * $edge + $jw * $width) / ($x * $a + $y * $b)}]
    }
    set t [expr {$t * [dict get $sw dv] / ([dict get $dev nf] * [dict get $dev w])}]
    if {$part eq ""} { return $t }
    set own 0.0
    foreach ja [dict get $sw ja] jp [dict get $sw jp] jw [dict get $sw jw] {
        set own [expr {$own + $ja * $ad + $jp * $edge + $jw * $width}]
    }
    set mean [dict merge [dict get $sw means] [dict create $part [expr {$own / [llength [dict get $sw ja]]}]]]
    set order [dict create]
    foreach name {wiring access precharge equaliser write_driver sense_amp} {
        if {[dict exists $mean $name]} { dict set order $name [dict get $mean $name] }
    }
    list $t $order
}

# The longest time (s) of the part dev over swings (list of {pt swing}) and its point: {t pt}. Of equal
# times the first is kept.
proc ::ashground::size::worst {sws dev} {
    set t ""
    foreach s $sws {
        lassign $s pt sw
        set x [swingtime $sw $dev]
        if {$t eq "" || $x > $t} { set t $x; set at $pt }
    }
    list $t $at
}

# Does the part dev meet target (s) at every swing of sws? The search puts the slowest points first, so that
# a miss is found at the first swing.
proc ::ashground::size::meets {sws dev target} {
    foreach s $sws {
        if {[swingtime [lindex $s 1] $dev] > $target} { return 0 }
    }
    return 1
}

# The fewest fingers, then the least width on the grid, whose worst time over the 30 points meets the part's
# time_ns. Returns dict dev {type w l nf}, why (the line printed with it, with the total width that meets the
# time exactly at that count), t (s, the worst time), at (its point), shown (s, the time at the point of
# the variable shown), means (F, mean capacitance of each load at the worst point) and closed (s, the closed
# form there at the same size).
proc ::ashground::size::sizepart {spec sizes part} {
    variable finger
    variable shown
    set time_ns [dict get $spec periphery $part time_ns]
    set target [expr {$time_ns * 1e-9}]
    set sws [swings $spec $sizes $part]
    set dev [dict get $sizes $part]
    lassign $finger wmin wmax
    set kmin [expr {int(round(100 * $wmin))}]
    set kmax [expr {int(round(100 * $wmax))}]
    set at {apply {{dev nf k} { dict replace $dev nf $nf w [format %.2f [expr {$k / 100.0}]] }}}

    # slowest points first, by their times at one widest finger
    set times [lmap s $sws { swingtime [lindex $s 1] [{*}$at $dev 1 $kmax] }]
    set slow [lmap j [lsort -real -decreasing -indices $times] { lindex $sws $j }]

    for {set nf 1} {$nf <= 64} {incr nf} {
        if {![meets $slow [{*}$at $dev $nf $kmax] $target]} { continue }
        if {[meets $slow [{*}$at $dev $nf $kmin] $target]} {
            set k $kmin
        } else {
            set lo $kmin; set hi $kmax
            while {$hi - $lo > 1} {
                set mid [expr {($lo + $hi) / 2}]
                if {[meets $slow [{*}$at $dev $nf $mid] $target]} { set hi $mid } else { set lo $mid }
            }
            set k $hi
        }
        set dev [{*}$at $dev $nf $k]
        break
    }
    if {$nf > 64} {
        lassign [worst $sws [{*}$at $dev 64 $kmax]] t pt
        error [format "size: periphery.%s misses %g ns with 64 fingers of %.2f um (%.3g ns at %s)" $part $time_ns \
            $wmax [expr {1e9 * $t}] [pointname $pt]]
    }
    set type [dict get $dev type]; set w [dict get $dev w]; set l [dict get $dev l]
    if {![::ashground::spec::covers [dict get $spec model] $type $w $l]} {
        error "size: periphery.$part at $nf x $w/$l um is off the model bins of $type"
    }
    lassign [worst $sws $dev] t pt
    set sw [lindex [lsearch -inline -index 0 $sws $pt] 1]
    lassign [swingtime $sw $dev $part] - means
    set ref [list {*}[lrange $shown 0 1] [expr {round(100 * [lindex $shown 2] * [dict get $spec vdd]) / 100.0}]]
    set tshown [swingtime [lindex [lsearch -inline -index 0 $sws $ref] 1] $dev]

    # the total width that meets the time exactly at this count, and the finger 0.01 um narrower
    if {$k > $kmin} {
        set a [expr {($k - 1) / 100.0}]; set b [expr {$k / 100.0}]
        for {set i 0} {$i < 14} {incr i} {
            set m [expr {($a + $b) / 2.0}]
            if {[meets $slow [dict replace $dev w $m] $target]} { set b $m } else { set a $m }
        }
        set needed [format "W %.3f um needed" [expr {$nf * $b}]]
        set narrower [format ", %.2f um misses (%.4g ns)" [expr {($k - 1) / 100.0}] \
            [expr {1e9 * [lindex [worst $sws [{*}$at $dev $nf [expr {$k - 1}]]] 0]}]]
    } else {
        set needed "the least finger meets it"
        set narrower ""
    }

    # the closed form at the worst point with the mean C_BL and the current at the start of the swing
    lassign $pt process temp vdda
    lassign [device $spec $dev $process $temp] p nodes
    set vdsat [expr {$vdda - [dict get $p V_TH0]}]
    set cbl 0.0
    dict for {name c} $means { set cbl [expr {$cbl + $c}] }
    if {$part eq "precharge"} {
        set ion [::ashground::kit::idrive $p $nodes $w $vdda $vdda 0.0]
        set end [expr {$vdda - [dict get $sw to]}]
        set how "I_D %.1f uA/um at V_SD %.2f V"
    } else {
        lassign [::ashground::kit::between [dict get $sw widths] $w] k x
        set lower [istack $p [lindex $nodes $k 1] $vdda $vdda]
        set upper [istack $p [lindex $nodes [expr {$k + 1}] 1] $vdda $vdda]
        set ion [expr {$x * $lower + (1.0 - $x) * $upper}]
        set end [dict get $sw to]
        set how "I_stack %.1f uA/um at V_DS %.2f V"
    }
    set bracket [expr {$vdda - $vdsat}]
    if {$vdsat > $end} { set bracket [expr {$bracket + $vdsat / 2.0 * log(2.0 * $vdsat / $end - 1.0)}] }
    set closed [expr {$cbl / ($nf * $w * $ion) * $bracket}]

    set parts [lmap {name c} $means { format "%s %.2f" [string map {_ " "} $name] [expr {1e15 * $c}] }]
    set why [format "%d x %.2f/%.2f um (%s%s): worst t = %.4g ns <= %g ns at %s of %d points (%.4g ns at %s);\
        there C_BL %.1f fF (%s); $how, V_dsat %.2f V; closed form with the mean C_BL and the first I: %.4g ns" \
        $nf $w $l $needed $narrower [expr {1e9 * $t}] $time_ns [pointname $pt] [llength $sws] \
        [expr {1e9 * $tshown}] [pointname $ref] [expr {1e15 * $cbl}] [join $parts ", "] [expr {1e6 * $ion}] $vdda \
        $vdsat [expr {1e9 * $closed}]]
    dict create dev $dev why $why t $t at $pt shown $tshown means $means closed $closed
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
        precharge {
            return "precharge: t = integral of C_BL(V) dV / I_D(V) from V_BL 0 to VDDA - 50 mV, the pfet at\
                V_SG = VDDA (kit output curves), C_BL = longest bitline's wiring + drains + sense amplifier gates\
                (kit capacitance), without the equaliser; the worst of the 30 points"
        }
        write_driver {
            return "write_driver: t = integral of C_BL(V) dV / I_stack(V) from V_BL VDDA to 0.1 VDDA, both nfets at\
                V_GS = VDDP, the node between them where both carry the same current; the worst of the 30 points"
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
    puts [format "  %-12s %-14s %8s %8s %3s %12s  %s" role type "W/um" "L/um" nf "total W/um" source]
    dict for {role dev} $sizes {
        if {$role eq "sense_amp"} { continue }
        set source spec
        if {$role in {footswitch clamp}} { set source "leakage model" }
        if {$role in {precharge write_driver}} { set source "time equation" }
        dict with dev {
            puts [format "  %-12s %-14s %8.3f %8.3f %3d %12.3f  %s" $role $type $w $l $nf \
                [expr {$w * $nf}] $source]
        }
    }
    dict for {part dev} [dict get $sizes sense_amp] {
        set source [expr {$part in {input latchn} ? "Pelgrom" : "spec"}]
        dict with dev {
            puts [format "  %-12s %-14s %8.3f %8.3f %3d %12.3f  %s" sa.$part $type $w $l $nf [expr {$w * $nf}] $source]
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
