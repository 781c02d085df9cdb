# Gate resistance of mandrel::mos against hand values and the kit's RF card

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib check.tcl]
source [file join $here lib agreement.tcl]
source [file join $here lib model_rg.tcl]
source [file join $here lib model_cases.tcl]
source [file join $here lib geometries.tcl]
source [file join $here lib kit_cases.tcl]
lappend auto_path $root
package require mandrel
mandrel::kit::use ihp-sg13g2

set tolerance 0.10

# Stage-1 sizes of the first cut
set m1n {-type nmos -w 3.0 -l 0.13 -nf 40 -gate both}
set m1p {-type pmos -w 5.0 -l 0.13 -nf 60 -gate both}
set both [mandrel::mos {*}$m1n]
set one [mandrel::mos {*}[dict replace $m1n -gate one]]
set pmos [mandrel::mos {*}$m1p]

# Card value by hand. One finger of the nmos card at rfmode=1, W = 3 um,
# L = 0.13 um (no length offset), XGW = 0.1 um, n gate contacts:
#   sheet     = RSHG (W / 3n + XGW) / (n L)
#     n = 2:  3 x (3 / 6 + 0.1) / (2 x 0.13) =  6.923077 ohm
#     n = 1:  3 x (3 / 3 + 0.1) / 0.13       = 25.384615 ohm
#   interface = RINT / (W L) = 13.025 / (3 x 0.13) = 33.397436 ohm
#   offset    = RGO = 40 ohm, once per instance
# The extraction writes 40 single-finger instances in parallel:
#   both ends: (6.923077 + 33.397436 + 40) / 40  = 2.008013 ohm
#   one end:   (25.384615 + 33.397436 + 40) / 40 = 2.469551 ohm
# The pmos card lengthens the gate by LVARO (1 + LVARL um / L):
#   0.09695 x (1 - 0.03438 / 0.13) = 0.071310 um, so L = 0.201310 um
#   sheet     = 20 x (5 / 6 + 0.1) / (2 x 0.201310) = 46.362885 ohm
#   interface = 1.0 / (5 x 0.201310)                 =  0.993490 ohm
#   M1P:      (46.362885 + 0.993490 + 22) / 60       =  1.155940 ohm
report hand_card_both_ends [near [dict get $both rg] 2.008013 1e-5] "generator [dict get $both rg] ohm, hand 2.008013 ohm"
report hand_card_one_end [near [dict get $one rg] 2.469551 1e-5] "generator [dict get $one rg] ohm, hand 2.469551 ohm"
report hand_card_pmos [near [dict get $pmos rg] 1.155940 1e-5] "generator [dict get $pmos rg] ohm, hand 1.155940 ohm"

# Drawn value by hand, from the process specification: 15 ohm a contact,
# 7 ohm/sq for the salicided poly. Each finger end has the contact and the
# poly from it to the channel, Gat.d = 0.07 um at the gate length 0.13 um,
# then Cnt.e - Gat.d = 0.07 um at the contact width 0.16 um:
#   access  = 7 x (0.07 / 0.13 + 0.07 / 0.16) = 6.831731 ohm
#   end     = 15 + 6.831731                    = 21.831731 ohm
#   channel = 7 x 3 / 0.13                     = 161.538462 ohm
#   both ends: (21.831731 / 2 + 161.538462 / 12) / 40 = 0.609435 ohm
#   one end:   (21.831731 + 161.538462 / 3) / 40      = 1.891947 ohm
report hand_drawn_both_ends [near [dict get $both rg_drawn] 0.609435 1e-5] "generator [dict get $both rg_drawn] ohm, hand 0.609435 ohm"
report hand_drawn_one_end [near [dict get $one rg_drawn] 1.891947 1e-5] "generator [dict get $one rg_drawn] ohm, hand 1.891947 ohm"
puts "  M1N: rg [format %.4f [dict get $both rg]] ohm, rg_drawn [format %.4f [dict get $both rg_drawn]] ohm"
puts "  M1P: rg [format %.4f [dict get $pmos rg]] ohm, rg_drawn [format %.4f [dict get $pmos rg_drawn]] ohm"

