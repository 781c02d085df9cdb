# mandrel layout primitives

namespace eval mandrel {
    variable root [file dirname [file normalize [info script]]]
}

source [file join $mandrel::root kit.tcl]
source [file join $mandrel::root geom.tcl]
source [file join $mandrel::root mos.tcl]
source [file join $mandrel::root ring.tcl]
source [file join $mandrel::root centroid.tcl]
source [file join $mandrel::root mim.tcl]
source [file join $mandrel::root netlist.tcl]
source [file join $mandrel::root resistor.tcl]
source [file join $mandrel::root pnp.tcl]
source [file join $mandrel::root mutual.tcl]
source [file join $mandrel::root paint.tcl]
source [file join $mandrel::root gds.tcl]
source [file join $mandrel::root coil.tcl]
source [file join $mandrel::root spiral.tcl]
source [file join $mandrel::root transformer.tcl]

package provide mandrel 0.1
