# MIM capacitor array

namespace eval mandrel {}

proc mandrel::mim {args} {
    set command mandrel::mim
    set o [geom::options $command {
        -w "\0required" -l "\0required" -nx 1 -ny 1 -name C1 -nets {PLUS MINUS} -at {0 0}
    } $args]

    # Check arguments
    foreach key {-nx -ny} {
        set count [dict get $o $key]
        if {![string is integer -strict $count] || $count < 1} {
            error "$command: $key must be a whole number of units of at least 1, got '$count'"
        }
    }
    set nx [dict get $o -nx]
    set ny [dict get $o -ny]
    set name [dict get $o -name]
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        error "$command: -name must be a plain name, got '$name'"
    }
    set nets [dict get $o -nets]
    if {[llength $nets] != 2} {
        error "$command: -nets must name the top plate and the bottom plate, got '$nets'"
    }
    foreach net $nets {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            error "$command: -nets must hold plain net names, got '$net'"
        }
    }
    if {[lindex $nets 0] eq [lindex $nets 1]} {
        error "$command: -nets names the same net '[lindex $nets 0]' for both plates"
    }
    lassign [geom::offset $command [dict get $o -at]] ox oy

    # Rules in nm, areas in nm2
    set space [kit::nm MIM.b]
    set m5_enclosure [kit::nm MIM.c]
    set via_enclosure [kit::nm MIM.d]
    set tm1_enclosure [kit::nm TV1.d]
    set border [kit::nm vmim.border]
    set cut [kit::nm vmim.size]
    set area_min [expr {round([kit::rule MIM.f] * 1e6)}]
    set area_max [expr {round([kit::rule MIM.g] * 1e6)}]

    # Magic's border keeps the cuts inside the Vmim tile; the tile is
    # drawn further in only if that border falls short of MIM.d
    set inset [expr {max(0, $via_enclosure - $border)}]
    set width_min [expr {max([kit::nm MIM.a], $cut + 2 * ($border + $inset))}]
    set width_rule [expr {$width_min == [kit::nm MIM.a] ? "MIM.a" : "room for one Vmim cut"}]

    # Unit size
    set w [geom::grid_nm [dict get $o -w] "$command: -w"]
    set l [geom::grid_nm [dict get $o -l] "$command: -l"]
    foreach key {-w -l} size [list $w $l] {
        if {$size < $width_min} {
            error "$command: $key [dict get $o $key] um is under the kit's minimum MIM width [geom::um $width_min] um ($width_rule)"
        }
    }
    set area [expr {wide($w) * $l}]
    set size "-w [dict get $o -w] um by -l [dict get $o -l] um"
    if {$area < $area_min} {
        error "$command: $size is [format %g [expr {$area / 1e6}]] um2, under the kit's minimum MIM area [format %g [kit::rule MIM.f]] um2 (MIM.f)"
    }
    if {$area > $area_max} {
        error "$command: $size is [format %g [expr {$area / 1e6}]] um2, over the kit's maximum MIM area [format %g [kit::rule MIM.g]] um2 per device (MIM.g)"
    }

    # Plates reach past the units by the Metal5 enclosure, and the
    # TopMetal1 plate also by its enclosure of the nearest possible cut
    set margin [expr {max($m5_enclosure, $tm1_enclosure - $border - $inset)}]
    set width [expr {2 * $margin + $nx * $w + ($nx - 1) * $space}]
    set height [expr {2 * $margin + $ny * $l + ($ny - 1) * $space}]
    set plate [list 0 0 $width $height]

    # Units and their Vmim tiles
    set units {}
    set tiles {}
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            set x0 [expr {$margin + $i * ($w + $space)}]
            set y0 [expr {$margin + $j * ($l + $space)}]
            lappend units [list $x0 $y0 [expr {$x0 + $w}] [expr {$y0 + $l}]]
            lappend tiles [list [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
                [expr {$x0 + $w - $inset}] [expr {$y0 + $l - $inset}]]
        }
    }

    # List the plates first. Metal5 painted over a MIM would replace it,
    # since both lie in one Magic plane, and the GDS writes Metal5 under
    # every MIM anyway.
    set shapes [list [list metal5 {*}$plate] [list topmetal1 {*}$plate]]
    foreach box $units {
        lappend shapes [list mim {*}$box]
    }
    foreach box $tiles {
        lappend shapes [list vmim {*}$box]
    }

    # Strips of plate clear of the units, for labels
    set bottom_edge [list 0 0 $width $margin]
    set top_edge [list 0 [expr {$height - $margin}] $width $height]

    # Capacitance of the kit's cmim_core card, w and l in um
    set carea [kit::card cmim.carea]
    set cperim [kit::card cmim.cperim]
    set w_um [expr {$w / 1000.0}]
    set l_um [expr {$l / 1000.0}]
    set area_term [expr {$carea * $w_um * $l_um}]
    set perimeter_term [expr {2.0 * $cperim * ($w_um + $l_um)}]
    set unit [expr {$area_term + $perimeter_term}]
    set count [expr {$nx * $ny}]

    # Place at -at
    set shapes [geom::move $shapes $ox $oy]
    set units [lmap box $units {geom::move_box $box $ox $oy}]
    set plate [geom::move_box $plate $ox $oy]
    set bottom_edge [geom::move_box $bottom_edge $ox $oy]
    set top_edge [geom::move_box $top_edge $ox $oy]

    lassign $nets plus minus
    set line [format "X%s %s %s %s w=%su l=%su m=%d" $name $plus $minus [kit::device cmim] \
        [geom::spice $w] [geom::spice $l] $count]

    return [dict create \
        instance $line c [expr {$count * $unit}] c_unit $unit \
        c_terms [dict create area $area_term perimeter $perimeter_term] \
        w $w l $l nx $nx ny $ny units $units \
        shapes $shapes bbox [geom::bbox $shapes] \
        top $plate bottom $plate top_edge $top_edge bottom_edge $bottom_edge]
}

# Side in um of the square cmim plate of capacitance c (F), from the
# card's area and perimeter terms: carea a^2 + 4 cperim a = c
proc mandrel::mim_side {c} {
    set carea [kit::card cmim.carea]
    set cperim [kit::card cmim.cperim]
    if {![string is double -strict $c] || $c <= 0} {
        error "mim_side: capacitance must be a positive number, got '$c'"
    }
    expr {(-4 * $cperim + sqrt(16 * $cperim ** 2 + 4 * $carea * $c)) / (2 * $carea)}
}
