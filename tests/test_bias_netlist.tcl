# Bias block netlist against the target circuit

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib check.tcl]
source [file join $here lib variant.tcl]
source [file join $root mandrel netlist.tcl]
set work [file join $root build tests bias_netlist [pid]]
file delete -force $work
file mkdir $work

set netlist_path [file join $root blocks bias bias.spice]
set ports {vdd vss ibias1 ibias2 vcas rref}
set kit_devices {sg13_lv_nmos sg13_lv_pmos rppd pnpMPA}

# List the mirror units by role, drain net and count, from the rows
# that the layout draws
source [file join $root blocks bias array.tcl]
set unit [dict get $array unit]
set unit_params [list w [dict get $unit w]u l [dict get $unit l]u ng 1 m [dict get $unit nf]]
set counts [dict create]
foreach row [dict get $array rows] {
    foreach role $row {
        dict incr counts $role
    }
}
set roles {}
dict for {role drain} [dict get $array drains] {
    lappend roles $role $drain [dict get $counts $role]
}
puts "mirror array: $roles"

# List the other devices as in the target
set others {
    XMS  {s s vss vss}  sg13_lv_nmos {w 4u l 2u ng 1 m 1}
    XR1A {r n1 vss}     rppd         {w 1u l 59.15u m 1 b 0}
    XR1B {n1 rref vss}  rppd         {w 1u l 59.15u m 1 b 0}
    XMT  {t s vss vss}  sg13_lv_nmos {w 1u l 2u ng 1 m 1}
    XMI1 {m r t vss}    sg13_lv_nmos {w 20u l 1u ng 1 m 1}
    XMI2 {vp s t vss}   sg13_lv_nmos {w 20u l 1u ng 1 m 1}
    XML1 {m m vdd vdd}  sg13_lv_pmos {w 4u l 2u ng 1 m 1}
    XML2 {vp m vdd vdd} sg13_lv_pmos {w 4u l 2u ng 1 m 1}
    XMS3 {st vss vdd vdd} sg13_lv_pmos {w 1u l 20u ng 1 m 1}
    XMS2 {st s vss vss} sg13_lv_nmos {w 2u l 1u ng 1 m 1}
    XMS1 {vp st vss vss} sg13_lv_nmos {w 1u l 1u ng 1 m 1}
    XMV  {vcas vcas y vss} sg13_lv_nmos {w 1.35u l 0.13u ng 1 m 1}
    XR2  {y vss vss}    rppd         {w 1u l 21u m 1 b 0}
    XMPA {a vpb vdd vdd} sg13_lv_pmos {w 32u l 2u ng 1 m 1}
    XMPB {b vpb vdd vdd} sg13_lv_pmos {w 32u l 2u ng 1 m 1}
    XMPO {o vpb vdd vdd} sg13_lv_pmos {w 32u l 2u ng 1 m 1}
    XQ1  {vss vss a}    pnpMPA       {a 2e-12 p 6e-06 m 1}
    XQ2  {vss vss q}    pnpMPA       {a 1.6e-11 p 1.6e-05 m 1}
    XRB  {b q vss}      rppd         {w 1u l 34.29u m 1 b 0}
    XRA1 {a na1 vss}    rppd         {w 1u l 80.04u m 1 b 0}
    XRA2 {na1 ta vss}   rppd         {w 1u l 80.04u m 1 b 0}
    XRA3 {ta na2 vss}   rppd         {w 1u l 97.82u m 1 b 0}
    XRA4 {na2 vss vss}  rppd         {w 1u l 97.82u m 1 b 0}
    XRC1 {b nc1 vss}    rppd         {w 1u l 76.03u m 1 b 0}
    XRC2 {nc1 tc vss}   rppd         {w 1u l 76.03u m 1 b 0}
    XRC3 {tc nc2 vss}   rppd         {w 1u l 92.93u m 1 b 0}
    XRC4 {nc2 vss vss}  rppd         {w 1u l 92.93u m 1 b 0}
    XMTB {tb s vss vss} sg13_lv_nmos {w 1u l 2u ng 1 m 1}
    XMJ1 {mb tc tb vss} sg13_lv_nmos {w 20u l 1u ng 1 m 1}
    XMJ2 {vpb ta tb vss} sg13_lv_nmos {w 20u l 1u ng 1 m 1}
    XMK1 {mb mb vdd vdd} sg13_lv_pmos {w 2u l 2u ng 1 m 1}
    XMK2 {vpb mb vdd vdd} sg13_lv_pmos {w 2u l 2u ng 1 m 1}
    XMND {o o vss vss}  sg13_lv_nmos {w 8u l 2u ng 1 m 1}
    XMNK {r o rref vss} sg13_lv_nmos {w 2.87u l 2u ng 1 m 1}
    XMSB3 {stb vss vdd vdd} sg13_lv_pmos {w 1u l 20u ng 1 m 1}
    XMSB2 {stb a vss vss} sg13_lv_nmos {w 2u l 1u ng 1 m 1}
    XMSB1 {vpb stb vss vss} sg13_lv_nmos {w 1u l 1u ng 1 m 1}
}

