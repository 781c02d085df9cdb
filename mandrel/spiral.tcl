# Spiral inductors

namespace eval mandrel::coil {}

# A walk is a list of directed lines {kind c dx dy}: kind h is y = c, v is
# x = c, p is x + y = c and m is x - y = c; (dx, dy) is the direction of
# travel. The trace of width w follows the walk, and its outline is made
# of the lines offset to each side, so that every corner of a 45 degree
# outline falls on the drawing grid.

# Width of a diagonal trace or space as a step of x + y, rounded up to
# an even count of grid steps so that both edges fall on the grid
proc mandrel::coil::Diagonal {length} {
    variable root2
    set grid [mandrel::kit::nm grid]
    expr {int(ceil($length * $root2 / (2 * $grid) - 1e-9)) * 2 * $grid}
}

# Offset a line to the left of its direction by o (nm, negative to the right)
proc mandrel::coil::Offset {line o} {
    lassign $line kind c dx dy
    set step [expr {$o < 0 ? -[Diagonal [expr {-$o * 2}]] / 2 : [Diagonal [expr {$o * 2}]] / 2}]
    switch $kind {
        h {set c [expr {$c + $o * $dx}]}
        v {set c [expr {$c - $o * $dy}]}
        p {set c [expr {$c + $step * $dx}]}
        m {set c [expr {$c - $step * $dx}]}
    }
    list $kind $c $dx $dy
}

# Snap a diagonal line onto the grid; straight lines are already on it
proc mandrel::coil::Snap {line} {
    lassign $line kind c dx dy
    set grid [mandrel::kit::nm grid]
    list $kind [expr {int(round($c / double($grid))) * $grid}] $dx $dy
}

# Crossing point of two lines that are not parallel
proc mandrel::coil::Cross {a b} {
    set coefficients {h {0 1} v {1 0} p {1 1} m {1 -1}}
    lassign [dict get $coefficients [lindex $a 0]] a1 b1
    lassign [dict get $coefficients [lindex $b 0]] a2 b2
    set c1 [lindex $a 1]
    set c2 [lindex $b 1]
    set det [expr {$a1 * $b2 - $a2 * $b1}]
    if {$det == 0} {
        error "mandrel::coil: parallel lines $a and $b have no crossing"
    }
    list [expr {($c1 * $b2 - $c2 * $b1) / double($det)}] [expr {($a1 * $c2 - $a2 * $c1) / double($det)}]
}

# Whole nm of a crossing on grid lines
proc mandrel::coil::Whole {point} {
    lmap value $point {expr {int(round($value))}}
}

# Outline of a trace of width w along a walk, closed by a start and an
# end line across it
proc mandrel::coil::Outline {walk w start end} {
    set half [expr {$w / 2}]
    set left [lmap line $walk {Snap [Offset $line $half]}]
    set right [lmap line $walk {Snap [Offset $line [expr {-$half}]]}]
    set last [expr {[llength $walk] - 1}]

    set points [Whole [Cross $start [lindex $right 0]]]
    for {set i 0} {$i < $last} {incr i} {
        lappend points {*}[Whole [Cross [lindex $right $i] [lindex $right $i+1]]]
    }
    lappend points {*}[Whole [Cross [lindex $right $last] $end]]
    lappend points {*}[Whole [Cross [lindex $left $last] $end]]
    for {set i $last} {$i > 0} {incr i -1} {
        lappend points {*}[Whole [Cross [lindex $left $i] [lindex $left $i-1]]]
    }
    lappend points {*}[Whole [Cross [lindex $left 0] $start]]
    return $points
}

# Centre line of a walk in um, from the start line to the end line
proc mandrel::coil::Centre {walk start end} {
    set last [expr {[llength $walk] - 1}]
    set points [Cross $start [lindex $walk 0]]
    for {set i 0} {$i < $last} {incr i} {
        lappend points {*}[Cross [lindex $walk $i] [lindex $walk $i+1]]
    }
    lappend points {*}[Cross [lindex $walk $last] $end]
    lmap value $points {expr {$value / 1000.0}}
}

# Rectangle as a point list
proc mandrel::coil::Box {x0 y0 x1 y1} {
    list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1
}