# The kit table holds the card's own values
set micron {lvaro 1e6 wvaro 1e6 dlsil 1e6 rint 1e12 rvpoly 1e12}
foreach type {nmos pmos} {
    set differ {}
    foreach key {rshg rint rvpoly rgo lvaro lvarl lvarw wvaro wvarl wvarw dlsil} {
        set scale [expr {[dict exists $micron $key] ? [dict get $micron $key] : 1.0}]
        set card [expr {[::model_rg::card_value $type $key] * $scale}]
        set table [mandrel::kit::card $type.$key]
        if {![near $card $table 1e-9]} {
            lappend differ "$key table $table card $card"
        }
    }
    lassign [::model_rg::psp_default XGW] xgw set_by_wrapper
    if {$set_by_wrapper || ![near [expr {$xgw * 1e6}] [mandrel::kit::card $type.xgw] 1e-9]} {
        lappend differ "xgw table [mandrel::kit::card $type.xgw] PSP default $xgw m, set by the kit's subcircuits: $set_by_wrapper"
    }
    report card_table_$type [expr {[llength $differ] == 0}] [join $differ "; "]
}

# The 10% agreement: the edges pass, a case just past each fails
report agree_high_edge [agrees 11 10 $tolerance] "11 against 10"
report agree_low_edge [agrees 9 10 $tolerance] "9 against 10"
report agree_past_high [expr {![agrees 11.001 10 $tolerance]}] "11.001 against 10 agreed"
report agree_past_low [expr {![agrees 8.999 10 $tolerance]}] "8.999 against 10 agreed"
report agree_swapped [expr {![agrees 10 8.999 $tolerance]}] "10 against 8.999 agreed"
expect_error agree_garbled "*not a number*" {agrees 1.0x 1.0 0.1}
expect_error agree_missing "*not a number*" {agrees {} 1.0 0.1}
expect_error agree_zero "*not positive*" {agrees 1.0 0 0.1}
expect_error agree_tolerance "*not a fraction*" {agrees 1.0 1.0 10}

# The worst of a list, in both orders
report worst_first [expr {[worst {a 0.05 b -0.08}] eq {b -0.08}}] [worst {a 0.05 b -0.08}]
report worst_second [expr {[worst {b -0.08 a 0.05}] eq {b -0.08}}] [worst {b -0.08 a 0.05}]
expect_error worst_empty "*not a list*" {worst {}}
expect_error worst_garbled "*not a number*" {worst {a 0.05 b x}}

# Geometry lists: the fixed one, and bad ones that must fail
set cases [file join $here cases gate_resistance]
set geometries {}
expect_value geometries_read [list read_geometries [file join $cases geometries.txt]] geometries
expect_error geometries_missing "*is missing*" [list read_geometries [file join $cases absent.txt]]
expect_error geometries_garbled "*unreadable line 2*" [list read_geometries [file join $cases garbled.txt]]
expect_error geometries_short_row "*unreadable line 1*" [list read_geometries [file join $cases short_row.txt]]
expect_error geometries_empty "*no geometry*" [list read_geometries [file join $cases empty.txt]]