# Collect the problems of a read netlist against the target, by topic
proc problems {cells} {
    global ports kit_devices unit_params roles others
    set found [dict create subckt {} devices {} counts {} sizes {} resistors {} others {}]
    if {![dict exists $cells bias]} {
        dict lappend found subckt "no .subckt bias"
        return $found
    }
    if {[dict get $cells bias ports] ne $ports} {
        dict lappend found subckt "ports '[dict get $cells bias ports]', expected '$ports'"
    }

    # Check for kit devices with m=1 and ng=1 and no m= on an own subcircuit
    dict for {cell body} $cells {
        dict for {name instance} [dict get $body instances] {
            set model [dict get $instance model]
            set params [dict get $instance params]
            if {[dict exists $cells $model]} {
                if {[dict exists $params m]} {
                    dict lappend found devices "$cell/$name: m=[dict get $params m] on the own subcircuit $model"
                }
            } elseif {$model ni $kit_devices} {
                dict lappend found devices "$cell/$name: $model is no kit device"
            } else {
                set m [expr {[dict exists $params m] ? [dict get $params m] : "none"}]
                if {$m ne "1"} {
                    dict lappend found devices "$cell/$name: m=$m"
                }
                if {[string match sg13_lv_* $model]} {
                    set ng [expr {[dict exists $params ng] ? [dict get $params ng] : "none"}]
                    if {$ng ne "1"} {
                        dict lappend found devices "$cell/$name: ng=$ng"
                    }
                }
            }
        }
    }

    # Count the units on each mirror output, by net and by name
    set instances [dict get $cells bias instances]
    foreach {role drain count} $roles {
        set gate [expr {$role eq "D" ? "vdd" : "vp"}]
        set by_net 0
        dict for {name instance} $instances {
            if {[dict get $instance model] eq "sg13_lv_pmos"
                && [lrange [dict get $instance nets] 1 end] eq [list $gate vdd vdd]
                && [lindex [dict get $instance nets] 0] eq $drain} {
                incr by_net
            }
        }
        set named [lsort -dictionary [dict keys $instances XM${role}*]]
        set expected {}
        for {set index 1} {$index <= $count} {incr index} {
            lappend expected XM$role$index
        }
        if {$by_net != $count} {
            dict lappend found counts "$role: $by_net units on $drain, $count expected"
        }
        if {$named ne $expected} {
            dict lappend found counts "$role: units [join $named { }], expected [join $expected { }]"
        }
        foreach name $named {
            set instance [dict get $instances $name]
            set nets [dict get $instance nets]
            if {$nets ne [list $drain $gate vdd vdd] || [dict get $instance model] ne "sg13_lv_pmos"} {
                dict lappend found counts "$name: [join $nets { }] [dict get $instance model], expected $drain $gate vdd vdd sg13_lv_pmos"
            }
            set params [dict get $instance params]
            if {[dict size $params] != [dict size $unit_params]
                || [lsort -stride 2 $params] ne [lsort -stride 2 $unit_params]} {
                dict lappend found sizes "$name: $params, expected $unit_params"
            }
        }
    }

    # Compare the other devices, the two resistors on their own topic
    dict for {name instance} $instances {
        if {![regexp {^XM[ABCEFD]\d+$} $name] && ![dict exists $others $name]} {
            dict lappend found others "$name is not in the target"
        }
    }
    foreach {name nets model params} $others {
        set topic [expr {$model eq "rppd" ? "resistors" : "others"}]
        if {![dict exists $instances $name]} {
            dict lappend found $topic "$name missing"
            continue
        }
        set instance [dict get $instances $name]
        set have [list [dict get $instance nets] [dict get $instance model] [lsort -stride 2 [dict get $instance params]]]
        set want [list $nets $model [lsort -stride 2 $params]]
        if {$have ne $want} {
            dict lappend found $topic "$name: [join $have { / }], expected [join $want { / }]"
        }
    }
    return $found
}

# Read the committed netlist
puts "reading $netlist_path"
set good [expr {![catch {mandrel::netlist::read $netlist_path} cells]}]
report netlist_read $good $cells
if {!$good} {
    finish
}
set instances [dict get $cells bias instances]
puts "  [dict size $instances] instances in .subckt bias [dict get $cells bias ports]"
set found [problems $cells]
foreach {topic case} {subckt subckt_ports devices kit_devices counts unit_counts sizes unit_sizes resistors resistors others other_devices} {
    report $case [expr {[llength [dict get $found $topic]] == 0}] [join [dict get $found $topic] "; "]
}
foreach {role drain count} $roles {
    puts "  $role: [llength [dict keys $instances XM${role}*]] units on $drain"
}

# Expect a changed netlist to be found out on one topic, with a message
proc expect_problem {case topic pattern pattern_text replacement} {
    if {[catch {netlist_variant $::netlist_path $::work $case $pattern_text $replacement} path]} {
        report $case 0 $path
        return
    }
    if {[catch {mandrel::netlist::read $path} cells]} {
        report $case 0 "not read: $cells"
        return
    }
    set messages [dict get [problems $cells] $topic]
    report $case [expr {[llength [lsearch -all -glob $messages $pattern]] > 0}] "$topic: '[join $messages {; }]'"
}

