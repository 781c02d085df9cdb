# Own extraction of coil cells

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib check.tcl]
lappend auto_path [file join $root mandrel]
package require mandrel
mandrel::kit::use ihp-sg13g2
source [file join $root models extract.tcl]
set cases [file join $here cases extract]
set work [file join $root build tests extract]
file delete -force $work
file mkdir $work

# Numbers with SPICE scales
report value_micro [near [::extract::value 20u w] 2e-5] [::extract::value 20u w]
report value_plain [near [::extract::value 1.5 w] 1.5] [::extract::value 1.5 w]
expect_error value_garbled "*w '16x3u' is not a number*" {::extract::value 16x3u w}
expect_error value_empty "*w '' is not a number*" {::extract::value "" w}

# The deck's netlist
set found [::extract::inductors [read_text [file join $cases transformer.cir]] transformer]
report inductors_count [expr {[llength $found] == 2}] "[llength $found] inductors"
set first [lindex $found 0]
report inductors_reading [expr {[near [dict get $first w] 20.0] && [near [dict get $first d] 256.86] && [dict get $first turns] == 4}] $first
report inductors_nets [expr {[dict get $first nets] eq {{LB LB2} {LA LA2} VSS}}] [dict get $first nets]
expect_error inductors_unknown_device "*unparsed line*sg13_lv_nmos*" \
    [list ::extract::inductors [read_text [file join $cases unknown_device.cir]] transformer]
expect_error inductors_missing_d "*has no d*" \
    [list ::extract::inductors [read_text [file join $cases missing_d.cir]] transformer]
expect_error inductors_bad_number "*d of 2\$2 '16x3.42u' is not a number*" \
    [list ::extract::inductors [read_text [file join $cases bad_number.cir]] transformer]
expect_error inductors_half_turn "*nr_r 3.5, not a whole count*" \
    [list ::extract::inductors [read_text [file join $cases half_turn.cir]] transformer]
expect_error inductors_no_subckt "*has no subcircuit transformer*" \
    [list ::extract::inductors [read_text [file join $cases no_subckt.cir]] transformer]
expect_error inductors_wrong_cell "*holds cell other, not transformer*" \
    [list ::extract::inductors [read_text [file join $cases wrong_cell.cir]] transformer]
expect_error inductors_empty "*has no subcircuit transformer*" {::extract::inductors "" transformer}

# Matching by the nets of LA and LB, in either order of the terminals
set record [::extract::record [file join $cases transformer.coils] transformer]
set coils [dict get $record coils]
report match_swapped [expr {[::extract::match $first $coils] eq "L2"}] "matched [::extract::match $first $coils]"
report match_in_order [expr {[::extract::match [lindex $found 1] $coils] eq "L1"}] "matched [::extract::match [lindex $found 1] $coils]"
set device [lindex $found 1]
expect_error match_width_past "*reads w 20.21 um for coil L1, drawn 20.000 um*" \
    [list ::extract::match [dict replace $device w 20.21] $coils]
report match_width_inside [expr {[::extract::match [dict replace $device w 20.19] $coils] eq "L1"}] "w 20.19 um"
expect_error match_diameter_low "*reads d 161.7 um*" [list ::extract::match [dict replace $device d 161.7] $coils]
expect_error match_turns "*reads 3 turns for coil L1, drawn 4*" [list ::extract::match [dict replace $device turns 3] $coils]
expect_error match_no_coil "*matches no drawn coil*" \
    [list ::extract::match [dict replace $device nets {{LA} {LB} VSS}] $coils]
expect_error match_substrate "*sits on substrate net VDD, not VSS*" \
    [list ::extract::match [dict replace $device nets {{LA LA1} {LB LB1} VDD}] $coils]

# Record and schematic inputs
expect_error record_missing "*no coil record*" [list ::extract::record [file join $cases none.coils] transformer]
expect_error record_garbled "*is not a coil record of transformer*" [list ::extract::record [file join $cases garbled.coils] transformer]
expect_error record_other_cell "*is not a coil record of spiral_lg*" [list ::extract::record [file join $cases transformer.coils] spiral_lg]
expect_error ports_missing "*no schematic*" [list ::extract::ports [file join $cases none.spice] transformer]
expect_error ports_no_subckt "*has no subcircuit transformer*" [list ::extract::ports [file join $cases no_subckt.cir] transformer]
report ports_read [expr {[::extract::ports [file join $root primitives transformer.spice] transformer] eq "LA1 LB1 LA2 LB2 VSS"}] \
    [::extract::ports [file join $root primitives transformer.spice] transformer]

