# Bias block: mirror spread and reference current against hand figures

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib check.tcl]
source [file join $root mandrel netlist.tcl]
source [file join $here lib bench_deck.tcl]
source [file join $here lib pelgrom.tcl]
source [file join $root sizing library.tcl]
lappend auto_path $root
package require mandrel
mandrel::kit::use ihp-sg13g2

set kit ihp-sg13g2
set seeds 40
set pdk_root [::bsnim::spice::pdk_root]
set models [file join $pdk_root $kit libs.tech ngspice models]
set netlist [file join $root blocks bias bias.spice]
set bench [file join $root blocks bias bench mirror.sp]
set work [file join $root build tests bias_proof]
file delete -force $work
file mkdir $work

# Find the reference resistor, the mirror units by their drain nets and
# the sense diode
proc read_bias {path} {
    set cells [mandrel::netlist::read $path]
    if {![dict exists $cells bias]} {
        error "read_bias: no subcircuit bias in $path"
    }
    set ports [dict get $cells bias ports]
    if {[llength $ports] != 6} {
        error "read_bias: bias has ports '$ports', six expected"
    }
    lassign $ports vdd vss ibias1 ibias2 vcas rref
    set instances {}
    dict for {name instance} [dict get $cells bias instances] {
        lappend instances [dict create name [string tolower $name] nodes [dict get $instance nets] \
            model [string tolower [dict get $instance model]] params [dict get $instance params]]
    }

    # Follow the rppd strips from the rref port to the first net that is
    # not a joint between two strips
    set chain {}
    set net $rref
    while 1 {
        set next {}
        foreach instance $instances {
            if {[dict get $instance model] eq "rppd" && $net in [lrange [dict get $instance nodes] 0 1]
                    && $instance ni $chain} {
                lappend next $instance
            }
        }
        if {[llength $next] != 1} {
            error "read_bias: [llength $next] rppd strips on $net of the reference string"
        }
        set strip [lindex $next 0]
        lappend chain $strip
        set net [lindex [lsearch -inline -all -not -exact [lrange [dict get $strip nodes] 0 1] $net] 0]
        set users 0
        foreach instance $instances {
            incr users [expr {$net in [dict get $instance nodes]}]
        }
        if {$users != 2} {
            break
        }
    }
    set resistor_net $net

    # Take the nmos sink that draws from the resistor net into rref, and
    # the diode that sets its gate
    set sink [lmap instance $instances {
        lassign [dict get $instance nodes] drain gate source
        expr {[dict get $instance model] eq "sg13_lv_nmos" && $drain eq $resistor_net && $source eq $rref
            ? $instance : [continue]}
    }]
    if {[llength $sink] != 1} {
        error "read_bias: [llength $sink] nmos sinks from $resistor_net into $rref"
    }
    set sink [lindex $sink 0]
    set sink_gate [lindex [dict get $sink nodes] 1]
    set diode [lmap instance $instances {
        lassign [dict get $instance nodes] drain gate source
        expr {[dict get $instance model] eq "sg13_lv_nmos" && $drain eq $sink_gate && $gate eq $sink_gate
            && $source eq $vss ? $instance : [continue]}
    }]
    if {[llength $diode] != 1} {
        error "read_bias: [llength $diode] nmos diodes on $sink_gate"
    }
    set diode [lindex $diode 0]

    # Take the core's devices by name
    set core [dict create]
    foreach instance $instances {
        set name [dict get $instance name]
        foreach {role pattern} {a_leg {^xra\d+$} b_leg {^xrc\d+$} ptat {^xrb$} small {^xq1$} large {^xq2$}} {
            if {[regexp $pattern $name]} {
                dict lappend core $role $instance
            }
        }
    }
    foreach role {a_leg b_leg ptat small large} {
        if {![dict exists $core $role]} {
            error "read_bias: the core has no $role"
        }
    }

    # Take the mirror gate from the units on the resistor
    set gates [lsort -unique [lmap instance $instances {
        expr {[dict get $instance model] eq "sg13_lv_pmos" && [lindex [dict get $instance nodes] 0] eq $resistor_net
            ? [lindex [dict get $instance nodes] 1] : [continue]}
    }]]
    if {[llength $gates] != 1} {
        error "read_bias: the units on $resistor_net have gates '$gates'"
    }
    set gate [lindex $gates 0]

    # Group the units on that gate by drain
    set groups [dict create]
    set sizes {}
    foreach instance $instances {
        lassign [dict get $instance nodes] drain unit_gate source
        if {[dict get $instance model] ne "sg13_lv_pmos" || $unit_gate ne $gate || $source ne $vdd} {
            continue
        }
        dict lappend groups $drain [dict get $instance name]
        set params [dict get $instance params]
        lappend sizes [lmap key {w l ng m} {
            expr {[dict exists $params $key] ? [mandrel::netlist::value [dict get $params $key]] : "unset"}
        }]
    }
    set sizes [lsort -unique $sizes]
    if {[llength $sizes] != 1} {
        error "read_bias: mirror units of unequal sizes '$sizes'"
    }
    lassign [lindex $sizes 0] w l ng m

    # Take the diode-connected nmos fed by the mirror
    set sense {}
    foreach instance $instances {
        lassign [dict get $instance nodes] drain node_gate source
        if {[dict get $instance model] eq "sg13_lv_nmos" && $drain eq $node_gate && $source eq $vss
                && [dict exists $groups $drain]} {
            lappend sense $drain
        }
    }
    if {[llength $sense] != 1} {
        error "read_bias: [llength $sense] sense diodes fed by the mirror"
    }
    foreach net [list $resistor_net $ibias1 $ibias2] {
        if {![dict exists $groups $net]} {
            error "read_bias: no mirror unit drives $net"
        }
    }
    dict create chain $chain resistor_net $resistor_net sense_net [lindex $sense 0] \
        sink $sink diode $diode core $core \
        reference [dict get $groups $resistor_net] output1 [dict get $groups $ibias1] \
        output2 [dict get $groups $ibias2] w $w l $l ng $ng m $m
}