# Second simulation: the card at rfmode=1, each finger its own instance,
# gate contacts as drawn, held within 10% over the fixed list
set model [dict create]
set generator [dict create]
set spread [dict create nmos {} pmos {}]
if {[llength $geometries]} {
    puts "  type  finger  fingers  ends  generator (ohm)  card (ohm)  difference"
    foreach geometry $geometries {
        dict with geometry {}
        set tag ${type}_${wf}um_${nf}f_$ends
        set value [dict get [mandrel::mos -type $type -w $wf -l 0.13 -nf $nf -gate $ends] rg]
        dict set generator $tag $value
        set contacts [expr {$ends eq "both" ? 2 : 1}]
        if {![expect_value card_run_$tag [list model_gate_resistance $type $wf 0.13 $nf $contacts -split 1] simulated]} {
            continue
        }
        dict set model $tag $simulated
        set difference [deviation $value $simulated]
        dict lappend spread $type $tag $difference
        puts [format "  %s  %6.2f  %7d  %4s  %15.4f  %10.4f  %+9.3f%%" $type $wf $nf $ends $value $simulated [expr {100 * $difference}]]
        report card_$tag [agrees $value $simulated $tolerance] \
            "generator $value ohm against card $simulated ohm ([format %+.2f [expr {100 * $difference}]]%)"
    }
    foreach type {nmos pmos} {
        if {[llength [dict get $spread $type]]} {
            lassign [worst [dict get $spread $type]] name difference
            puts "  worst $type: $name [format %+.2e [expr {100 * $difference}]]%"
        }
    }
}

# The stage-1 sizes against the card, and both mix-ups of the gate ends
set stage1 [dict create]
foreach {key device contacts} [list both $m1n 2 one [dict replace $m1n -gate one] 1 pmos $m1p 2] {
    set call [list model_gate_resistance [dict get $device -type] [dict get $device -w] 0.13 [dict get $device -nf] $contacts -split 1]
    if {[expect_value stage1_run_$key $call value]} {
        dict set stage1 $key $value
    }
}
if {[dict size $stage1] == 3} {
    foreach {name key} {model_both_ends both model_one_end one model_pmos_both_ends pmos} {
        set value [dict get [set $key] rg]
        set simulated [dict get $stage1 $key]
        puts "  $name: generator [format %.4f $value] ohm, card [format %.4f $simulated] ohm"
        report $name [agrees $value $simulated $tolerance] "generator $value ohm against card $simulated ohm"
    }
    set deviation [deviation [dict get $both rg] [dict get $stage1 one]]
    report caught_both_ends_as_one [expr {![agrees [dict get $both rg] [dict get $stage1 one] $tolerance]}] \
        "both-ends generator agreed with the one-end card ([format %+.1f [expr {100 * $deviation}]]%)"
    set deviation [deviation [dict get $one rg] [dict get $stage1 both]]
    report caught_one_end_as_both [expr {![agrees [dict get $one rg] [dict get $stage1 both] $tolerance]}] \
        "one-end generator agreed with the both-ends card ([format %+.1f [expr {100 * $deviation}]]%)"
}

# A doubled or halved figure is caught against the card
set tag nmos_8.0um_64f_both
if {[dict exists $model $tag]} {
    set value [dict get $generator $tag]
    set simulated [dict get $model $tag]
    report caught_doubled [expr {![agrees [expr {2 * $value}] $simulated $tolerance]}] "twice the generator value agreed"
    report caught_halved [expr {![agrees [expr {$value / 2}] $simulated $tolerance]}] "half the generator value agreed"
    report caught_just_high [expr {![agrees [expr {$simulated * 1.1001}] $simulated $tolerance]}] "1.1001 times the card agreed"
    report caught_just_low [expr {![agrees [expr {$simulated * 0.8999}] $simulated $tolerance]}] "0.8999 times the card agreed"
}