# Change unit counts just past the target both ways, and a drain
puts "checking changed copies"
expect_problem e_unit_removed counts "E: 11 units on ibias2, 12 expected" {^XME7 .*\n} ""
expect_problem e_unit_added counts "E: 13 units on ibias2, 12 expected" {^(XME12 )(.*)$} "\\1\\2\nXME13 \\2"
expect_problem c_drain_on_ibias2 counts "C: 4 units on ibias1, 5 expected" {^XMC3 ibias1 } "XMC3 ibias2 "
expect_problem c_drain_on_ibias2_named counts "XMC3: ibias2 vp vdd vdd*" {^XMC3 ibias1 } "XMC3 ibias2 "
expect_problem dummy_gate_on_vp counts "D: 3 units on vdd, 4 expected" {^XMD2 vdd vdd } "XMD2 vdd vp "
expect_problem f_unit_renamed counts "F: units XMF1 XMF3 XMF4 XMF5 XMF9, expected XMF1 XMF2 XMF3 XMF4 XMF5" {^XMF2 } "XMF9 "

# Change multipliers, fingers, sizes and devices
expect_problem unit_m2 devices "bias/XMB1: m=2" {^(XMB1 .*) m=1$} "\\1 m=2"
expect_problem unit_no_m devices "bias/XMA2: m=none" {^(XMA2 .*) m=1$} "\\1"
expect_problem unit_ng2 devices "bias/XME3: ng=2" {^(XME3 .*) ng=1 } "\\1 ng=2 "
expect_problem unit_length sizes "XMF1: w 32u l 2.5u *" {^(XMF1 .*) l=2u } "\\1 l=2.5u "
expect_problem not_kit_device devices "bias/XMT: nmos_ideal is no kit device" {^(XMT .*) sg13_lv_nmos } "\\1 nmos_ideal "
expect_problem own_subckt_m devices "bias/XU1: m=2 on the own subcircuit unit" {^\.ends$} \
    "XU1 ibias2 vp vdd unit m=2\n.ends\n.subckt unit d g s\nXM1 d g s s sg13_lv_pmos w=32u l=2u ng=1 m=1\n.ends"

# Change ports and resistors
expect_problem ports_swapped subckt "ports 'vdd vss ibias2 ibias1 vcas rref'*" {^\.subckt bias .*$} \
    ".subckt bias vdd vss ibias2 ibias1 vcas rref"
expect_problem r1_on_vss resistors "XR1B: n1 vss vss / rppd*" {^XR1B n1 rref } "XR1B n1 vss "
expect_problem r1_removed resistors "XR1A missing" {^XR1A .*\n} ""
expect_problem ctat_tap_moved resistors "XRC2: nc1 ta vss / rppd*" {^XRC2 nc1 tc } "XRC2 nc1 ta "
expect_problem sink_width others "XMNK: r o rref vss / sg13_lv_nmos / l 2u m 1 ng 1 w 5.74u*" {^(XMNK .*) w=2.87u } "\\1 w=5.74u "
expect_problem pnp_area_equal others "XQ2: vss vss q / pnpMPA / a 2e-12 m 1 p 6e-06*" {^XQ2 vss vss q pnpMPA .*$} "XQ2 vss vss q pnpMPA a=2e-12 p=6e-06 m=1"
expect_problem pnp_not_kit devices "bias/XQ1: pnp_ideal is no kit device" {^(XQ1 .*) pnpMPA } "\\1 pnp_ideal "
expect_problem r2_length resistors "XR2: y vss vss / rppd / b 0 l 22u m 1 w 1u*" {^(XR2 .*) l=21u } "\\1 l=22u "
expect_problem r2_removed resistors "XR2 missing" {^XR2 .*\n} ""
expect_problem extra_device others "XC1 is not in the target" {^\.ends$} "XC1 vcas vss cap_cmim w=7u l=7u m=1\n.ends"

# Read unreadable input
expect_error missing_file "no netlist at *" [list mandrel::netlist::read [file join $work none.spice]]
set garbled [netlist_variant $netlist_path $work garbled {^XMS2 .*$} "XMS2 st s vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1 =3"]
expect_error garbled_word "*unreadable instance word '=3'*" [list mandrel::netlist::read $garbled]
set stray [netlist_variant $netlist_path $work stray_line {^(XMV .*)$} "\\1\nR9 y vss 1k"]
expect_error stray_line "*unreadable line 'R9 y vss 1k'*" [list mandrel::netlist::read $stray]
set unended [netlist_variant $netlist_path $work no_ends {^\.ends$} ""]
expect_error no_ends "*.subckt bias has no .ends*" [list mandrel::netlist::read $unended]
expect_error value_garbled "not a SPICE number: 'x'" {mandrel::netlist::value x}
expect_error value_empty "not a SPICE number: ''" {mandrel::netlist::value {}}
report value_scales [expr {[mandrel::netlist::value 88.5u] == 88.5e-6 && [mandrel::netlist::value 2Meg] == 2e6
    && [mandrel::netlist::value 1.5k] == 1500.0}] "88.5u, 2Meg and 1.5k"

finish
