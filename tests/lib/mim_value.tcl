# Capacitance of one call of mandrel::mim, for the planted faults of the MIM test

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root mandrel]
package require mandrel
mandrel::kit::use ihp-sg13g2
puts "c [format %.12g [dict get [mandrel::mim {*}$argv] c]]"