# Regular octagon of apothem r around the origin, snapped to the grid
proc mandrel::coil::Octagon {r} {
    variable root2
    set grid [mandrel::kit::nm grid]
    set k [expr {int(round($r * $root2 / $grid)) * $grid}]
    set t [expr {$k - $r}]
    list $t -$r $r -$t $r $t $t $r -$t $r -$r $t -$r -$t -$t -$r
}

# Cuts along one side of a via array of kind TV1 or TV2: count and the
# offset of the first
proc mandrel::coil::Row {kind length} {
    set cut [mandrel::kit::nm $kind.a]
    set space [mandrel::kit::nm $kind.b]
    set enclosure [expr {max([mandrel::kit::nm $kind.c], [mandrel::kit::nm $kind.d])}]
    set count [expr {($length - 2 * $enclosure + $space) / ($cut + $space)}]
    if {$count < 1} {
        error "mandrel::coil: [mandrel::geom::um $length] um holds no $kind cut"
    }
    set span [expr {$count * $cut + ($count - 1) * $space}]
    set grid [mandrel::kit::nm grid]
    list $count [expr {int(($length - $span) / 2 / $grid) * $grid}]
}

# Array of TopVia2 cuts (or TopVia1 with kind TV1) centred in a rectangle
proc mandrel::coil::Vias {x0 y0 x1 y1 {kind TV2}} {
    set layer [dict get {TV1 topvia1 TV2 topvia2} $kind]
    set cut [mandrel::kit::nm $kind.a]
    set pitch [expr {$cut + [mandrel::kit::nm $kind.b]}]
    lassign [Row $kind [expr {$x1 - $x0}]] columns xfirst
    lassign [Row $kind [expr {$y1 - $y0}]] rows yfirst
    set cuts {}
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set vx [expr {$x0 + $xfirst + $i * $pitch}]
            set vy [expr {$y0 + $yfirst + $j * $pitch}]
            lappend cuts [list $layer [Box $vx $vy [expr {$vx + $cut}] [expr {$vy + $cut}]]]
        }
    }
    return $cuts
}

# Map a coil by x' = a x + b y + dx, y' = c x + d y + dy, with a to d
# each -1, 0 or 1 and the shift in nm
proc mandrel::coil::Map {coil a b c d dx dy} {
    set polygons [lmap polygon [dict get $coil polygons] {
        lassign $polygon key points
        set mapped {}
        foreach {x y} $points {
            lappend mapped [expr {$a * $x + $b * $y + $dx}] [expr {$c * $x + $d * $y + $dy}]
        }
        list $key $mapped
    }]
    set texts [lmap text [dict get $coil texts] {
        lassign $text key string x y
        list $key $string [expr {$a * $x + $b * $y + $dx}] [expr {$c * $x + $d * $y + $dy}]
    }]
    set centre {}
    foreach {x y} [dict get $coil centre] {
        lappend centre [expr {$a * $x + $b * $y + $dx / 1000.0}] [expr {$c * $x + $d * $y + $dy / 1000.0}]
    }
    foreach boxes {pins ports} {
        set $boxes [dict map {name box} [dict get $coil $boxes] {
            lassign $box key x0 y0 x1 y1
            set u0 [expr {$a * $x0 + $b * $y0 + $dx}]
            set v0 [expr {$c * $x0 + $d * $y0 + $dy}]
            set u1 [expr {$a * $x1 + $b * $y1 + $dx}]
            set v1 [expr {$c * $x1 + $d * $y1 + $dy}]
            list $key [expr {min($u0, $u1)}] [expr {min($v0, $v1)}] [expr {max($u0, $u1)}] [expr {max($v0, $v1)}]
        }]
    }
    set marker {}
    foreach {x y} [dict get $coil marker] {
        lappend marker [expr {$a * $x + $b * $y + $dx}] [expr {$c * $x + $d * $y + $dy}]
    }
    lassign [dict get $coil origin] x y
    dict replace $coil polygons $polygons texts $texts centre $centre pins $pins ports $ports marker $marker \
        origin [list [expr {$a * $x + $b * $y + $dx}] [expr {$c * $x + $d * $y + $dy}]]
}

# Check one size argument: a number on the given grid (nm), at least min
proc mandrel::coil::Size {command name value min step} {
    if {![string is double -strict $value]} {
        error "$command: $name must be a number, got '$value'"
    }
    set length [expr {round($value * 1000.0)}]
    if {abs($value * 1000.0 - $length) > 1e-6 || $length % $step != 0} {
        error "$command: $name $value um is off the [format %g [expr {$step / 1000.0}]] um grid"
    }
    if {$length < $min} {
        error "$command: $name $value um is under [format %g [expr {$min / 1000.0}]] um"
    }
    return $length
}

