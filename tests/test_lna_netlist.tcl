# LNA netlist against the sizes file

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib check.tcl]
source [file join $here lib variant.tcl]
lappend auto_path [file join $root mandrel]
package require mandrel
mandrel::kit::use ihp-sg13g2
source [file join $root blocks lna sizes.tcl]
set work [file join $root build tests lna_netlist [pid]]
file delete -force $work
file mkdir $work

set netlist_path [file join $root blocks lna lna.spice]
set coupling_path [file join $root blocks lna coupling.spice]

# Target circuit: nets and model of every instance, and where its
# values come from in the sizes file
set target {
    XL1     {in vss vss}        inductor2    {coil L1}
    XC1     {in vss vss}        cap_rfcmim   {mim C1}
    XLg     {in g vss}          inductor2    {coil Lg}
    XCgn    {g gn vss}          cap_rfcmim   {mim Cgn}
    XCgp    {g gp vss}          cap_rfcmim   {mim Cgp}
    XM1N    {o1 gn vss vss}     sg13_lv_nmos {rf M1N}
    XM1P    {o1 gp vdd vdd}     sg13_lv_pmos {rf M1P}
    XRf     {o1 gp vss}         rppd         {resistor Rf}
    XRfeed1 {vb1 gn vss}        rhigh        {resistor Rfeed}
    XMD1    {r1 vb1 vss vss}    sg13_lv_nmos {rf MD1}
    XMPR    {r1 r1 vdd vdd}     sg13_lv_pmos {mos MPR}
    XMPC    {md r1 vdd vdd}     sg13_lv_pmos {mos MPC}
    XMND    {md md vss vss}     sg13_lv_nmos {mos MND}
    XMNS    {vb1 md vss vss}    sg13_lv_nmos {mos MNS}
    XCb1    {vb1 vss}           cap_cmim     {mim Cb1}
    XLd     {o1 ld vss}         inductor2    {coil Ld}
    XCc     {ld g2 vss}         cap_rfcmim   {mim Cc}
    XRfeed2 {dg g2 vss}         rhigh        {resistor Rfeed}
    XM2     {x g2 vss vss}      sg13_lv_nmos {rf M2}
    XL2     {x x3 vss}          inductor2    {coil L2}
    XM3     {top vcas x3 vss}   sg13_lv_nmos {rf M3}
    XL3     {vdd top vss}       inductor2    {coil L3}
    XR3     {vdd top vss}       rppd         {resistor R3}
    XCout   {top out vss}       cap_rfcmim   {mim Cout}
    XCcas   {vcas vss vss}      cap_rfcmim   {mim Ccas}
    XM3R    {dg vcas dd vss}    sg13_lv_nmos {rf M3R}
    XMD2    {dd dg vss vss}     sg13_lv_nmos {rf MD2}
    xbias   {vdd vss vb1 dg vcas vss} bias   {block bias}
}

# Capacitance of a kit MIM plate of w by l um, area and perimeter terms
proc mim_value {w l} {
    expr {[mandrel::kit::card cmim.carea] * $w * $l + [mandrel::kit::card cmim.cperim] * 2 * ($w + $l)}
}

# Problems of one instance against its source in the sizes file
proc instance_problems {name instance kind key} {
    global sizes
    set params [dict get $instance params]
    set problems {}
    set get [list apply {{params key} {
        if {![dict exists $params $key]} {
            error "no $key"
        }
        mandrel::netlist::value [dict get $params $key]
    }} $params]
    if {[catch {
        switch $kind {
            mos - rf {
                set size [dict get $sizes $key]
                set expected [dict create w [expr {[dict get $size wf] * 1e-6}] l [expr {[dict get $size l] * 1e-6}] \
                    ng 1 m [dict get $size nf]]
                if {$kind eq "rf"} {
                    dict set expected rfmode 1
                }
                if {[lsort [dict keys $params]] ne [lsort [dict keys $expected]]} {
                    lappend problems "$name: parameters [dict keys $params], expected [dict keys $expected]"
                } else {
                    dict for {parameter value} $expected {
                        if {abs([{*}$get $parameter] - $value) > 1e-9 * abs($value)} {
                            lappend problems "$name: $parameter [dict get $params $parameter], expected $value"
                        }
                    }
                }
            }
            resistor {
                set size [dict get $sizes $key]
                foreach parameter {w l} {
                    set value [expr {[dict get $size $parameter] * 1e-6}]
                    if {abs([{*}$get $parameter] - $value) > 1e-9 * $value} {
                        lappend problems "$name: $parameter [dict get $params $parameter], expected [dict get $size $parameter]u"
                    }
                }
            }
            mim {
                set value [mim_value [expr {[{*}$get w] * 1e6}] [expr {[{*}$get l] * 1e6}]]
                set error [expr {$value / [dict get $sizes $key] - 1}]
                if {abs($error) > 0.002} {
                    lappend problems "$name: [format %.4g $value] F from its plate, [dict get $sizes $key] sized"
                }
            }
            coil {
                set w [{*}$get w]
                set s [{*}$get s]
                set d [{*}$get d]
                set turns [{*}$get nr_r]
                if {[dict exists $params m]} {
                    lappend problems "$name: m= on the project's own inductor2"
                }
                set dout [expr {$d + 2 * $turns * $w + 2 * ($turns - 1) * $s}]
                set value [mandrel::coil::mohan $turns $dout $d]
                set error [expr {$value / [dict get $sizes $key] - 1}]
                if {abs($error) > 0.005} {
                    lappend problems "$name: [format %.4g $value] H from w, s, d and nr_r, [dict get $sizes $key] sized"
                }
            }
            block {
                if {[dict size $params] > 0} {
                    lappend problems "$name: parameters $params on the bias block"
                }
            }
        }
    } message]} {
        lappend problems "$name: $message"
    }
    return $problems
}

