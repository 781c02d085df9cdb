# mandrel::resistor: arguments, the drawn bar and its value against the kit's model

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib check.tcl]
source [file join $root sizing library.tcl]
lappend auto_path $root
package require mandrel
mandrel::kit::use ihp-sg13g2
set work [file join $root build tests resistor]
file delete -force $work
file mkdir $work

# Arguments, each just past its limit
expect_error type_unknown "*-type must be rppd, got 'rhigh'*" {mandrel::resistor -type rhigh -w 1 -l 10}
expect_error width_under "*-w 0.495 um is under the kit's minimum rppd width 0.500 um*" {mandrel::resistor -w 0.495 -l 10}
expect_error length_under "*-l 0.495 um is under the kit's minimum rppd length 0.500 um*" {mandrel::resistor -w 1 -l 0.495}
expect_error width_off_grid "*-w 1.002 um is off*" {mandrel::resistor -w 1.002 -l 10}
expect_error nets_short "*-nets must name the lower end, the upper end and the body*" {mandrel::resistor -w 1 -l 10 -nets {A B}}
expect_error along_bad "*-along must be x or y*got 'z'*" {mandrel::resistor -w 1 -l 10 -along z}
expect_error width_missing "*-w is required*" {mandrel::resistor -l 10}
report width_at_minimum [expr {![catch {mandrel::resistor -w 0.5 -l 0.5}]}] "a bar of 0.5 by 0.5 um is refused"

proc boxes {shapes layer} {
    lmap shape [lsearch -all -inline -index 0 $shapes $layer] {lrange $shape 1 end}
}

# Bar along y: body, heads and contacts where the kit's rules put them
set r [mandrel::resistor -w 1 -l 10 -name R7 -nets {P N VSS}]
set shapes [dict get $r shapes]
report instance [expr {[dict get $r instance] eq "XR7 P N VSS rppd w=1u l=10u m=1 b=0"}] [dict get $r instance]
report body [expr {[boxes $shapes res.rppd] eq {{0 0 1000 10000}}}] [boxes $shapes res.rppd]
set contacts [boxes $shapes pcont]
report contacts_per_head [expr {[llength $contacts] == 6}] "[llength $contacts] contacts"
set spaced 1
foreach box $contacts {
    lassign $box x0 y0 x1 y1
    # Rppd.c: exactly 0.2 um from the body, which the salicide block covers
    set gap [expr {$y1 <= 0 ? -$y1 : $y0 - 10000}]
    if {$gap != 200 || $x0 < 70 || $x1 > 930} {
        set spaced 0
    }
}
report contacts_at_block_space $spaced $contacts
lassign [dict get $r ends] low high
report ends_order [expr {[lindex $low 3] < 0 && [lindex $high 1] > 10000}] [dict get $r ends]
set enclosed 1
foreach box $contacts {
    lassign $box x0 y0 x1 y1
    set end [expr {$y1 <= 0 ? $low : $high}]
    lassign $end ex0 ey0 ex1 ey1
    if {$x0 - $ex0 < 50 || $ex1 - $x1 < 50 || $y0 - $ey0 < 50 || $ey1 - $y1 < 50} {
        set enclosed 0
    }
}
report metal1_encloses_contacts $enclosed "[dict get $r ends] around $contacts"
report extblock [expr {[dict get $r hints extblock] eq {{-180 -610 1180 10610}}}] [dict get $r hints]

# Bar along x, placed: the lower end to the left
set x [mandrel::resistor -w 1 -l 10 -along x -at {5 2}]
report along_x_body [expr {[boxes [dict get $x shapes] res.rppd] eq {{5000 2000 15000 3000}}}] [boxes [dict get $x shapes] res.rppd]
lassign [dict get $x ends] left right
report along_x_ends [expr {[lindex $left 2] < 5000 && [lindex $right 0] > 15000 && [lindex $left 1] >= 2000}] [dict get $x ends]
report along_x_extblock [expr {[dict get $x hints extblock] eq {{4390 1820 15610 3180}}}] [dict get $x hints]
report along_x_value [expr {[dict get $x r] == [dict get $r r]}] "[dict get $x r] and [dict get $r r]"

# Value by hand: 260 ohm/sq on the width plus twice 6 nm, and 35 ohm um
# a head
set hand [expr {260.0 * 10 / 1.012 + 2 * 35.0}]
report value_by_hand [near [dict get $r r] $hand 1e-9] "[dict get $r r] against $hand ohm"
set wide [mandrel::resistor -w 2 -l 10]
report value_wider_lower [expr {[dict get $wide r] < [dict get $r r]}] "[dict get $wide r] against [dict get $r r]"

# Value against the kit's model in ngspice at typical and 27 C
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set models [file join $pdk ihp-sg13g2 libs.tech ngspice models]
set bar [mandrel::resistor -w 1 -l 10 -nets {p 0 0}]
set deck [file join $work rppd.sp]
set channel [open $deck w]
puts $channel "* rppd of the generator against the kit's model
.lib $models/cornerRES.lib res_typ
.temp 27
V1 p 0 1
[dict get $bar instance]
.control
op
print -1 / i(v1)
.endc
.end"
close $channel
set ran [expr {![catch {::bsnim::spice::execute $work rppd.sp [auto_execok ngspice] $pdk ihp-sg13g2 rppd} output]}]
set simulated ""
regexp -line {^-1 / i\(v1\)\s*=\s*(\S+)} $output -> simulated
if {!$ran || ![string is double -strict $simulated]} {
    report value_by_model 0 "ngspice gave no resistance: [string range $output end-400 end]"
} else {
    report value_by_model [near [dict get $bar r] $simulated 0.001] "generator [dict get $bar r] against the model's $simulated ohm"
}

finish
