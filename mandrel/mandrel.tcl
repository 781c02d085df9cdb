# mandrel layout primitives

namespace eval mandrel {
    variable root [file dirname [file normalize [info script]]]
}

source [file join $mandrel::root kit.tcl]
source [file join $mandrel::root geom.tcl]
source [file join $mandrel::root mos.tcl]
source [file join $mandrel::root ring.tcl]
source [file join $mandrel::root paint.tcl]

package provide mandrel 0.1
