# GDS writer: units, shapes read back by KLayout, and bad input

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib check.tcl]
lappend auto_path [file join $root mandrel]
package require mandrel
mandrel::kit::use ihp-sg13g2
set work [file join $root build tests gds]
file delete -force $work
file mkdir $work

# Units as every GDS file from a 1 nm grid holds them
binary scan [mandrel::gds::Real 1e-3] H* user
binary scan [mandrel::gds::Real 1e-9] H* metre
report real_user [expr {$user eq "3e4189374bc6a7f0"}] $user
report real_metre [expr {$metre eq "3944b82fa09b5a54"}] $metre
binary scan [mandrel::gds::Real -0.5] H* negative
report real_negative [expr {$negative eq "c080000000000000"}] $negative

# Write a box, an octagon and two texts, and read them back with KLayout
set octagon [mandrel::coil::Octagon 10000]
set box {0 0 2000 0 2000 1000 0 1000}
set path [file join $work shapes.gds]
mandrel::gds::write $path shapes [list [list topmetal2 $box] [list ind $octagon]] \
    [list {ind.text LA 500 500} {text inductor2 -100 200}]
set status [catch {exec klayout -b -r [file join $here lib read_gds.py] -rd input=$path 2>@1} output]
puts $output
report read_back_runs [expr {!$status}] $output

# Compare as sets of point lists, since KLayout may start a hull elsewhere
proc canonical {points} {
    set pairs {}
    foreach {x y} $points {
        lappend pairs "$x $y"
    }
    lsort $pairs
}
report read_dbu [regexp -line {^dbu 0.001$} $output] "database unit"
report read_cell [regexp -line {^cell shapes$} $output] "cell name"
set boxes [regexp -all -inline -line {^polygon 134/0 (.*)$} $output]
report read_box [expr {[llength $boxes] == 2 && [canonical [lindex $boxes 1]] eq [canonical $box]}] $boxes
set octagons [regexp -all -inline -line {^polygon 27/0 (.*)$} $output]
report read_octagon [expr {[llength $octagons] == 2 && [canonical [lindex $octagons 1]] eq [canonical $octagon]}] $octagons
report read_text_ind [regexp -line {^text 27/25 LA 500 500$} $output] "IND text"
report read_text_label [regexp -line {^text 63/0 inductor2 -100 200$} $output] "TEXT label"

# Bad input
expect_error cell_bad "*cell name 'a b' is not a plain name*" \
    [list mandrel::gds::write [file join $work bad.gds] {a b} {} {}]
expect_error off_grid "*coordinate '0.5' off the 1 nm grid*" \
    [list mandrel::gds::write [file join $work bad.gds] bad [list {topmetal2 {0 0 1000 0 1000 0.5}}] {}]
expect_error odd_count "*polygon on topmetal2 has 5 coordinates*" \
    [list mandrel::gds::write [file join $work bad.gds] bad [list {topmetal2 {0 0 1000 0 1000}}] {}]
expect_error two_points "*polygon on topmetal2 has 4 coordinates*" \
    [list mandrel::gds::write [file join $work bad.gds] bad [list {topmetal2 {0 0 1000 0}}] {}]
expect_error layer_unknown "*has no GDS layer metal9*" \
    [list mandrel::gds::write [file join $work bad.gds] bad [list {metal9 {0 0 1000 0 1000 1000}}] {}]

finish