# Read the block's netlist
if {[catch {read_bias $netlist} bias]} {
    report netlist_read 0 $bias
    finish
}
report netlist_read 1 ""
set reference [llength [dict get $bias reference]]
set output1 [llength [dict get $bias output1]]
set output2 [llength [dict get $bias output2]]
set w_um [expr {[dict get $bias w] * 1e6}]
set l_um [expr {[dict get $bias l] * 1e6}]
puts [format "bias: %d reference, %d ibias1 and %d ibias2 units of %g um by %g um; sense net %s, resistor net %s" \
    $reference $output1 $output2 $w_um $l_um [dict get $bias sense_net] [dict get $bias resistor_net]]

# Hold the bench's nominal ratios, 2.5 and 6, to the unit counts
report bench_ratios_match_netlist [expr {$output1 * 2 == 5 * $reference && $output2 == 6 * $reference}] \
    "ibias1 $output1 and ibias2 $output2 units over $reference"
report unit_single [expr {[dict get $bias ng] == 1 && [dict get $bias m] == 1}] \
    "units have ng [dict get $bias ng] and m [dict get $bias m]"

# Hold the kit table's PMOS mismatch coefficients to the model library
check_mismatch_cards pmos [file join $models sg13g2_moslv_mismatch.lib] kit_pmos

# Use the kit's resistor mismatch section where cornerRES has one
set corner_res [read_text [file join $models cornerRES.lib]]
set res_mismatch [expr {[regexp -line {^\.lib\s+res_typ_mismatch\s*$} [string tolower $corner_res]] ? "res_typ_mismatch" : "res_typ"}]
set corner_hbt [read_text [file join $models cornerHBT.lib]]
set hbt_mismatch [expr {[regexp -line {^\.lib\s+hbt_typ_mismatch\s*$} [string tolower $corner_hbt]] ? "hbt_typ_mismatch" : "hbt_typ"}]
puts "mismatch sections: mos_tt_mismatch, $res_mismatch and $hbt_mismatch"

# Write the bench deck at typical with extra echo lines before .endc
proc write_deck {folder bench_path mos res hbt extra probes} {
    global models netlist
    bench_deck $folder $bench_path [list "* bias mirror bench, $mos and $res" \
        ".lib [file join $models cornerMOSlv.lib] $mos" \
        ".lib [file join $models cornerRES.lib] $res" \
        ".lib [file join $models cornerCAP.lib] cap_typ" \
        ".lib [file join $models cornerHBT.lib] $hbt" \
        ".temp 27" {*}$extra ".param vdd=1.2" ".include $netlist"] $probes
}

