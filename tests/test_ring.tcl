# mandrel::ring: arguments and a closed ring

set here [file dirname [file normalize [info script]]]
source [file join $here lib check.tcl]
lappend auto_path [file dirname $here]
package require mandrel
mandrel::kit::use ihp-sg13g2

set box {0 0 4000 3000}
expect_error kind_unknown "*-kind must be sub*got 'deep'*" [list mandrel::ring -kind deep -around $box -net VSS]
expect_error net_bad "*-net must be a plain net name*" [list mandrel::ring -kind sub -around $box -net {V SS}]
expect_error net_missing "*-net is required*" [list mandrel::ring -kind sub -around $box]
expect_error around_short "*-around must be a box*" {mandrel::ring -kind sub -around {0 0 4000} -net VSS}
expect_error around_fraction "*-around must hold whole nm*" {mandrel::ring -kind sub -around {0 0 4000.5 3000} -net VSS}
expect_error around_empty "*is empty*" {mandrel::ring -kind sub -around {0 0 0 3000} -net VSS}
expect_error gap_under "*-gap 0.2 um is under*" [list mandrel::ring -kind sub -around $box -gap 0.2 -net VSS]
expect_error gap_off_grid "*-gap 0.5012 um is off*" [list mandrel::ring -kind sub -around $box -gap 0.5012 -net VSS]

# Area of the union of boxes on one layer, by cutting on every edge
proc covered {boxes} {
    set xs {}
    set ys {}
    foreach b $boxes {
        lassign $b x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set area 0
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set cx [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
            set cy [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0}]
            foreach b $boxes {
                lassign $b x0 y0 x1 y1
                if {$cx > $x0 && $cx < $x1 && $cy > $y0 && $cy < $y1} {
                    set area [expr {$area + ([lindex $xs [expr {$i + 1}]] - [lindex $xs $i]) * ([lindex $ys [expr {$j + 1}]] - [lindex $ys $j])}]
                    break
                }
            }
        }
    }
    return $area
}

foreach kind {sub well} {
    set r [mandrel::ring -kind $kind -around $box -gap 0.5 -net NET$kind]
    report ${kind}_net [expr {[dict get $r net] eq "NET$kind"}] [dict get $r net]
    lassign [dict get $r inner] ix0 iy0 ix1 iy1
    lassign [dict get $r outer] ox0 oy0 ox1 oy1
    report ${kind}_gap [expr {$ix0 <= -500 && $iy0 <= -500 && $ix1 >= 4500 && $iy1 >= 3500}] [dict get $r inner]
    # The tap covers the whole frame between inner and outer edge
    set frame [expr {($ox1 - $ox0) * ($oy1 - $oy0) - ($ix1 - $ix0) * ($iy1 - $iy0)}]
    foreach layer [list tap.$kind metal1] {
        set boxes [lmap s [lsearch -all -inline -index 0 [dict get $r shapes] $layer] {lrange $s 1 end}]
        report ${kind}_closed_$layer [expr {[covered $boxes] == $frame}] "$layer covers [covered $boxes] of $frame nm^2"
    }
    if {$layer eq "metal1"} {
        report ${kind}_gap_seen [expr {[covered [lrange $boxes 1 end]] < $frame}] "a ring without its first side still covers the frame"
    }
    set contacts [lsearch -all -inline -index 0 [dict get $r shapes] tapcont.$kind]
    report ${kind}_contacted [expr {[llength $contacts] == 4}] "[llength $contacts] contact sides"
    set wells [lsearch -all -inline -index 0 [dict get $r shapes] nwell]
    report ${kind}_well [expr {[llength $wells] == ($kind eq "well" ? 1 : 0)}] "[llength $wells] wells"
}

finish
