# RF instances of a schematic simulate the gate resistance of their extraction

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib check.tcl]
source [file join $here lib agreement.tcl]
source [file join $here lib model_rg.tcl]
source [file join $here lib netlist_rg.tcl]

set tolerance 0.10
set bias {GN 0.6 GP 0.6 OUT 0.6 VDD 1.2 VSS 0}

# The card for the single-finger instances of M1N and M1P in parallel at
# |VGS| = |VDS| = 0.6 V, the extracted form of the sizes given
proc card_reference {tag devices} {
    set reference [dict create]
    foreach {net type wf nf} $devices {
        if {[expect_value card_${tag}_$net [list model_gate_resistance $type $wf 0.13 $nf 2 -split 1] value]} {
            dict set reference $net $::value
            puts "  $tag $net: card, $nf single-finger instances of $wf um: [format %.4f $::value] ohm"
        }
    }
    return $reference
}

# The committed schematic is written from the sizes file; the planted
# forms and the extraction fixture keep the first cut's 40 x 3 um and
# 60 x 5 um, which they were written for
source [file join $root blocks lna sizes.tcl]
set schematic_reference [card_reference sizes [list \
    GN nmos [dict get $sizes M1N wf] [dict get $sizes M1N nf] \
    GP pmos [dict get $sizes M1P wf] [dict get $sizes M1P nf]]]
set reference [card_reference first_cut {GN nmos 3.0 40 GP pmos 5.0 60}]

# Compare every gate net of a netlist with the card's extracted form
proc compare {netlist {which reference}} {
    upvar $which reference
    upvar tolerance tolerance bias bias
    set found [netlist_gate_resistance $netlist stage1_pair $bias]
    set verdict [dict create]
    dict for {net value} $reference {
        if {![dict exists $found $net]} {
            dict set verdict $net "no gate on $net"
            continue
        }
        set simulated [dict get $found $net]
        puts "  [file tail $netlist] $net: [format %.4f $simulated] ohm"
        if {$simulated <= 0 || ![agrees $simulated $value $tolerance]} {
            dict set verdict $net "$simulated ohm against $value ohm"
        } else {
            dict set verdict $net ok
        }
    }
    return $verdict
}

# The committed schematic agrees on both gates
set schematic [file join $root primitives stage1_pair.spice]
if {[dict size $schematic_reference] == 2 && [expect_value schematic_run [list compare $schematic schematic_reference] verdict]} {
    dict for {net result} $verdict {
        report schematic_$net [expr {$result eq "ok"}] $result
    }
}

# Forms that must be caught: one instance of all fingers, no rfmode, and
# the extracted netlist as signoff writes it, with no rfmode
set cases [file join $here cases rf_schematic]
set extracted [file join $here fixtures stage1_pair_extracted.spice]
foreach {name netlist} [list ng40 [file join $cases ng40.spice] no_rfmode [file join $cases no_rfmode.spice] \
        extracted_as_written $extracted] {
    if {[dict size $reference] == 2 && [expect_value ${name}_run [list compare $netlist] verdict]} {
        dict for {net result} $verdict {
            report caught_${name}_$net [expr {$result ne "ok"}] "agreed with the card's extracted form"
        }
    }
}

# The extracted netlist with rfmode=1 on every MOS line, as the own
# extraction must write it, agrees
set folder [file join $root build rf_instances]
file mkdir $folder
set channel [open $extracted r]
set text [read $channel]
close $channel
set marked [file join $folder stage1_pair_rfmode.spice]
set channel [open $marked w]
puts $channel "* Written by tests/test_rf_instances.tcl: tests/fixtures/stage1_pair_extracted.spice with rfmode=1 added"
puts -nonewline $channel [regsub -all -line {^(X\S+ .* sg13_lv_[np]mos .*)$} $text {\1 rfmode=1}]
close $channel
if {[dict size $reference] == 2 && [expect_value extracted_rfmode_run [list compare $marked] verdict]} {
    dict for {net result} $verdict {
        report extracted_rfmode_$net [expr {$result eq "ok"}] $result
    }
}

# A garbled or missing netlist and a missing gate fail
expect_error netlist_garbled "*not a whole kit MOS line*" [list netlist_gate_resistance [file join $cases garbled.spice] stage1_pair $bias]
expect_error netlist_nested "*not a whole kit MOS line*Xhalf*" [list netlist_gate_resistance [file join $cases nested.spice] stage1_pair $bias]
expect_error netlist_missing "*is missing*" [list netlist_gate_resistance [file join $cases absent.spice] stage1_pair $bias]
expect_error netlist_no_subckt "*no subcircuit stage2*" [list netlist_gate_resistance $schematic stage2 $bias]
expect_error netlist_no_bias "*no bias for port VSS*" [list netlist_gate_resistance $schematic stage1_pair {GN 0.6 GP 0.6 OUT 0.6 VDD 1.2}]
if {[dict size $reference] == 2 && [expect_value no_pmos_run [list compare [file join $cases no_pmos.spice]] verdict]} {
    report caught_no_pmos [string match "no gate*" [dict get $verdict GP]] [dict get $verdict GP]
}

finish