# Probe one unit of each group, the sense net and the resistor net
set probes {}
foreach group {reference output1 output2} {
    set device "@n.xdut.[lindex [dict get $bias $group] 0].nsg13_lv_pmos"
    lappend probes [format {echo "%s_gm = $&%s[gm]"} $group $device] \
        [format {echo "%s_ids = $&%s[ids]"} $group $device]
}
set core [dict get $bias core]
set core_a [lindex [dict get [lindex [dict get $core small] 0] nodes] 2]
set ptat_nodes [lrange [dict get [lindex [dict get $core ptat] 0] nodes] 0 1]
set core_q [lindex [dict get [lindex [dict get $core large] 0] nodes] 2]
set core_b [lindex [lsearch -inline -all -not -exact $ptat_nodes $core_q] 0]
foreach {name net} [list sense_v [dict get $bias sense_net] resistor_v [dict get $bias resistor_net] \
        core_a_v $core_a core_b_v $core_b] {
    lappend probes "let $name = v(xdut.$net)" [format {echo "%s = $&%s"} $name $name]
}

# Run the nominal deck for the units' gm/Id and the reference
set folder [file join $work nominal]
write_deck $folder $bench mos_tt res_typ hbt_typ {} $probes
if {[catch {::bsnim::spice::execute $folder deck.sp [auto_execok ngspice] $pdk_root $kit bias_nominal} log]} {
    report nominal_run 0 $log
    finish
}
set op [dict create]
foreach name {reference_gm reference_ids output1_gm output1_ids output2_gm output2_ids
              sense_v resistor_v core_a_v core_b_v iref_ua ratio1_error_pct ratio2_error_pct} {
    dict set op $name [::bsnim::spice::scalar $log $name]
}
foreach group {reference output1 output2} {
    dict set op ${group}_gm_id [expr {abs([dict get $op ${group}_gm] / [dict get $op ${group}_ids])}]
    puts [format "nominal: %s unit at %.3f uA, gm/Id %.3f /V" $group \
        [expr {abs([dict get $op ${group}_ids]) * 1e6}] [dict get $op ${group}_gm_id]]
}
set gm_id [dict get $op reference_gm_id]

# Run one deck a seed with the kit's mismatch sections
proc run_seeds {tag bench_path} {
    global work seeds pdk_root kit res_mismatch hbt_mismatch
    set errors [dict create 1 {} 2 {}]
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        set folder [file join $work $tag seed_$seed]
        write_deck $folder $bench_path mos_tt_mismatch $res_mismatch $hbt_mismatch [list ".option seed=$seed"] {}
        set log [::bsnim::spice::execute $folder deck.sp [auto_execok ngspice] $pdk_root $kit ${tag}_seed_$seed]
        foreach output {1 2} {
            dict lappend errors $output [::bsnim::spice::scalar $log ratio${output}_error_pct]
        }
    }
    return $errors
}

puts "running seeds 1 to $seeds"
flush stdout
if {[catch {run_seeds bench $bench} errors]} {
    report seeds_run 0 $errors
    finish
}

# Pelgrom's law for one unit, relative
set unit [pelgrom_unit pmos $gm_id $w_um $l_um]
puts [format "hand: unit sigma %.4f%% at gm/Id %.3f /V" [expr {100 * $unit}] $gm_id]

# Compare each output's ratio spread with the hand sigma
set bench_sigma [dict create]
set hand_sigma [dict create]
foreach output {1 2} {
    set count [set output$output]
    lassign [spread [dict get $errors $output]] mean sigma
    set hand [expr {100 * $unit * sqrt(1.0 / $count + 1.0 / $reference)}]
    set nominal [dict get $op ratio${output}_error_pct]
    dict set bench_sigma $output $sigma
    dict set hand_sigma $output $hand
    set ratio [expr {$sigma / $hand}]
    puts [format "ibias%d, %d units over %d: bench mean %+.3f%%, sigma %.3f%%, 3-sigma %.3f%%" \
        $output $count $reference $mean $sigma [expr {3 * $sigma}]]
    puts [format "ibias%d hand: mean 0 from mismatch (nominal run %+.3f%%), sigma %.3f%%, 3-sigma %.3f%%; bench over hand %.3f" \
        $output $nominal $hand [expr {3 * $hand}] $ratio]
    report pelgrom_ratio$output [expr {$ratio > 1 / 1.5 && $ratio < 1.5}] \
        [format "bench sigma %.3f%%, hand %.3f%%" $sigma $hand]

    # Centre the seeds on the nominal run within three standard errors
    set standard_error [expr {$sigma / sqrt($seeds)}]
    report mean_ratio$output [expr {abs($mean - $nominal) <= 3 * $standard_error}] \
        [format "mean %+.3f%%, nominal run %+.3f%%" $mean $nominal]
}

