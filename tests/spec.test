source [file join [file dirname [file normalize [info script]]] testlib.tcl]

test spec-1.1 {the default spec loads, with $PDK_ROOT expanded} -body {
    set d [::ashground::spec::load $::defaultspec]
    list [dict get $d name] [dict size $d] \
        [expr {[dict get $d model] eq "$env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice"}]
} -result {tile16x16 14 1}

test spec-1.2 {a spec written back by the helper loads the same} -body {
    expr {[::ashground::spec::load [specfile same]] eq [::ashground::spec::load $::defaultspec]}
} -result 1

# bad inputs: each case gives the key that the message must name and the value it must quote
set cases {
    2.1  {missing key}                {vdd -unset}                          vdd        {missing}
    2.2  {unknown key}                {colums 16}                           colums     {16}
    2.3  {garbled rows}               {rows {16 x}}                         rows       {16 x}
    2.4  {odd rows}                   {rows 15}                             rows       {15}
    2.5  {rows past 256}              {rows 258}                            rows       {258}
    2.6  {hex cols}                   {cols 0x10}                           cols       {0x10}
    2.7  {name with a space}          {name {tile 16}}                      name       {tile 16}
    2.8  {kit not here}               {kit nokit}                           kit        {nokit}
    2.9  {missing model file}         {model /nonexistent/sky130.lib.spice} model      {/nonexistent/sky130.lib.spice}
    2.10 {vdd zero}                   {vdd 0}                               vdd        {0}
    2.11 {vdd past 1.95 V}            {vdd 1.96}                            vdd        {1.96}
    2.12 {vdd not a number}           {vdd 1.2V}                            vdd        {1.2V}
    2.13 {pullup W under the bins}    {{pullup w} 0.3}                      pullup.w   {0.3}
    2.14 {pullup L under the bins}    {{pullup l} 0.15}                     pullup.l   {0.15}
    2.15 {nf zero}                    {{footswitch nf} 0}                   footswitch.nf {0}
    2.16 {nf past 64}                 {{footswitch nf} 65}                  footswitch.nf {65}
    2.17 {nf not an integer}          {{footswitch nf} 1.5}                 footswitch.nf {1.5}
    2.18 {nmos pull-up}               {{pullup type} nfet_01v8}             pullup.type {nfet_01v8}
    2.19 {pmos footswitch}            {{footswitch type} pfet_01v8}         footswitch.type {pfet_01v8}
    2.20 {device dict with extra key} {{pulldown m} 2}                      pulldown.m {2}
    2.21 {device dict missing nf}     {{clamp nf} -unset}                   clamp.nf   {missing}
    2.22 {device not a dict}          {access {nfet_01v8_lvt 0.42 0.15}}    access     {nfet_01v8_lvt 0.42 0.15}
    2.23 {negative width}             {{clamp w} -2}                        clamp.w    {-2}
    2.24 {width not a number}         {{clamp w} wide}                      clamp.w    {wide}
    2.25 {unknown device type}        {{access type} nfet_01v8_xvt}         access.type {nfet_01v8_xvt}
    2.26 {no standby targets}         {standby -unset}                      standby    {missing}
    2.27 {standby ratio of 1}         {{standby ratio} 1.0}                 standby.ratio {1.0}
    2.28 {standby ratio garbled}      {{standby ratio} 4x}                  standby.ratio {4x}
    2.29 {window upside down}         {{standby vxgnd} {0.40 0.20}}         standby.vxgnd {0.40 0.20}
    2.30 {window past vdd}            {{standby vxgnd} {0.20 1.30}}         standby.vxgnd {0.20 1.30}
    2.31 {window of one number}       {{standby vxgnd} 0.30}                standby.vxgnd {0.30}
    2.32 {standby with extra key}     {{standby margin} 0.05}               standby.margin {0.05}
    2.33 {no sense amplifier}         {sense_amp -unset}                    sense_amp  {missing}
    2.34 {offset not positive}        {{sense_amp offset} -18}              sense_amp.offset {-18}
    2.35 {input pair given a width}   {{sense_amp input w} 1.0}             sense_amp.input.w {1.0}
    2.36 {pmos input pair}            {{sense_amp input type} pfet_01v8}    sense_amp.input.type {pfet_01v8}
    2.37 {latch pfet off the bins}    {{sense_amp latchp l} 0.10}           sense_amp.latchp.l {0.10}
    2.38 {tail missing}               {{sense_amp tail} -unset}             sense_amp.tail {missing}
    2.39 {no periphery}               {periphery -unset}                    periphery  {missing}
    2.40 {precharge given a width}    {{periphery precharge w} 1.0}         periphery.precharge.w {1.0}
    2.41 {write time of zero}         {{periphery write_driver time_ns} 0}  periphery.write_driver.time_ns {0}
    2.42 {write time garbled}         {{periphery write_driver time_ns} 1ns} periphery.write_driver.time_ns {1ns}
    2.43 {hvt precharge}              {{periphery precharge type} pfet_01v8_hvt} periphery.precharge.type {pfet_01v8_hvt}
    2.44 {equaliser off the bins}     {{periphery equaliser w} 0.30}        periphery.equaliser.w {0.30}
    2.45 {logic pfet without nf}      {{periphery logic_p nf} -unset}       periphery.logic_p.nf {missing}
    2.46 {periphery with extra part}  {{periphery latch} {type nfet_01v8}}  periphery.latch {unknown}
    2.47 {lvt equaliser}              {{periphery equaliser type} pfet_01v8_lvt} periphery.equaliser.type {pfet_01v8_lvt}
}
foreach {id what change key value} $cases {
    test spec-$id "bad spec fails naming its key: $what" -body {
        set msg [tryload [specfile case$id {*}$change]]
        list [string match "spec key '$key':*" $msg] [expr {[string first $value $msg] >= 0}] $msg
    } -match glob -result {1 1 *}
}

