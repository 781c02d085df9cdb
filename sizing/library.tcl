# BSNIM sizing library

set sizing_folder [file dirname [file normalize [info script]]]
foreach name {equations.tcl spice.tcl settings.tcl table.tcl sizing.tcl budget.tcl} {
    source [file join $sizing_folder $name]
}
unset sizing_folder name
