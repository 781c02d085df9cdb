# mandrel::mos: arguments, drawn shapes and the instance line

set here [file dirname [file normalize [info script]]]
source [file join $here lib check.tcl]
lappend auto_path [file dirname $here]
package require mandrel
mandrel::kit::use ihp-sg13g2

# Bad arguments fail with a message naming the argument
expect_error nf_zero "*-nf*got '0'*" {mandrel::mos -type nmos -w 3 -nf 0}
expect_error nf_fraction "*-nf*got '2.5'*" {mandrel::mos -type nmos -w 3 -nf 2.5}
expect_error w_under_minimum "*-w 0.5 um is under*" {mandrel::mos -type nmos -w 0.5 -nf 2}
expect_error w_just_under_minimum "*-w 0.825 um is under*0.830 um*" {mandrel::mos -type nmos -w 0.825 -nf 2}
expect_error w_not_number "*-w must be a number, got 'wide'*" {mandrel::mos -type nmos -w wide -nf 2}
expect_error w_off_grid "*-w 3.0025 um is off*" {mandrel::mos -type nmos -w 3.0025 -nf 2}
expect_error l_under_minimum "*-l 0.12 um is under*" {mandrel::mos -type nmos -w 3 -l 0.12 -nf 2}
expect_error type_unknown "*-type must be nmos or pmos, got 'xmos'*" {mandrel::mos -type xmos -w 3 -nf 2}
expect_error gate_unknown "*-gate must be one or both, got 'three'*" {mandrel::mos -type nmos -w 3 -nf 2 -gate three}
expect_error option_unknown "*unknown option -fingers*" {mandrel::mos -type nmos -w 3 -fingers 2}
expect_error w_missing "*-w is required*" {mandrel::mos -type nmos -nf 2}
expect_error nets_short "*-nets must name drain, gate, source and bulk*" {mandrel::mos -type nmos -w 3 -nets {D G S}}

# The smallest finger width is accepted
if {[expect_value w_at_minimum {mandrel::mos -type nmos -w 0.83 -nf 1} small]} {
    report w_at_minimum 1 ""
}

# The gate length defaults to the kit minimum
set short [mandrel::mos -type pmos -w 2 -nf 2 -name M2]
report default_length [string match "* l=0.13u *" [dict get $short instance]] [dict get $short instance]

# Shapes of an 8-finger nmos with one gate end
set m [mandrel::mos -type nmos -w 2 -l 0.13 -nf 8 -gate one -name M3 -nets {d g s b}]
proc count {shapes layer} {
    llength [lsearch -all -index 0 $shapes $layer]
}
set shapes [dict get $m shapes]
report gate_count [expr {[count $shapes gate.nmos] == 8}] "[count $shapes gate.nmos] gate fingers"
report diffusion_contacts [expr {[count $shapes dcont.nmos] == 9}] "[count $shapes dcont.nmos] contact strips"
report gate_contacts_one_end [expr {[count $shapes pcont] == 8}] "[count $shapes pcont] gate contacts"
report no_well [expr {[count $shapes nwell] == 0}] "nmos has a well"
report instance [expr {[dict get $m instance] eq "XM3 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 m=8 rfmode=1"}] [dict get $m instance]

# Each finger's gate is under the poly and inside the diffusion
set inside 1
lassign [lindex $shapes [lsearch -index 0 $shapes diff.nmos]] - dx0 dy0 dx1 dy1
foreach shape [lsearch -all -inline -index 0 $shapes gate.nmos] {
    lassign $shape - x0 y0 x1 y1
    if {$x0 < $dx0 || $x1 > $dx1 || $y0 != $dy0 || $y1 != $dy1 || $x1 - $x0 != 130} {
        set inside 0
    }
}
report gates_on_diffusion $inside "a gate finger leaves the diffusion or is not 0.13 um long"

# Both ends contacted: twice the gate contacts, a well for the pmos
set p [mandrel::mos -type pmos -w 5 -l 0.13 -nf 4 -gate both]
set pshapes [dict get $p shapes]
report gate_contacts_both_ends [expr {[count $pshapes pcont] == 8}] "[count $pshapes pcont] gate contacts"
report pmos_well [expr {[count $pshapes nwell] == 1}] "[count $pshapes nwell] wells"

# Every shape lies on the kit's 5 nm grid
set off {}
foreach shape [concat $shapes $pshapes] {
    foreach v [lrange $shape 1 end] {
        if {$v % 5 != 0} {
            lappend off $shape
        }
    }
}
report on_grid [expr {[llength $off] == 0}] "off-grid shapes: [lrange $off 0 3]"

# Gate resistance: the finger value divided by the finger count, both
# ends lower than one end, and the pmos card's gate sheet above the nmos one
set one1 [mandrel::mos -type nmos -w 2 -nf 1 -gate one]
report rg_per_finger [near [expr {[dict get $one1 rg] / 8.0}] [dict get $m rg]] "nf 1: [dict get $one1 rg], nf 8: [dict get $m rg]"
report rg_drawn_per_finger [near [expr {[dict get $one1 rg_drawn] / 8.0}] [dict get $m rg_drawn]] \
    "nf 1: [dict get $one1 rg_drawn], nf 8: [dict get $m rg_drawn]"
set both8 [mandrel::mos -type nmos -w 2 -nf 8 -gate both]
report rg_both_below_one [expr {[dict get $both8 rg] < [dict get $m rg]}] "both [dict get $both8 rg], one [dict get $m rg]"
report rg_drawn_both_below_one [expr {[dict get $both8 rg_drawn] < [dict get $m rg_drawn]}] \
    "both [dict get $both8 rg_drawn], one [dict get $m rg_drawn]"
set pm [mandrel::mos -type pmos -w 2 -nf 8 -gate one]
set sheet_p [dict get $pm rg_terms sheet]
set sheet_n [dict get $m rg_terms sheet]
report rg_pmos_sheet_above_nmos [expr {$sheet_p > $sheet_n}] "pmos $sheet_p, nmos $sheet_n"

# Placement moves every shape by the offset
set moved [mandrel::mos -type nmos -w 2 -l 0.13 -nf 8 -gate one -name M3 -nets {d g s b} -at {1.5 -2}]
lassign [dict get $m bbox] a0 b0 a1 b1
lassign [dict get $moved bbox] c0 d0 c1 d1
report placed [expr {$c0 - $a0 == 1500 && $d0 - $b0 == -2000 && $c1 - $a1 == 1500 && $d1 - $b1 == -2000}] "[dict get $m bbox] to [dict get $moved bbox]"

finish
