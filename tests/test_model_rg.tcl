# Model gate resistance checks

source [file join [file dirname [file normalize [info script]]] lib model_rg.tcl]

source [file join [file dirname [file normalize [info script]]] lib check.tcl]

# Run one geometry
set started [clock milliseconds]
if {[catch {model_gate_resistance nmos 2 0.13 8 2} value]} {
    report positive_value 0 $value
} else {
    set ok [expr {[string is double -strict $value] && $value == $value && $value > 0 && $value < 1e6}]
    report positive_value $ok "got '$value'"
    puts "  nmos wf=2 l=0.13 nf=8 ngcon=2: $value ohm in [expr {[clock milliseconds] - $started}] ms"
}

# Reject bad input
expect_error bad_type "*type 'xmos'*" {model_gate_resistance xmos 2 0.13 8 2}
expect_error bad_width "*finger width 'wide'*" {model_gate_resistance nmos wide 0.13 8 2}
expect_error bad_kit "*kit 'nokit'*" {model_gate_resistance nmos 2 0.13 8 2 -kit nokit}

# Reject a missing simulator
set missing [file join $::model_rg::repository build model_rg absent ngspice]
expect_error missing_ngspice "*not found*" [list model_gate_resistance nmos 2 0.13 8 2 -ngspice $missing]

# Read the sweep file that the deck writes, and reject bad ones
set cases [file join [file dirname [file normalize [info script]]] cases model_rg]
expect_value sweep_read [list ::model_rg::read_sweep [file join $cases z11_good.dat] 5.0 2] sweep
if {[info exists sweep]} {
    report sweep_values [expr {[llength [dict get $sweep difference]] == 5 && [near [lindex [dict get $sweep difference] 0] 5.0]}] $sweep
}
expect_error sweep_missing "*is missing*" [list ::model_rg::read_sweep [file join $cases absent.dat] 5.0 2]
expect_error sweep_garbled "*unreadable AC row*" [list ::model_rg::read_sweep [file join $cases z11_garbled.dat] 5.0 2]
expect_error sweep_short "*expected 5 AC points, got 4*" [list ::model_rg::read_sweep [file join $cases z11_short.dat] 5.0 2]
expect_error sweep_column_missing "*unreadable AC row*" [list ::model_rg::read_sweep [file join $cases z11_three_columns.dat] 5.0 2]
expect_error sweep_not_rg "*less channel share*" [list ::model_rg::read_sweep [file join $cases z11_good.dat] 2.5 2]
expect_error sweep_wrapper_differs "*kit wrapper*" [list ::model_rg::read_sweep [file join $cases z11_wrapper_differs.dat] 5.0 2]

# Read the card's own gate resistance terms, and reject what is not there
report card_rgo_nmos [near [::model_rg::card_value nmos rgo] 40.0] [::model_rg::card_value nmos rgo]
report card_rgo_pmos [near [::model_rg::card_value pmos rgo] 22.0] [::model_rg::card_value pmos rgo]
expect_error card_key_missing "*sets nosuchkey 0 times*" {::model_rg::card_value nmos nosuchkey}
expect_error card_kit_missing "*no such file*" [list ::model_rg::card_value nmos rgo [file join $cases absent]]

finish
