# BSNIM hand sizing of the LNA

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here library.tcl]
lappend auto_path $root
package require mandrel

set options [::bsnim::script_options bsnim [dict create -kit ihp-sg13g2 -table [file join $here devices.tcl] \
    -sizes [file join $root blocks lna sizes.tcl] -report [file join $here report.txt] \
    -limits [file join $root signoff lna.limits.toml]] $argv]

try {
    mandrel::kit::use [dict get $options -kit]
    set table [::bsnim::table::read [dict get $options -table]]
    set corners [::bsnim::spice::corners [dict get $options -limits]]
    set result [::bsnim::size $table]
    set result [::bsnim::fit_input $result $table $corners [dict get $options -kit] \
        [file join $root build sizing input] $here]
    ::bsnim::write_sizes [dict get $options -sizes] $result $table
    set checks [::bsnim::budget $result $table $corners [dict get $options -kit] \
        [file join $root build sizing design] $here]
    ::bsnim::write_report [dict get $options -report] $result $checks $table
    puts "bsnim: wrote [dict get $options -sizes] and [dict get $options -report]"
    if {[llength [dict get $checks failures]] > 0} {
        foreach line [dict get $checks failures] {
            puts stderr "bsnim: $line"
        }
        exit 1
    }
} on error message {
    puts stderr "bsnim: $message"
    exit 1
}
