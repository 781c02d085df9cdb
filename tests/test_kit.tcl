# Kit table lookups

set here [file dirname [file normalize [info script]]]
source [file join $here lib check.tcl]
lappend auto_path [file dirname $here]
package require mandrel

# Fail before any table is loaded
expect_error no_kit_loaded "*no kit loaded*" {mandrel::kit::rule Cnt.a}

# Read values and their sources
mandrel::kit::use ihp-sg13g2
report rule_value [expr {[mandrel::kit::rule Cnt.a] == 0.16 && [mandrel::kit::nm Cnt.a] == 160}] [mandrel::kit::rule Cnt.a]
report rule_source [string match "SG13G2 Layout Rules*5.14 Cont" [mandrel::kit::source rule Cnt.a]] [mandrel::kit::source rule Cnt.a]
report layer_source [string match "Magic technology file*" [mandrel::kit::source layer pcont]] [mandrel::kit::source layer pcont]
report card_source [string match "*sg13g2_lv_nmos_psp_rf RSHG*" [mandrel::kit::source card nmos.rshg]] [mandrel::kit::source card nmos.rshg]
report card_signed [expr {[mandrel::kit::card pmos.lvarl] < 0}] [mandrel::kit::card pmos.lvarl]
expect_error rule_unknown "*has no rule Cnt.z*" {mandrel::kit::rule Cnt.z}
expect_error source_unknown "*has no source for layer nolayer*" {mandrel::kit::source layer nolayer}

# An unknown kit unloads the one before and names the tables there are
expect_error kit_nokit "*unknown kit 'nokit' (kit tables: ihp-sg13g2)*" {mandrel::kit::use nokit}
expect_error unloaded_after_nokit "*no kit loaded*" {mandrel::kit::rule Cnt.a}
expect_error kit_path "*unknown kit '../kit/ihp-sg13g2'*" {mandrel::kit::use ../kit/ihp-sg13g2}

finish