# Problems of a netlist against the target
proc netlist_problems {path} {
    global target
    if {[catch {mandrel::netlist::read $path} cells]} {
        return [list "unreadable: $cells"]
    }
    if {![dict exists $cells lna]} {
        return [list "no .subckt lna"]
    }
    set problems {}
    if {[dict get $cells lna ports] ne {vdd vss in out}} {
        lappend problems "ports [dict get $cells lna ports], expected vdd vss in out"
    }
    if {![dict exists $cells bias]} {
        lappend problems "no .subckt bias"
    }
    set instances [dict get $cells lna instances]
    set names [lmap {name nets model source} $target {set name}]
    dict for {name instance} $instances {
        if {$name ni $names} {
            lappend problems "$name is not in the target"
        }
    }
    foreach {name nets model source} $target {
        if {![dict exists $instances $name]} {
            lappend problems "$name missing"
            continue
        }
        set instance [dict get $instances $name]
        if {[dict get $instance nets] ne $nets || [dict get $instance model] ne $model} {
            lappend problems "$name: [dict get $instance nets] [dict get $instance model], expected $nets $model"
            continue
        }
        lappend problems {*}[instance_problems $name $instance {*}$source]
    }
    return $problems
}

# Expect a changed netlist to be refused with a problem that matches
proc expect_problem {case pattern expression replacement} {
    if {[catch {netlist_variant $::netlist_path $::work $case $expression $replacement} path]} {
        report $case 0 $path
        return
    }
    set problems [netlist_problems $path]
    set matched [lsearch -glob $problems $pattern]
    report $case [expr {$matched >= 0}] "problems: $problems"
}

# Check the committed netlist
set problems [netlist_problems $netlist_path]
report committed_netlist [expr {[llength $problems] == 0}] [join $problems {; }]

# Check the coupling card against the drawn transformer
source [file join $root blocks lna coils.tcl]
set coils [lna_coils $sizes]
set channel [open $coupling_path r]
set card [read $channel]
close $channel
set ok [regexp -line {^K\S+\s+l\.xdut\.xlg\.l1\s+l\.xdut\.xld\.l1\s+(\S+)$} $card -> k]
report coupling_card_names $ok "card: $card"
if {$ok} {
    report coupling_card_k [expr {abs($k - [dict get $coils pair k]) < 1e-6}] \
        "card k $k, drawn [dict get $coils pair k]"
    report coupling_card_sign [expr {$k < 0 && [dict get $coils pair m] < 0}] \
        "card k $k, drawn M [dict get $coils pair m]: Lg and Ld are drawn for a negative M from LA to LB"
    report coupling_k_against_sizing [expr {abs(abs($k) / [dict get $sizes k] - 1) < 0.005}] \
        "card k $k, sized [dict get $sizes k]"
}

# Change finger counts, sizes, nets and devices
expect_problem m1n_fingers "XM1N: m 13, expected 14" {^(XM1N .* m=)14 } {\113 }
expect_problem m1p_width "XM1P: w 5u, expected *" {^(XM1P .* w=)10u } {\15u }
expect_problem m2_rfmode_dropped "XM2: parameters*" {^(XM2 .*) rfmode=1$} {\1}
expect_problem m1n_gate_net "XM1N: o1 g vss vss*" {^XM1N o1 gn } {XM1N o1 g }
expect_problem cc_plate "XCc: * F from its plate, 5.28e-12 sized" {^(XCc .* w=)59.28u } {\150u }
expect_problem lg_turns "XLg: * H from w, s, d and nr_r, 2.47e-09 sized" {^(XLg .* nr_r=)2$} {\13}
expect_problem ld_m_added "XLd: m= on the project's own inductor2" {^(XLd .*)$} {\1 m=1}
expect_problem r3_length "XR3: l 2.5u, expected 4.35u" {^(XR3 .* l=)4.35u } {\12.5u }
expect_problem feed_removed "XRfeed2 missing" {^XRfeed2 .*\n} {}
expect_problem extra_device "XM9 is not in the target" {^(XMND .*)$} "\\1\nXM9 md md vss vss sg13_lv_nmos w=8u l=2u ng=1 m=1"
expect_problem bias_outputs_swapped "xbias: vdd vss dg vb1 vcas vss bias*" {^xbias vdd vss vb1 dg } {xbias vdd vss dg vb1 }
expect_problem garbled_value "XC1: not a SPICE number*" {^(XC1 .* w=)21.29u } {\1l1.29u }
set problems [netlist_problems [file join $work none.spice]]
report missing_netlist [string match "unreadable: no netlist*" [lindex $problems 0]] $problems

finish
