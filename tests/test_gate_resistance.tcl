# Gate resistance of mandrel::mos against a hand calculation and against
# the kit's model

set here [file dirname [file normalize [info script]]]
source [file join $here lib check.tcl]
source [file join $here lib agreement.tcl]
source [file join $here lib model_rg.tcl]
source [file join $here lib kit_cases.tcl]
lappend auto_path [file dirname $here]
package require mandrel
mandrel::kit::use ihp-sg13g2

# The stage-1 NMOS at the first-cut size: 40 fingers of 3 um by 0.13 um,
# gate contacted at both ends
set m1n {-type nmos -w 3.0 -l 0.13 -nf 40 -gate both}
set both [mandrel::mos {*}$m1n]
set one [mandrel::mos {*}[dict replace $m1n -gate one]]

# Hand calculation, written out. Each finger end has one contact (15 ohm)
# and the poly from the contact to the channel: Gat.d = 0.07 um at the
# gate length 0.13 um, then Cnt.e - Gat.d = 0.07 um at the contact width
# 0.16 um, at 3 ohm/sq:
#   access = 3 x (0.07 / 0.13 + 0.07 / 0.16) = 2.927885 ohm
#   end    = 15 + 2.927885                    = 17.927885 ohm
# The poly across the channel is 3 x 3 / 0.13 = 69.230769 ohm, seen as
# 1/12 of it when both ends are contacted and 1/3 with one end. The
# vertical gate interface is 13.025 ohm um^2 / (3 x 0.13 um^2) = 33.397436 ohm.
#   both ends: (17.927885 / 2 + 69.230769 / 12 + 33.397436) / 40 = 1.203265 ohm
#   one end:   (17.927885 + 69.230769 / 3 + 33.397436) / 40      = 1.860056 ohm
report hand_both_ends [near [dict get $both rg] 1.203265] "generator [dict get $both rg] ohm, hand 1.203265 ohm"
report hand_one_end [near [dict get $one rg] 1.860056] "generator [dict get $one rg] ohm, hand 1.860056 ohm"
puts "  generator: both ends [format %.4f [dict get $both rg]] ohm, one end [format %.4f [dict get $one rg]] ohm"

# The agreement test itself: edges of 25% in both directions, a case just
# past each, and bad input
report agree_high_edge [agrees 1.25 1.0 0.25] "1.25 against 1.0"
report agree_low_edge [agrees 0.75 1.0 0.25] "0.75 against 1.0"
report agree_past_high [expr {![agrees 1.2501 1.0 0.25]}] "1.2501 against 1.0 agreed"
report agree_past_low [expr {![agrees 0.7499 1.0 0.25]}] "0.7499 against 1.0 agreed"
report agree_swapped [expr {![agrees 1.0 0.7499 0.25]}] "1.0 against 0.7499 agreed"
expect_error agree_garbled "*not a number*" {agrees 1.0x 1.0 0.25}
expect_error agree_missing "*not a number*" {agrees {} 1.0 0.25}
expect_error agree_zero "*not positive*" {agrees 1.0 0 0.25}
expect_error agree_tolerance "*not a fraction*" {agrees 1.0 1.0 25}

# Second simulation: the kit model at rfmode=1 for the same geometry and
# contact count, read as the model's own rg (the resistor between gate and
# internal gate, so it holds no channel share) and checked against
# Re{Z11} at 1 to 5 GHz, |VGS| = |VDS| = 0.6 V. The model adds rgo once per
# instance whatever the finger count; the drawn array has no such term,
# so rgo, read from the card, is taken off before the comparison.
set rgo [::model_rg::card_value nmos rgo]
foreach {ngcon key} {2 model_both 1 model_one} {
    if {[expect_value model_run_ngcon$ngcon [list model_gate_resistance nmos 3.0 0.13 40 $ngcon] value]} {
        set $key [expr {$value - $rgo}]
        puts "  model ngcon=$ngcon: rg $value ohm, less rgo $rgo ohm: [format %.4f [set $key]] ohm"
    }
}

