# Vertical PNP

namespace eval mandrel {}

# A pnpMPA as the kit's LVS deck reads one: a p+ emitter in an NWell over
# nBuLay, an n+ base ring in the same well, and a substrate ring around
# the well as collector. The emitter is given as width and length, or as
# the area and perimeter of a netlist.
proc mandrel::pnp {args} {
    set me mandrel::pnp
    set o [geom::options $me {
        -w "" -l "" -a "" -p "" -name Q1 -nets {C B E} -at {0 0}
    } $args]

    # Check arguments
    set nets [dict get $o -nets]
    if {[llength $nets] != 3} {
        error "$me: -nets must name collector, base and emitter, got '$nets'"
    }
    foreach net $nets {
        if {![PlainName $net]} {
            error "$me: -nets must hold plain net names, got '$net'"
        }
    }
    set name [dict get $o -name]
    if {![PlainName $name]} {
        error "$me: -name must be a plain name, got '$name'"
    }
    set by_sides [expr {[dict get $o -w] ne "" || [dict get $o -l] ne ""}]
    set by_area [expr {[dict get $o -a] ne "" || [dict get $o -p] ne ""}]
    if {$by_sides == $by_area} {
        error "$me: give the emitter as -w and -l or as -a and -p, not [expr {$by_sides ? "both" : "neither"}]"
    }
    if {$by_area} {
        lassign [EmitterSides $me [dict get $o -a] [dict get $o -p]] w l
    } else {
        foreach key {-w -l} {
            if {[dict get $o $key] eq ""} {
                error "$me: $key is required with [expr {$key eq "-w" ? "-l" : "-w"}]"
            }
        }
        set w [geom::grid_nm [dict get $o -w] "$me: -w"]
        set l [geom::grid_nm [dict get $o -l] "$me: -l"]
    }
    lassign [geom::offset $me [dict get $o -at]] ox oy

    # Rules in nm
    set cont [kit::nm Cnt.a]
    set array_space [kit::nm Cnt.b1]
    set act_cont [kit::nm Cnt.c]
    set m1_end [kit::nm M1.c1]
    set buried [kit::nm pnp.buried]

    # The emitter must hold one contact
    set side_min [expr {$cont + 2 * $act_cont}]
    foreach {key side} [list -w $w -l $l] {
        if {$side < $side_min} {
            error "$me: emitter $key [geom::um $side] um is under the [geom::um $side_min] um that holds one contact"
        }
    }

    # Emitter at -at: p+ Activ with a contact array at the array space
    set active [list $ox $oy [expr {$ox + $w}] [expr {$oy + $l}]]
    set shapes [list [list diff.pmos {*}$active]]
    foreach x [Spread [expr {$ox + $act_cont}] [expr {$ox + $w - $act_cont - $cont}] $cont $array_space] {
        foreach y [Spread [expr {$oy + $act_cont}] [expr {$oy + $l - $act_cont - $cont}] $cont $array_space] {
            lappend shapes [list dcont.pmos $x $y [expr {$x + $cont}] [expr {$y + $cont}]]
        }
    }
    set inset [expr {$act_cont - $m1_end}]
    set emitter [list [expr {$ox + $inset}] [expr {$oy + $inset}] [expr {$ox + $w - $inset}] [expr {$oy + $l - $inset}]]
    lappend shapes [list metal1 {*}$emitter]

    # Base ring of n+ Activ. The emitter's pSD reaches pSD.c beyond it and
    # must keep pSD.d1 from the ring; the wide emitter Metal1 keeps M1.e.
    set base_gap [expr {max([kit::nm Act.b], [kit::nm pSD.c] + [kit::nm pSD.d1], [kit::nm M1.e] - $inset)}]
    set base [ring -kind well -around $active -gap [geom::um $base_gap] -net [lindex $nets 1]]
    lappend shapes {*}[lsearch -all -inline -not -index 0 [dict get $base shapes] nwell]

    # Well over the whole base ring, whose nBuLay Magic draws pnp.buried
    # inside it, so that the ring lies in nBuLay too
    set margin [expr {max([kit::nm NW.e], $buried)}]
    lassign [dict get $base outer] bx0 by0 bx1 by1
    set well [list [expr {$bx0 - $margin}] [expr {$by0 - $margin}] [expr {$bx1 + $margin}] [expr {$by1 + $margin}]]
    lassign $well wx0 wy0 wx1 wy1
    set buried_side [expr {min($wx1 - $wx0, $wy1 - $wy0) - 2 * $buried}]
    if {$buried_side < [kit::nm NBL.a]} {
        error "$me: the nBuLay is [geom::um $buried_side] um wide, under NBL.a [geom::um [kit::nm NBL.a]] um"
    }
    set shapes [linsert $shapes 0 [list well.pnp {*}$well]]

    # Collector ring in the substrate, NW.f from the well and NBL.f from
    # the nBuLay
    set collector_gap [expr {max([kit::nm NW.f], [kit::nm NBL.f] - $buried)}]
    set collector [ring -kind sub -around $well -gap [geom::um $collector_gap] -net [lindex $nets 0]]
    lappend shapes {*}[dict get $collector shapes]

    # Area in um2 and perimeter in um, as the netlist gives them
    set area [expr {$w * $l / 1e6}]
    set perimeter [expr {2.0 * ($w + $l) / 1000}]
    lassign $nets c b e
    set line [format "X%s %s %s %s %s a=%gp p=%gu" $name $c $b $e [kit::device pnp] $area $perimeter]
    return [dict create instance $line a $area p $perimeter w $w l $l \
        shapes $shapes bbox [geom::bbox $shapes] emitter $emitter well $well base $base collector $collector]
}

# Emitter sides in nm from an area in um2 and a perimeter in um, the
# longer side as width
proc mandrel::EmitterSides {me area perimeter} {
    foreach {key value} [list -a $area -p $perimeter] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$me: $key must be a positive number, got '$value'"
        }
    }
    set half [expr {$perimeter / 2.0}]
    set discriminant [expr {$half * $half - 4.0 * $area}]
    if {$discriminant < -1e-9} {
        error "$me: no rectangle has area $area um2 and perimeter $perimeter um"
    }
    set root [expr {sqrt(max($discriminant, 0.0))}]
    set sides {}
    foreach {key side} [list width [expr {($half + $root) / 2}] length [expr {($half - $root) / 2}]] {
        lappend sides [geom::grid_nm [format %.3f $side] "$me: emitter $key from -a and -p,"]
    }
    return $sides
}
