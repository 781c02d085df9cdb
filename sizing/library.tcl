# BSNIM sizing library

set sizing_folder [file dirname [file normalize [info script]]]
namespace eval ::bsnim {
    variable root [file dirname $sizing_folder]
}
foreach name {equations.tcl spice.tcl settings.tcl table.tcl sizing.tcl budget.tcl} {
    source [file join $sizing_folder $name]
}
unset sizing_folder name

# Options of a script, key and value pairs over its defaults; an unknown
# key stops the script with status 2
proc ::bsnim::script_options {who defaults arguments} {
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            puts stderr "$who: unknown option $key"
            exit 2
        }
        dict set defaults $key $value
    }
    return $defaults
}