# Agreement within 25%, and the mix-ups that it must catch
if {[info exists model_both] && [info exists model_one]} {
    set gen_both [dict get $both rg]
    set gen_one [dict get $one rg]
    report model_both_ends [agrees $gen_both $model_both 0.25] \
        "generator $gen_both ohm against model $model_both ohm ([format %+.1f [expr {100 * [deviation $gen_both $model_both]}]]%)"
    puts "  generator against model, both ends: [format %+.1f [expr {100 * [deviation $gen_both $model_both]}]]%"
    report model_one_end [agrees $gen_one $model_one 0.25] \
        "generator $gen_one ohm against model $model_one ohm ([format %+.1f [expr {100 * [deviation $gen_one $model_one]}]]%)"
    puts "  generator against model, one end: [format %+.1f [expr {100 * [deviation $gen_one $model_one]}]]%"
    report caught_doubled [expr {![agrees [expr {2 * $gen_both}] $model_both 0.25]}] "twice the generator value agreed"
    report caught_halved [expr {![agrees [expr {$gen_both / 2}] $model_both 0.25]}] "half the generator value agreed"
    report caught_one_end_as_both [expr {![agrees $gen_one $model_both 0.25]}] \
        "one-end generator $gen_one ohm agreed with both-ends model $model_both ohm"
    # At this size the interface term is 70% of a finger, so the one-end
    # and both-ends values differ by under 25% from the model's side.
    report caught_both_ends_as_one [expr {![agrees $gen_both $model_one 0.25]}] \
        "both-ends generator $gen_both ohm agreed with one-end model $model_one ohm ([format %+.1f [expr {100 * [deviation $gen_both $model_one]}]]%)"
}

# Compare one instance of 40 fingers with 40 single-finger instances in
# parallel, as the extraction writes the array. The model adds rgo to each
# instance, so the two differ by rgo (1 - 1/40).
if {[info exists model_both] && [expect_value model_run_finger [list model_gate_resistance nmos 3.0 0.13 1 2] finger]} {
    set parallel [expr {$finger / 40.0}]
    set schematic [expr {$model_both + $rgo}]
    puts "  model: one instance ng=40 [format %.4f $schematic] ohm, 40 instances of one finger in parallel [format %.4f $parallel] ohm"
    report model_rgo_per_instance [near $parallel [expr {$model_both + $rgo / 40.0}]] \
        "parallel $parallel ohm, expected [expr {$model_both + $rgo / 40.0}] ohm"
}

# The stage-1 PMOS at the first-cut size, 60 fingers of 5 um by 0.13 um,
# both ends: the model takes the gate resistance over an effective length
# of about 0.20 um (the card's gate length offset), the generator over the
# drawn 0.13 um
set m1p [mandrel::mos -type pmos -w 5.0 -l 0.13 -nf 60 -gate both]
if {[expect_value model_run_pmos [list model_gate_resistance pmos 5.0 0.13 60 2] value]} {
    set pmos_model [expr {$value - [::model_rg::card_value pmos rgo]}]
    set gen_pmos [dict get $m1p rg]
    puts "  pmos: generator [format %.4f $gen_pmos] ohm, model rg $value ohm, less rgo [format %.4f $pmos_model] ohm"
    report model_pmos_both_ends [agrees $gen_pmos $pmos_model 0.25] \
        "generator $gen_pmos ohm against model $pmos_model ohm ([format %+.1f [expr {100 * [deviation $gen_pmos $pmos_model]}]]%)"
}

# A missing or garbled kit table, and an unknown kit
set kits [file join [file dirname $here] build kit_cases]
file delete -force $kits
expect_value kit_cases [list write_broken_tables [file join [file dirname $here] mandrel kit ihp-sg13g2.tcl] [file join $here cases kits broken_tables.txt] $kits] written
expect_error kit_nokit "*unknown kit 'nokit'*" {mandrel::kit::use nokit}
expect_error mos_without_kit "*no kit loaded*" [list mandrel::mos {*}$m1n]
expect_error kit_garbled "*kit table 'garbled' is broken*not a non-negative number*" [list mandrel::kit::use garbled $kits]
expect_error mos_after_garbled "*no kit loaded*" [list mandrel::mos {*}$m1n]
expect_error kit_no_source "*has no source*" [list mandrel::kit::use no_source $kits]
expect_error kit_unparsed "*kit table 'unparsed' is broken*" [list mandrel::kit::use unparsed $kits]
if {[expect_value kit_without_sheet [list mandrel::kit::use without_gate_sheet $kits] loaded]} {
    expect_error mos_without_sheet "*no sheet resistance for gate.nmos*" [list mandrel::mos {*}$m1n]
}
mandrel::kit::use ihp-sg13g2

finish