# Kit and layout
expect_error deck_nokit "*no KLayout LVS deck for kit 'nokit'*" \
    [list ::extract::deck [file join $cases none.gds] transformer nokit [file join $work nokit]]
expect_error deck_missing_gds "*no layout*" \
    [list ::extract::deck [file join $cases none.gds] transformer ihp-sg13g2 [file join $work missing]]

# Draw the sample transformer clean, with its secondary's underpass cut,
# and without one of its bridges, in Magic
set rc [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
foreach variant {clean cut bridge} {
    puts "drawing the $variant transformer"
    set env(COIL_OUT) [file join $work $variant]
    set env(COIL_VARIANT) $variant
    set drawn [expr {![catch {exec magic -dnull -noconsole -rcfile $rc [file join $here lib coil_cells.tcl] < /dev/null >& [file join $work $variant.log]}]}]
    report draw_$variant [expr {$drawn && [file isfile [file join $work $variant transformer.gds]]}] "see [file join $work $variant.log]"
}

# Extract each
set schematic [file join $root primitives transformer.spice]
foreach variant {clean cut bridge} {
    puts "extracting the $variant transformer"
    set folder [file join $work $variant]
    set options [dict create -gds [file join $folder transformer.gds] -cell transformer -schematic $schematic \
        -coils [file join $folder transformer.coils] -out [file join $folder transformer.spice] \
        -coupling [file join $folder coupling.lib] -work [file join $folder deck] -kit ihp-sg13g2]
    set ok [expect_value extract_$variant [list ::extract::run $options] names($variant)]
}
set netlist(clean) [read_text [file join $work clean transformer.spice]]
set netlist(cut) [read_text [file join $work cut transformer.spice]]
set cards(clean) [read_text [file join $work clean coupling.lib]]
set cards(cut) [read_text [file join $work cut coupling.lib]]
report clean_both [expr {[lsort $names(clean)] eq {L1 L2}}] $names(clean)
report clean_card [regexp -line {^KL1_L2 l\.xdut\.xl1\.l1 l\.xdut\.xl2\.l1 0\.029} $cards(clean)] $cards(clean)
report cut_found [expr {$names(cut) eq {L1}}] $names(cut)
report cut_not_written [expr {![regexp -line {^XL2 } $netlist(cut)] && [regexp -line {^XL1 } $netlist(cut)]}] $netlist(cut)
report cut_no_card [expr {![regexp -nocase {xl2} [join [lmap line [split $cards(cut) \n] {expr {[string match *\** $line] ? [continue] : $line}}] \n]]}] $cards(cut)

# A bridge between turns is under the underpass's reach: the deck's core
# joins the turns through the underpass, so this opening is not seen
report bridge_not_written [expr {$names(bridge) eq {L1}}] "the deck found $names(bridge)"

# Run ngspice on the cut netlist with its own card, and with the clean
# card, which names the missing coil
set bench {* Cut transformer under ngspice
.include %s
.include %s
.include %s
Xdut la1 0 la2 0 0 transformer
Ia 0 la1 dc 0 ac 1
.control
set num_threads=1
ac lin 1 100e6 100e6
let lg_nh = imag(v(la1)) / (2 * pi * frequency) * 1e9
echo "lg_nh = $&lg_nh"
.endc
.end
}
foreach {case card} [list cut_runs [file join $work cut coupling.lib] cut_with_clean_card [file join $work clean coupling.lib]] {
    set deck [file join $work $case.sp]
    set channel [open $deck w]
    puts $channel [format $bench [file join $root models inductor2.lib] [file join $work cut transformer.spice] $card]
    close $channel
    set status [catch {exec ngspice -b $deck 2>@1} output]
    set runs($case) [expr {!$status && [regexp -line {^lg_nh = ([0-9.e+-]+)$} $output -> lg] && ![regexp -nocase {error} $output]}]
    set text($case) $output
}
report cut_ngspice_runs $runs(cut_runs) $text(cut_runs)
report clean_card_stops_ngspice [expr {!$runs(cut_with_clean_card) && [regexp -nocase {non-existent inductor} $text(cut_with_clean_card)]}] \
    $text(cut_with_clean_card)

finish