# Octagonal spiral on TopMetal2 with a TopMetal1 underpass. Both leads
# leave at the bottom: LA on TopMetal2 into the outer turn, LB on
# TopMetal1 from the inner end. Seen from above the winding runs
# counter-clockwise from LA (sense ccw) or clockwise (cw).
proc mandrel::spiral {args} {
    set command mandrel::spiral
    set o [geom::options $command {
        -w "\0required" -s "\0required" -dout "\0required" -turns "\0required"
        -sense ccw -name L1 -frequency 5.4e9
    } $args]

    set grid [kit::nm grid]
    set w [coil::Size $command -w [dict get $o -w] [kit::nm TM2.a] [expr {2 * $grid}]]
    set s [coil::Size $command -s [dict get $o -s] [kit::nm TM2.b] $grid]
    set dout [coil::Size $command -dout [dict get $o -dout] 1 [expr {2 * $grid}]]
    set lead [geom::nm $coil::lead lead]
    set margin [geom::nm $coil::margin margin]
    if {$w < [kit::nm TM1.a]} {
        error "$command: -w [dict get $o -w] um is under the TopMetal1 width [kit::rule TM1.a] um of the underpass"
    }
    set turns [dict get $o -turns]
    if {![string is integer -strict $turns] || $turns < 1} {
        error "$command: -turns must be a whole number of at least 1, got '$turns'"
    }
    set sense [dict get $o -sense]
    if {$sense ni {ccw cw}} {
        error "$command: -sense must be ccw or cw, got '$sense'"
    }
    set name [dict get $o -name]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "$command: -name must be a plain name, got '$name'"
    }
    set frequency [dict get $o -frequency]
    if {![string is double -strict $frequency] || $frequency <= 0} {
        error "$command: -frequency must be a positive number in Hz, got '$frequency'"
    }

    # Find the inner diameter across the flats
    set pitch [expr {$w + $s}]
    set din [expr {$dout - 2 * $turns * $w - 2 * ($turns - 1) * $s}]
    if {$din <= 0} {
        error "$command: -dout [dict get $o -dout] um closes up the inner diameter for $turns turns of [dict get $o -w] um at [dict get $o -s] um"
    }

    # Place the turns' centre lines, and the leads half a pitch each side of the axis
    set radius {}
    for {set k 0} {$k <= $turns} {incr k} {
        lappend radius [expr {($dout - $w) / 2 - $k * $pitch}]
    }
    set xa [expr {-$pitch / 2}]
    set xb [expr {$pitch / 2}]
    set half [expr {$w / 2}]
    if {[lindex $radius end] - $half <= 0} {
        error "$command: -dout [dict get $o -dout] um closes up the inner diameter: the inner end has no room for its via pad"
    }
    set bottom [expr {-$dout / 2 - $lead}]

    # Walk from LA through every turn to the inner end. The diagonals step
    # in by the rounded-up diagonal width and space, so that neither falls
    # under its rule.
    variable coil::root2
    set outer_diagonal [expr {int(floor(($dout / 2) * $coil::root2 / $grid)) * $grid}]
    set diagonal_pitch [expr {[coil::Diagonal $w] + [coil::Diagonal $s]}]
    set walk [list [list v $xa 0 1]]
    foreach r [lrange $radius 0 end-1] {
        set d [expr {$outer_diagonal - [coil::Diagonal $w] / 2 - [llength $walk] / 8 * $diagonal_pitch}]
        lappend walk [list h [expr {-$r}] 1 0] [list m $d 1 1] [list v $r 0 1] [list p $d -1 1] \
            [list h $r -1 0] [list m [expr {-$d}] -1 -1] [list v [expr {-$r}] 0 -1] [list p [expr {-$d}] 1 -1]
    }
    set inner [lindex $radius end]
    lappend walk [list h [expr {-$inner}] 1 0]

    # The leads go on past the marker's edge, where the ports are labelled:
    # inside the marker the deck takes both top metals as inductor core
    set stub [geom::nm $coil::stub stub]
    set start [list h [expr {$bottom - $stub}] 1 0]
    set end [list v [expr {$xb + $half}] 0 1]

    # The inner end must land left of its via pad and clear the last
    # turn's lower-right diagonal; the LA lead must clear the first
    # turn's lower-left diagonal
    set last [lindex $radius end-1]
    set landing [lindex [coil::Cross [lindex $walk end-1] [lindex $walk end]] 0]
    set reach [expr {($last - $half) * $coil::root2 - $inner - $half - $s * $coil::root2}]
    set outer [lindex $radius 0]
    set clear [expr {$s * $coil::root2 + $outer - ($outer + $half) * $coil::root2}]
    if {$landing > $xb - $half || $xb + $half > $reach} {
        error "$command: -dout [dict get $o -dout] um closes up the inner diameter: the inner end has no room for its via pad"
    }
    if {$xa - $half < $clear} {
        error "$command: -dout [dict get $o -dout] um is too small for the leads"
    }

    # Draw the marker: an octagon around the coil and a tab down to the pins
    set apothem [expr {$dout / 2 + $margin}]
    set octagon [coil::Octagon $apothem]
    set tab0 [expr {$xa - $half - $margin}]
    set tab1 [expr {$xb + $half + $margin}]
    if {$tab1 > [lindex $octagon 0] - $margin} {
        error "$command: -dout [dict get $o -dout] um is too small for the leads"
    }
    set marker [concat [list $tab0 $bottom $tab1 $bottom $tab1 -$apothem] $octagon [list $tab0 -$apothem]]

    # Split the winding on the left side of every inner turn and bridge
    # each cut on TopMetal1, so that every turn is one piece of TopMetal2:
    # the kit's deck counts the turns by those pieces and takes the inner
    # diameter from that count
    set overlap [geom::nm [coil::overlap] overlap]
    set span [expr {$s / 2 + $overlap}]
    set polygons {}
    set first 0
    set from $start
    for {set k 1} {$k < $turns} {incr k} {
        set side [expr {8 * $k + 7}]
        set r [lindex $radius $k]
        set straight [expr {int(($r - $half) * ($coil::root2 - 1))}]
        if {$straight < $span + $s} {
            error "$command: -dout [dict get $o -dout] um closes up the inner diameter: turn [expr {$k + 1}] has no room for its TopMetal1 bridge"
        }
        lappend polygons [list topmetal2 [coil::Outline [lrange $walk $first $side] $w $from [list h [expr {$s / 2}] -1 0]]]
        lappend polygons [list topmetal1 [coil::Box [expr {-$r - $half}] -$span [expr {-$r + $half}] $span]]
        lappend polygons {*}[coil::Vias [expr {-$r - $half}] [expr {$s / 2}] [expr {-$r + $half}] $span]
        lappend polygons {*}[coil::Vias [expr {-$r - $half}] -$span [expr {-$r + $half}] [expr {-$s / 2}]]
        set first $side
        set from [list h [expr {-$s / 2}] 1 0]
    }
    lappend polygons [list topmetal2 [coil::Outline [lrange $walk $first end] $w $from $end]]

    # Run the underpass from the inner end to LB
    set pad [list [expr {$xb - $half}] [expr {-$inner - $half}] [expr {$xb + $half}] [expr {-$inner + $half}]]
    lappend polygons \
        [list topmetal1 [coil::Box [expr {$xb - $half}] [expr {$bottom - $stub}] [expr {$xb + $half}] [lindex $pad 3]]] \
        {*}[coil::Vias {*}$pad] \
        [list ind $marker]
    set height [expr {min($w, $lead)}]
    set pins [dict create \
        LA [list topmetal2 [expr {$xa - $half}] $bottom [expr {$xa + $half}] [expr {$bottom + $height}]] \
        LB [list topmetal1 [expr {$xb - $half}] $bottom [expr {$xb + $half}] [expr {$bottom + $height}]]]
    set texts [list [list text inductor2 0 [lindex $radius 0]]]
    set ports {}
    dict for {pin shape} $pins {
        lassign $shape key x0 y0 x1 y1
        dict set ports $pin [list $key $x0 [expr {$y0 - $stub}] $x1 $y0]
        lappend polygons [list ind.pin [coil::Box $x0 $y0 $x1 $y1]] \
            [list $key.pin [coil::Box $x0 [expr {$y0 - $stub}] $x1 $y0]]
        lappend texts [list ind.text $pin [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]] \
            [list $key.text $pin [expr {($x0 + $x1) / 2}] [expr {$y0 - $stub / 2}]]
    }

    # Walk the centre line from LA to LB in um, the underpass last
    set centre [coil::Centre $walk [list h $bottom 1 0] [list v $xb 0 1]]
    lappend centre [expr {$xb / 1000.0}] [expr {$bottom / 1000.0}]

    # Keep the drawn length from LA to the inner end for the model's check
    set coil [dict create name $name w $w s $s dout $dout din $din turns $turns sense ccw \
        frequency $frequency polygons $polygons texts $texts pins $pins ports $ports \
        names {LA LA LB LB} centre $centre origin {0 0} marker $marker \
        drawn [coil::Length [lrange $centre 0 end-2]]]
    if {$sense eq "cw"} {
        set coil [coil::Map $coil -1 0 0 1 0 0]
        dict set coil sense cw
    }
    dict merge $coil [coil::model $coil]
}