# Planted mistakes in reading the spread must fall outside the factor
proc outside {ratio} {
    expr {$ratio <= 1 / 1.5 || $ratio >= 1.5}
}
foreach output {1 2} {
    set count [set output$output]
    set sigma [dict get $bench_sigma $output]
    set hand [dict get $hand_sigma $output]
    set planted [dict create \
        sigma_as_three_sigma [expr {3 * $sigma / $hand}] \
        output_group_only [expr {$sigma / (100 * $unit * sqrt(1.0 / $count))}]]
    dict for {name ratio} $planted {
        puts [format "planted %s, ibias%d: bench over hand %.3f" $name $output $ratio]
        report planted_${name}_ratio$output [outside $ratio] [format "bench over hand %.3f, inside the factor" $ratio]
    }
}

# Run the seeds again on a copy of the bench with the ratio in the wrong
# sense
set copy [file join $work copy_mirror_wrong_sense]
file mkdir [file join $copy blocks bias bench]
file copy $bench [file join $copy blocks bias bench]
if {[catch {exec patch -p1 -s -d $copy -i [file join $here faults mirror_wrong_sense.patch] 2>@1} message]} {
    report planted_wrong_sense 0 "mirror_wrong_sense.patch does not apply: $message"
} elseif {[catch {run_seeds wrong_sense [file join $copy blocks bias bench mirror.sp]} wrong]} {
    report planted_wrong_sense 0 $wrong
} else {
    foreach output {1 2} {
        lassign [spread [dict get $wrong $output]] mean sigma
        set ratio [expr {$sigma / [dict get $hand_sigma $output]}]
        puts [format "planted wrong_sense, ibias%d: mean %+.3f%%, sigma %.4f%%, bench over hand %.3f" $output $mean $sigma $ratio]
        report planted_wrong_sense_ratio$output [outside $ratio] [format "bench over hand %.3f, inside the factor" $ratio]
    }
}

# Lines of a file from the one that matches start to the one that
# matches stop, both case-insensitive
proc block {text start stop} {
    set body {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside && [regexp -nocase $start $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase $stop $line]} {
            return [join $body \n]
        } elseif {$inside} {
            lappend body $line
        }
    }
    error "no block from '$start' to '$stop'"
}

# Read a parameter of one section of a corner library
proc section_param {text section name} {
    set body [block $text "^\\.lib\\s+$section\\s*\$" {^\.endl}]
    if {![regexp -line "^\\s*\\.param\\s+$name\\s*=\\s*(\\S+)" $body -> value]} {
        error "no $name in section $section"
    }
    ::bsnim::number $value $name
}

# Read the rppd geometry terms from the kit's resistor models
proc rppd_terms {path} {
    set body [block [read_text $path] {^\.subckt\s+rppd\s} {^\.ends\s+rppd}]
    set terms [dict create]
    foreach {key pattern} {
        width_offset {\mweff=w\+(\S+)}
        rzspec {\mrzspec=(\S+)}
        kappa {\mkappa=(\S+)}
        ps {\mps=(\S+)}
    } {
        if {![regexp $pattern $body -> value]} {
            error "no $key in rppd of $path"
        }
        dict set terms $key [::bsnim::number $value "rppd $key"]
    }
    foreach form {{rz=rzspec/w} {leff=(b+1)*l+(2/kappa*weff+ps)*b}} {
        if {[string first $form $body] < 0} {
            error "rppd of $path has no '$form'"
        }
    }
    return $terms
}

# The resistor from its drawn size: body over the effective width and
# a head at each end. The model card's own xw widens the body by a
# further 6 nm, so the kit simulates about 0.6% less at w=1u than this.
proc rppd_ohms {terms sheet w l b} {
    set weff [expr {$w + [dict get $terms width_offset]}]
    set leff [expr {($b + 1) * $l + (2 / [dict get $terms kappa] * $weff + [dict get $terms ps]) * $b}]
    set head [expr {[dict get $terms rzspec] / $w}]
    expr {$sheet * $leff / $weff + 2 * $head}
}

