# Guard rings

namespace eval mandrel {}

proc mandrel::ring {args} {
    set o [geom::options mandrel::ring {
        -kind "\0required" -around "\0required" -gap 0.5 -net "\0required"
    } $args]

    set kind [dict get $o -kind]
    if {$kind ni {sub well}} {
        error "mandrel::ring: -kind must be sub (p+ substrate ring) or well (n+ ring in NWell), got '$kind'"
    }
    set net [dict get $o -net]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        error "mandrel::ring: -net must be a plain net name, got '$net'"
    }
    set around [dict get $o -around]
    if {[llength $around] != 4} {
        error "mandrel::ring: -around must be a box x0 y0 x1 y1 in nm, got '$around'"
    }
    foreach value $around {
        if {![string is integer -strict $value]} {
            error "mandrel::ring: -around must hold whole nm, got '$value'"
        }
    }
    lassign $around x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "mandrel::ring: -around box $around is empty"
    }
    set gap [geom::grid_nm [dict get $o -gap] "mandrel::ring: -gap"]
    set gap_min [kit::nm Act.b]
    if {$gap < $gap_min} {
        error "mandrel::ring: -gap [dict get $o -gap] um is under the Activ space [geom::um $gap_min] um"
    }

    # Snap the inner edge outward to the grid
    set ix0 [expr {-[geom::ceil_grid [expr {-($x0 - $gap)}]]}]
    set iy0 [expr {-[geom::ceil_grid [expr {-($y0 - $gap)}]]}]
    set ix1 [geom::ceil_grid [expr {$x1 + $gap}]]
    set iy1 [geom::ceil_grid [expr {$y1 + $gap}]]

    set cont [kit::nm Cnt.a]
    set enclosure [kit::nm Cnt.c]
    set space [kit::nm Cnt.b]
    set width [expr {$cont + 2 * $enclosure}]

    # Widen the ring until its contacts fit at exactly the minimum pitch
    set pitch [expr {$cont + $space}]
    foreach {low high} {ix0 ix1 iy0 iy1} {
        set span [expr {[set $high] - [set $low] + $cont + 2 * $enclosure}]
        set extra [expr {($pitch - $span % $pitch) % $pitch}]
        set half [geom::floor_grid [expr {$extra / 2}]]
        set $low [expr {[set $low] - $half}]
        set $high [expr {[set $high] + $extra - $half}]
    }
    set ox0 [expr {$ix0 - $width}]
    set oy0 [expr {$iy0 - $width}]
    set ox1 [expr {$ix1 + $width}]
    set oy1 [expr {$iy1 + $width}]

    # Four sides of tap, contact and Metal1
    set sides [list \
        [list $ox0 $oy0 $ox1 $iy0] \
        [list $ox0 $iy1 $ox1 $oy1] \
        [list $ox0 $iy0 $ix0 $iy1] \
        [list $ix1 $iy0 $ox1 $iy1]]
    set shapes {}
    if {$kind eq "well"} {
        set well [kit::nm NW.e]
        lappend shapes [list nwell [expr {$ox0 - $well}] [expr {$oy0 - $well}] [expr {$ox1 + $well}] [expr {$oy1 + $well}]]
    }
    foreach side $sides {
        lappend shapes [list tap.$kind {*}$side]
    }
    # Paint every contact as a square of its own. Magic cuts a long contact
    # strip on a grid of its own, which left up to 0.35 um without a contact
    # beside the corners.
    set cx0 [expr {$ox0 + $enclosure}]
    set cy0 [expr {$oy0 + $enclosure}]
    set cx1 [expr {$ox1 - $enclosure}]
    set cy1 [expr {$oy1 - $enclosure}]
    foreach x [Spread $cx0 [expr {$cx1 - $cont}] $cont $space] {
        lappend shapes [list tapcont.$kind $x $cy0 [expr {$x + $cont}] [expr {$cy0 + $cont}]]
        lappend shapes [list tapcont.$kind $x [expr {$cy1 - $cont}] [expr {$x + $cont}] $cy1]
    }
    set first [expr {$cy0 + $cont + $space}]
    set last [expr {$cy1 - 2 * $cont - $space}]
    if {$last >= $first} {
        foreach y [Spread $first $last $cont $space] {
            lappend shapes [list tapcont.$kind $cx0 $y [expr {$cx0 + $cont}] [expr {$y + $cont}]]
            lappend shapes [list tapcont.$kind [expr {$cx1 - $cont}] $y $cx1 [expr {$y + $cont}]]
        }
    }
    foreach side $sides {
        lappend shapes [list metal1 {*}$side]
    }

    return [dict create net $net kind $kind shapes $shapes bbox [geom::bbox $shapes] \
        inner [list $ix0 $iy0 $ix1 $iy1] outer [list $ox0 $oy0 $ox1 $oy1] \
        pin [list metal1 {*}[lindex $sides 0]]]
}

# Lower edges of contacts from first to last, as many as fit at the
# minimum space, evenly apart on the drawing grid
proc mandrel::Spread {first last size space} {
    set count [expr {($last - $first) / ($size + $space) + 1}]
    if {$count == 1} {
        return [list [expr {$first + [geom::floor_grid [expr {($last - $first) / 2}]]}]]
    }
    set edges {}
    for {set i 0} {$i < $count} {incr i} {
        lappend edges [expr {$first + [geom::floor_grid [expr {double($last - $first) * $i / ($count - 1)}]]}]
    }
    return $edges
}