# One end read against a both-ends run and the reverse, wherever the two
# figures lie more than 10% apart each way
foreach geometry $geometries {
    dict with geometry {}
    if {$ends ne "one"} {
        continue
    }
    set one_tag ${type}_${wf}um_${nf}f_one
    set both_tag ${type}_${wf}um_${nf}f_both
    if {![dict exists $model $one_tag] || ![dict exists $model $both_tag]} {
        continue
    }
    set gen_one [dict get $generator $one_tag]
    set gen_both [dict get $generator $both_tag]
    if {[agrees $gen_one $gen_both $tolerance] || [agrees $gen_both $gen_one $tolerance]} {
        puts "  $type $wf um x $nf: one end [format %.4f $gen_one] ohm, both ends [format %.4f $gen_both] ohm, within 10%, cannot be told apart"
        continue
    }
    report caught_one_as_both_$type\_${wf}um_${nf}f [expr {![agrees $gen_one [dict get $model $both_tag] $tolerance]}] \
        "one-end generator $gen_one ohm agreed with both-ends card [dict get $model $both_tag] ohm"
    report caught_both_as_one_$type\_${wf}um_${nf}f [expr {![agrees $gen_both [dict get $model $one_tag] $tolerance]}] \
        "both-ends generator $gen_both ohm agreed with one-end card [dict get $model $one_tag] ohm"
}

# The card as one instance of 40 fingers carries rgo once: the form that
# a schematic must not take
set rgo [::model_rg::card_value nmos rgo]
if {[expect_value card_run_one_instance [list model_gate_resistance nmos 3.0 0.13 40 2] single]} {
    puts "  M1N as one instance ng=40: [format %.4f $single] ohm, as 40 instances: [format %.4f [dict get $both rg]] ohm"
    report one_instance_differs [expr {![agrees [dict get $both rg] $single $tolerance]}] \
        "one instance $single ohm agreed with the extracted form [dict get $both rg] ohm"
    report one_instance_rgo_once [near $single [expr {[dict get $both rg] + $rgo * (1 - 1.0 / 40)}] 1e-6] \
        "one instance $single ohm, expected the extracted form plus rgo (1 - 1/40)"
}

# A missing or garbled model library fails the comparison
set pdk_root [::model_rg::pdk_root]
foreach what {missing garbled} {
    set case_root [file normalize [file join $root build model_cases $what]]
    write_model_case $pdk_root ihp-sg13g2 $case_root $what
    set ::env(PDK_ROOT) $case_root
    if {[catch {model_gate_resistance nmos 3.0 0.13 40 2 -split 1} value]} {
        report model_$what 1 ""
        puts "  $what model library: [lindex [split $value \n] 0]"
    } else {
        report model_$what [expr {![agrees [dict get $both rg] $value $tolerance]}] \
            "generator [dict get $both rg] ohm agreed with the $what library's $value ohm"
        puts "  $what model library: $value ohm against the generator's [format %.4f [dict get $both rg]] ohm"
    }
    set ::env(PDK_ROOT) $pdk_root
}

# A missing or garbled kit table, and an unknown kit
set kits [file join $root build kit_cases]
file delete -force $kits
expect_value kit_cases [list write_broken_tables [file join $root mandrel kit ihp-sg13g2.tcl] [file join $here cases kits broken_tables.txt] $kits] written
expect_error kit_nokit "*unknown kit 'nokit'*" {mandrel::kit::use nokit}
expect_error mos_without_kit "*no kit loaded*" [list mandrel::mos {*}$m1n]
expect_error kit_garbled "*kit table 'garbled' is broken*not a non-negative number*" [list mandrel::kit::use garbled $kits]
expect_error mos_after_garbled "*no kit loaded*" [list mandrel::mos {*}$m1n]
expect_error kit_no_source "*has no source*" [list mandrel::kit::use no_source $kits]
expect_error kit_unparsed "*kit table 'unparsed' is broken*" [list mandrel::kit::use unparsed $kits]
expect_error kit_card_garbled "*kit table 'card_garbled' is broken*card nmos.rgo*not a number*" [list mandrel::kit::use card_garbled $kits]
if {[expect_value kit_without_offset [list mandrel::kit::use without_offset $kits] loaded]} {
    expect_error mos_without_offset "*no model card value nmos.rgo*" [list mandrel::mos {*}$m1n]
}
mandrel::kit::use ihp-sg13g2

finish