# Read the emission coefficient of the kit's pnpMPA card
proc pnp_nf {path} {
    set body [block [read_text $path] {^\.subckt\s+pnpMPA\s} {^\.ends\s+pnpMPA}]
    if {![regexp -line {^\+\s*nf\s*=\s*(\S+)} $body -> value]} {
        error "no nf in pnpMPA of $path"
    }
    ::bsnim::number $value "pnpMPA nf"
}

# Sum the hand resistance of a list of strips
proc strips_ohms {terms sheet strips} {
    set ohms 0.0
    foreach strip $strips {
        set params [dict get $strip params]
        set multiplier [expr {[dict exists $params m] ? [mandrel::netlist::value [dict get $params m]] : 1}]
        if {$multiplier != 1} {
            error "[dict get $strip name] has m=$multiplier"
        }
        set b [expr {[dict exists $params b] ? [mandrel::netlist::value [dict get $params b]] : 0}]
        set ohms [expr {$ohms + [rppd_ohms $terms $sheet [mandrel::netlist::value [dict get $params w]] \
            [mandrel::netlist::value [dict get $params l]] $b]}]
    }
    return $ohms
}

# Banba core's branch current: the b leg's CTAT share plus the PTAT
# current through RB. The a leg is 5% longer, so Q1 carries the
# difference of the two legs' currents above Q2; the ratio of the PNP
# currents is found by iteration.
proc core_current {ptat_ohms a_ohms b_ohms ratio nf va vb} {
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set excess [expr {$vb / $b_ohms - $va / $a_ohms}]
    set large [expr {$nf * $thermal * log($ratio) / $ptat_ohms}]
    for {set step 0} {$step < 50} {incr step} {
        set large [expr {$nf * $thermal * log($ratio * ($large + $excess) / $large) / $ptat_ohms}]
    }
    expr {$large + $vb / $b_ohms}
}

# Compare the reference by hand with the bench's: VGS / R of the sense
# diode over the reference string, plus the sink's copy of the core's
# current. V_R is taken on the sense net, so the amplifier's offset
# (the resistor net against it) stays in the difference.
if {[catch {
    set terms [rppd_terms [file join $models resistors_mod.lib]]
    set rppd_sheet [section_param $corner_res res_typ rsh_rppd]
    set rhigh_sheet [section_param $corner_res res_typ rsh_rhigh]
    set nf [pnp_nf [file join $models sg13g2_hbt_mod.lib]]
    set ohms [strips_ohms $terms $rppd_sheet [dict get $bias chain]]
    set a_ohms [strips_ohms $terms $rppd_sheet [dict get $core a_leg]]
    set b_ohms [strips_ohms $terms $rppd_sheet [dict get $core b_leg]]
    set ptat_ohms [strips_ohms $terms $rppd_sheet [dict get $core ptat]]
} message]} {
    report reference_hand 0 $message
    finish
}
set area_ratio [expr {[mandrel::netlist::value [dict get [lindex [dict get $core large] 0] params a]]
    / [mandrel::netlist::value [dict get [lindex [dict get $core small] 0] params a]]}]
set sink_params [dict get $bias sink params]
set diode_params [dict get $bias diode params]
report sink_length_equal [expr {[dict get $sink_params l] eq [dict get $diode_params l]}] \
    "sink l [dict get $sink_params l], diode l [dict get $diode_params l]"
set sink_ratio [expr {[mandrel::netlist::value [dict get $sink_params w]] / [mandrel::netlist::value [dict get $diode_params w]]}]
set sense [dict get $op sense_v]
set core_va [dict get $op core_a_v]
set core_vb [dict get $op core_b_v]
set branch [core_current $ptat_ohms $a_ohms $b_ohms $area_ratio $nf $core_va $core_vb]
set resistor_ua [expr {1e6 * $sense / $ohms}]
set sink_ua [expr {1e6 * $sink_ratio * $branch}]
set hand_ua [expr {$resistor_ua + $sink_ua}]
set bench_ua [dict get $op iref_ua]
set difference [expr {$bench_ua / $hand_ua - 1}]
puts [format "reference: %d rppd strips, %.1f ohm/sq, R %.1f ohm" [llength [dict get $bias chain]] $rppd_sheet $ohms]
puts [format "reference: V_R = v(xdut.%s) %.4f V (v(xdut.%s) %.4f V), VGS/R %.3f uA" \
    [dict get $bias sense_net] $sense [dict get $bias resistor_net] [dict get $op resistor_v] $resistor_ua]
