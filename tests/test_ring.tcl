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
    # Contacts are single squares at exactly the minimum pitch along every
    # side, corners included
    set contacts [lmap s [lsearch -all -inline -index 0 [dict get $r shapes] tapcont.$kind] {lrange $s 1 end}]
    set cont [mandrel::kit::nm Cnt.a]
    set pitch [expr {$cont + [mandrel::kit::nm Cnt.b]}]
    set enclosure [mandrel::kit::nm Cnt.c]
    set squares 1
    foreach c $contacts {
        lassign $c x0 y0 x1 y1
        if {$x1 - $x0 != $cont || $y1 - $y0 != $cont} {
            set squares 0
        }
    }
    report ${kind}_contact_squares [expr {$squares && [llength $contacts] > 4}] "[llength $contacts] contacts"
    set cx0 [expr {$ox0 + $enclosure}]
    set cy0 [expr {$oy0 + $enclosure}]
    set cx1 [expr {$ox1 - $enclosure}]
    set cy1 [expr {$oy1 - $enclosure}]
    foreach {side index value along} [list bottom 1 $cy0 0 top 3 $cy1 0 left 0 $cx0 1 right 2 $cx1 1] {
        set edges [lsort -integer [lmap c $contacts {
            if {[lindex $c $index] != $value} continue
            lindex $c $along
        }]]
        set low [expr {$along == 0 ? $cx0 : $cy0}]
        set high [expr {$along == 0 ? $cx1 : $cy1}]
        set steps [lsort -unique [lmap a [lrange $edges 0 end-1] b [lrange $edges 1 end] {expr {$b - $a}}]]
        report ${kind}_contacts_$side [expr {[lindex $edges 0] == $low && [lindex $edges end] + $cont == $high
            && $steps eq $pitch}] "edges from [lindex $edges 0] to [lindex $edges end] in $low to $high, steps $steps"
    }
    set wells [lsearch -all -inline -index 0 [dict get $r shapes] nwell]
    report ${kind}_well [expr {[llength $wells] == ($kind eq "well" ? 1 : 0)}] "[llength $wells] wells"
}

finish