test spec-2.48 {the precharge takes pfet_01v8 at L 0.15 um as well as the specs' pfet_01v8_lvt at L 0.35 um} -body {
    set d [::ashground::spec::load [specfile std_precharge {periphery precharge} {type pfet_01v8 l 0.15 time_ns 1.0}]]
    list [dict get $d periphery precharge type] [dict get [::ashground::spec::load $::defaultspec] periphery precharge type]
} -result {pfet_01v8 pfet_01v8_lvt}

# bin edges, W and L per finger in um (see the probe comment in spec.tcl)
set edges {
    3.1 {nfet_01v8_lvt lower W edge, on it}       {{access w} 0.42}   ok
    3.2 {nfet_01v8_lvt lower W edge, past it}     {{access w} 0.41}   access.w
    3.3 {nfet_01v8_lvt lower W edge, 1e-4 past}   {{access w} 0.4199} access.w
    3.4 {nfet_01v8_lvt upper L edge, inside}      {{access l} 20.19}  ok
    3.5 {nfet_01v8_lvt upper L edge, on it}       {{access l} 20.2}   access.l
    3.6 {pfet_01v8_lvt lower L edge, on it}       {{pullup l} 0.35}   ok
    3.7 {pfet_01v8_lvt lower L edge, past it}     {{pullup l} 0.34}   pullup.l
    3.8 {nfet_01v8 lower L edge, past it}         {{footswitch l} 0.14} footswitch.l
    3.9 {interior edge W 0.55 of pfet_01v8_lvt}   {{pullup w} 0.55}   ok
}
foreach {id what change want} $edges {
    test spec-$id "bin edge: $what" -body {
        set msg [tryload [specfile edge$id {*}$change]]
        if {$want eq "ok"} { set msg } else { string match "spec key '$want': value * is off the model bins*" $msg }
    } -result [expr {$want eq "ok" ? "ok" : 1}]
}

test spec-4.1 {a model file without continuous/models_fet.spice beside it fails naming model} -body {
    set d [makeDirectory nofet]
    set m [makeFile ".include continuous/models_fet.spice" sky130.lib.spice $d]
    string match "spec key 'model': value '$m' has no readable continuous/models_fet.spice*" \
        [tryload [specfile nofet model $m]]
} -result 1

test spec-4.2 {a model file that does not include models_fet.spice fails naming model} -body {
    set d [makeDirectory noinc]
    file mkdir [file join $d continuous]
    set fet [file join [file dirname [dict get [::ashground::spec::load $::defaultspec] model]] \
        continuous models_fet.spice]
    file link -symbolic [file join $d continuous models_fet.spice] $fet
    set m [makeFile "* no fet models here" sky130.lib.spice $d]
    string match "spec key 'model': value '$m' does not include*" [tryload [specfile noinc model $m]]
} -result 1

test spec-4.3 {$PDK_ROOT unset: fails naming model} -setup {
    set keep $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    string match "spec key 'model': value '\$PDK_ROOT/*' needs PDK_ROOT*" [tryload $::defaultspec]
} -cleanup {
    set env(PDK_ROOT) $keep
} -result 1

test spec-5.1 {a spec cannot run commands beyond dict, list and expr} -body {
    set marker [file join [temporaryDirectory] ran_exec]
    set f [makeFile "dict create name \[exec touch $marker\]" execspec.tcl]
    list [string match "spec file '*': invalid command name \"exec\"" [tryload $f]] [file exists $marker]
} -result {1 0}

test spec-5.2 {a spec cannot read files} -body {
    set f [makeFile {dict create name [open /etc/passwd]} openspec.tcl]
    string match {spec file '*': invalid command name "open"} [tryload $f]
} -result 1

test spec-5.3 {a spec whose result is not a dict fails} -body {
    set f [makeFile {list a b c} listspec.tcl]
    string match {spec file '*': result 'a b c' is not a dict} [tryload $f]
} -result 1

test spec-5.4 {expr and list work inside a spec} -body {
    set d $::spec0
    dict set d rows {[expr {2 * 8}]}
    dict set d pullup {[list type pfet_01v8_lvt w 0.42 l 0.35 nf 1]}
    set body "dict create"
    dict for {k v} $d {
        if {$k in {rows pullup}} { append body " $k $v" } else { append body " [list $k $v]" }
    }
    set s [::ashground::spec::load [makeFile $body exprspec.tcl]]
    list [dict get $s rows] [dict get $s pullup nf]
} -result {16 1}

test spec-5.5 {a missing spec file fails naming it} -body {
    tryload [file join [temporaryDirectory] nosuch.tcl]
} -match glob -result {spec file '*nosuch.tcl': no such readable file}

finish