puts [format "core: v(a) %.4f V, v(b) %.4f V, RA %.0f ohm, RC %.0f ohm, RB %.0f ohm, area ratio %g, nf %g, branch %.3f uA" \
    $core_va $core_vb $a_ohms $b_ohms $ptat_ohms $area_ratio $nf [expr {1e6 * $branch}]]
puts [format "reference: sink %.3f of the branch, %.3f uA; hand %.3f uA, bench i(rref) %.3f uA, %+.2f%%" \
    $sink_ratio $sink_ua $hand_ua $bench_ua [expr {100 * $difference}]]
report reference_current [expr {abs($difference) <= 0.1}] [format "hand %.3f uA, bench %.3f uA" $hand_ua $bench_ua]

# Planted mistakes in the hand figure must fall outside 10%
set swapped [lmap strip [dict get $bias chain] {
    set params [dict get $strip params]
    dict set strip params [dict merge $params [list w [dict get $params l] l [dict get $params w]]]
}]
set planted [dict create \
    width_length_swapped [expr {$sense / [strips_ohms $terms $rppd_sheet $swapped] + $sink_ratio * $branch}] \
    rhigh_sheet [expr {$sense / [strips_ohms $terms $rhigh_sheet [dict get $bias chain]] + $sink_ratio * $branch}] \
    sink_ratio_inverted [expr {$sense / $ohms + $branch / $sink_ratio}] \
    core_left_out [expr {$sense / $ohms}]]
dict for {name planted_amps} $planted {
    set planted_ua [expr {1e6 * $planted_amps}]
    set planted_difference [expr {$bench_ua / $planted_ua - 1}]
    puts [format "planted %s: hand %.3f uA, bench %+.1f%%" $name $planted_ua [expr {100 * $planted_difference}]]
    report planted_$name [expr {abs($planted_difference) > 0.1}] \
        [format "hand %.3f uA within 10%% of the bench" $planted_ua]
}

finish
}
set params [dict get $bias resistor params]
set w [mandrel::netlist::value [dict get $params w]]
set l [mandrel::netlist::value [dict get $params l]]
set b [expr {[dict exists $params b] ? [mandrel::netlist::value [dict get $params b]] : 0}]
set multiplier [expr {[dict exists $params m] ? [mandrel::netlist::value [dict get $params m]] : 1}]
report reference_resistor_single [expr {$multiplier == 1}] "rppd has m=$multiplier"
set ohms [rppd_ohms $terms $rppd_sheet $w $l $b]
set sense [dict get $op sense_v]
set hand_ua [expr {1e6 * $sense / $ohms}]
set bench_ua [dict get $op iref_ua]
set difference [expr {$bench_ua / $hand_ua - 1}]
puts [format "reference: rppd w %g um l %g um b %g, %.1f ohm/sq, R %.1f ohm" \
    [expr {$w * 1e6}] [expr {$l * 1e6}] $b $rppd_sheet $ohms]
puts [format "reference: V_R = v(xdut.%s) %.4f V (v(xdut.%s) %.4f V), hand %.3f uA, bench i(rref) %.3f uA, %+.2f%%" \
    [dict get $bias sense_net] $sense [dict get $bias resistor_net] [dict get $op resistor_v] \
    $hand_ua $bench_ua [expr {100 * $difference}]]
report reference_current [expr {abs($difference) <= 0.1}] [format "hand %.3f uA, bench %.3f uA" $hand_ua $bench_ua]

# Planted mistakes in the resistor must fall outside 10%
set planted [dict create \
    width_length_swapped [rppd_ohms $terms $rppd_sheet $l $w $b] \
    rhigh_sheet [rppd_ohms $terms $rhigh_sheet $w $l $b]]
dict for {name planted_ohms} $planted {
    set planted_ua [expr {1e6 * $sense / $planted_ohms}]
    set planted_difference [expr {$bench_ua / $planted_ua - 1}]
    puts [format "planted %s: R %.1f ohm, hand %.3f uA, bench %+.1f%%" $name $planted_ohms $planted_ua \
        [expr {100 * $planted_difference}]]
    report planted_$name [expr {abs($planted_difference) > 0.1}] \
        [format "hand %.3f uA within 10%% of the bench" $planted_ua]
}

finish