# Length of a polyline in um
proc mandrel::coil::Length {points} {
    set total 0.0
    for {set i 2} {$i < [llength $points]} {incr i 2} {
        set dx [expr {[lindex $points $i] - [lindex $points $i-2]}]
        set dy [expr {[lindex $points $i+1] - [lindex $points $i-1]}]
        set total [expr {$total + hypot($dx, $dy)}]
    }
    return $total
}

# Spiral of inductance -l (H) at width -w and space -s: for each count of
# turns the outer diameter is bisected on the grid, and the spiral with the
# least series resistance is kept
proc mandrel::spiral_for {args} {
    set command mandrel::spiral_for
    set o [geom::options $command {
        -l "\0required" -w "\0required" -s "\0required" -turns {1 2 3 4 5 6 7 8}
        -dmax 500.0 -sense ccw -name L1 -frequency 5.4e9
    } $args]
    set target [dict get $o -l]
    if {![string is double -strict $target] || $target <= 0} {
        error "$command: -l must be a positive inductance in H, got '$target'"
    }
    set dmax [dict get $o -dmax]
    if {![string is double -strict $dmax] || $dmax <= 0} {
        error "$command: -dmax must be a positive diameter in um, got '$dmax'"
    }
    set common [list -w [dict get $o -w] -s [dict get $o -s] -sense [dict get $o -sense] \
        -name [dict get $o -name] -frequency [dict get $o -frequency]]

    set best ""
    foreach turns [dict get $o -turns] {
        # Bisect in steps of 0.01 um; the inductance grows with the diameter
        set span [expr {2 * $turns * [dict get $o -w] + 2 * ($turns - 1) * [dict get $o -s]}]
        set lo [expr {int(ceil($span * 100)) + 1}]
        set hi [expr {int(floor($dmax * 100))}]
        if {$lo > $hi} {
            continue
        }
        set inductance [list apply {{turns span steps} {
            set dout [expr {$steps / 100.0}]
            mandrel::coil::mohan $turns [expr {$dout * 1e-6}] [expr {($dout - $span) * 1e-6}]
        }} $turns $span]
        if {[{*}$inductance $hi] < $target} {
            continue
        }
        while {$hi - $lo > 1} {
            set mid [expr {($lo + $hi) / 2}]
            if {[{*}$inductance $mid] < $target} {
                set lo $mid
            } else {
                set hi $mid
            }
        }
        set steps [expr {abs([{*}$inductance $lo] - $target) < abs([{*}$inductance $hi] - $target) ? $lo : $hi}]
        if {[catch {mandrel::spiral {*}$common -turns $turns -dout [format %.2f [expr {$steps / 100.0}]]} coil]} {
            continue
        }
        if {$best eq "" || [dict get $coil r] < [dict get $best r]} {
            set best $coil
        }
    }
    if {$best eq ""} {
        error "$command: no spiral of [dict get $o -w] um at [dict get $o -s] um under [dict get $o -dmax] um gives [format %.4g [expr {$target * 1e9}]] nH"
    }
    return $best
}

# Bounding box of point-list polygons, in nm
proc mandrel::coil::extent {polygons} {
    set xs {}
    set ys {}
    foreach polygon $polygons {
        foreach {x y} [lindex $polygon 1] {
            lappend xs $x
            lappend ys $y
        }
    }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}
