# Transformers

namespace eval mandrel::coil {}

# Signed mutual inductance and coupling of two placed coils, each walked
# from its LA to its LB, with three filaments across each trace
proc mandrel::coil::coupling {a b} {
    set m [mandrel::mutual::neumann [dict get $a centre] [dict get $b centre] \
        -width1 [expr {[dict get $a w] / 1000.0}] -width2 [expr {[dict get $b w] / 1000.0}] -filaments 3]
    list $m [expr {$m / sqrt([dict get $a l] * [dict get $b l])}]
}

# Rename the metal port labels of a coil, keeping the LA and LB texts on
# the IND layer that the kit's deck looks for
proc mandrel::coil::Ports {coil names} {
    set texts [lmap text [dict get $coil texts] {
        lassign $text key string x y
        if {[string match *.text $key] && $key ne "ind.text" && [dict exists $names $string]} {
            set string [dict get $names $string]
        }
        list $key $string $x $y
    }]
    dict replace $coil texts $texts names $names
}

# Marker of the outer coil of a concentric pair: its own marker with an
# octagonal hole of apothem hole, joined to the outside by a slit from the
# right end of the bottom flats
proc mandrel::coil::Ring {marker hole} {
    set inner [Octagon $hole]
    set cw [lrange $inner 0 1]
    for {set i [expr {[llength $inner] - 2}]} {$i > 0} {incr i -2} {
        lappend cw {*}[lrange $inner $i $i+1]
    }
    lappend cw {*}[lrange $inner 0 1]
    concat [lrange $marker 0 7] $cw [lrange $marker 6 end]
}

# Leads of the inner coil of a concentric pair, which leaves at the top:
# from its pins down to Metal5 outside both markers, then up under the
# outer coil to Metal5 pins beyond it
proc mandrel::coil::Drop {coil top reach} {
    set w [dict get $coil w]
    set stub [mandrel::geom::nm $mandrel::coil::stub stub]
    set polygons {}
    set texts {}
    set ports {}
    dict for {pin shape} [dict get $coil pins] {
        lassign $shape key x0 y0 x1 y1
        # Drop to Metal5 just past the stub and run the lead out
        set d0 [expr {$y1 + $stub}]
        set d1 [expr {$d0 + $w}]
        if {$key eq "topmetal2"} {
            lappend polygons [list topmetal2 [Box $x0 $y1 $x1 $d1]] \
                {*}[Vias $x0 $d0 $x1 $d1]
        }
        lappend polygons [list topmetal1 [Box $x0 [expr {$key eq "topmetal1" ? $y1 : $d0}] $x1 $d1]] \
            {*}[Vias $x0 $d0 $x1 $d1 TV1] \
            [list metal5 [Box $x0 $d0 $x1 $reach]]
        set name [dict get $coil names $pin]
        lappend polygons [list metal5.pin [Box $x0 [expr {$reach - $w}] $x1 $reach]]
        lappend texts [list metal5.text $name [expr {($x0 + $x1) / 2}] [expr {$reach - $w / 2}]]
        dict set ports $pin [list metal5 $x0 [expr {$reach - $w}] $x1 $reach]
        if {$d1 > $top} {
            error "mandrel::transformer: the inner coil's leads need [mandrel::geom::um [expr {$d1 - $top}]] um more room inside the outer coil"
        }
    }
    # Move the inner coil's port labels to its Metal5 ends
    set kept [lmap text [dict get $coil texts] {
        expr {[string match *.text [lindex $text 0]] && [lindex $text 0] ne "ind.text" ? [continue] : $text}
    }]
    dict replace $coil polygons [concat [dict get $coil polygons] $polygons] \
        texts [concat $kept $texts] ports $ports
}

# Two spirals, each its own inductor2 for the kit's deck: side by side
# (-form side, -gap between the outer flats), side by side with the second
# shifted up by -dy (-form offset), or the second inside the first
# (-form concentric, turned upside down so that its leads leave at the
# top and cross under the first on Metal5). -primary and -secondary take
# the options of mandrel::spiral. The metal ports are named LA1 LB1 and
# LA2 LB2.
proc mandrel::transformer {args} {
    set command mandrel::transformer
    set o [geom::options $command {
        -primary "\0required" -secondary "\0required" -form side -gap 10.0 -dy 0.0
    } $args]
    set form [dict get $o -form]
    if {$form ni {side offset concentric}} {
        error "$command: -form must be side, offset or concentric, got '$form'"
    }
    foreach option {-primary -secondary} {
        if {[catch {llength [dict get $o $option]} count] || $count % 2} {
            error "$command: $option must be a list of mandrel::spiral options, got '[dict get $o $option]'"
        }
        if {[dict exists [dict get $o $option] -name]} {
            error "$command: $option names its coil itself; leave -name out"
        }
    }
    set a [spiral {*}[dict get $o -primary] -name L1]
    set b [spiral {*}[dict get $o -secondary] -name L2]
    set a [coil::Ports $a {LA LA1 LB LB1}]
    set b [coil::Ports $b {LA LA2 LB LB2}]
    set margin [geom::nm $coil::margin margin]
    set space [kit::nm TM2.b]

    if {$form in {side offset}} {
        set gap [coil::Size $command -gap [dict get $o -gap] [expr {2 * $margin + $space}] [kit::nm grid]]
        set dy 0
        if {$form eq "offset"} {
            set dy [geom::grid_nm [dict get $o -dy] "$command: -dy"]
        }
        set dx [expr {[dict get $a dout] / 2 + $gap + [dict get $b dout] / 2}]
        set b [coil::Map $b 1 0 0 1 $dx $dy]
        set markers [list [list ind [dict get $a marker]] [list ind [dict get $b marker]]]
    } else {
        # The outer coil's marker is a ring that leaves the inner coil's
        # marker and the drops of its leads outside: the deck merges
        # touching markers into one device
        set gap [expr {([dict get $a din] - [dict get $b dout]) / 2}]
        set hole [expr {[dict get $a din] / 2 - [dict get $a w] - [dict get $a s] - $margin}]
        if {[dict get $b dout] / 2 + $margin + $space > $hole} {
            error "$command: the secondary of [geom::um [dict get $b dout]] um does not fit inside the primary's inner diameter of [geom::um [dict get $a din]] um"
        }
        set b [coil::Map $b -1 0 0 -1 0 0]
        set reach [expr {[dict get $a dout] / 2 + $margin + $space + [dict get $b w]}]
        set b [coil::Drop $b [expr {$hole - $space}] $reach]
        set markers [list [list ind [coil::Ring [dict get $a marker] $hole]] [list ind [dict get $b marker]]]
    }

    # Collect both coils' shapes, with the markers drawn here
    set polygons {}
    foreach coil [list $a $b] {
        foreach polygon [dict get $coil polygons] {
            if {[lindex $polygon 0] ne "ind"} {
                lappend polygons $polygon
            }
        }
    }
    lappend polygons {*}$markers
    lassign [coil::coupling $a $b] m k
    dict create form $form gap $gap primary $a secondary $b m $m k $k \
        polygons $polygons texts [concat [dict get $a texts] [dict get $b texts]]
}

# Transformer whose coupling is -k: the secondary's winding is chosen for
# the sign and the gap is bisected on the grid for the size, which falls
# as the gap grows. A concentric pair has no gap to set. Its -secondary
# takes the options of mandrel::spiral_for without -w, with one count of
# -turns, and the secondary's width is bisected instead.
proc mandrel::transformer_for {args} {
    set command mandrel::transformer_for
    set o [geom::options $command {
        -k "\0required" -primary "\0required" -secondary "\0required" -form side -dy 0.0 -gmax 400.0
    } $args]
    set target [dict get $o -k]
    if {![string is double -strict $target] || $target == 0 || abs($target) >= 1} {
        error "$command: -k must be a number between -1 and 1 other than 0, got '$target'"
    }
    set form [dict get $o -form]
    if {$form ni {side offset concentric}} {
        error "$command: -form must be side, offset or concentric, got '$form'"
    }
    if {$form eq "concentric"} {
        foreach {key value} $args {
            if {$key in {-dy -gmax}} {
                error "$command: $key applies to side and offset pairs, not to a concentric one"
            }
        }
        return [coil::ConcentricFor $command $o]
    }
    set gmax [dict get $o -gmax]
    if {![string is double -strict $gmax] || $gmax <= 0} {
        error "$command: -gmax must be a positive gap in um, got '$gmax'"
    }
    set secondary [dict get $o -secondary]
    if {[dict exists $secondary -sense]} {
        error "$command: -secondary takes its sense from the sign of -k; leave -sense out"
    }
    set primary_sense [expr {[dict exists [dict get $o -primary] -sense] ? [dict get [dict get $o -primary] -sense] : "ccw"}]

    set margin [geom::nm $mandrel::coil::margin margin]
    set lo [expr {(2 * $margin + [kit::nm TM2.b]) / 10}]
    set hi [expr {int(floor($gmax * 100))}]
    set build [list apply {{o sense steps} {
        mandrel::transformer -primary [dict get $o -primary] \
            -secondary [concat [dict get $o -secondary] [list -sense $sense]] \
            -form [dict get $o -form] -dy [dict get $o -dy] -gap [format %.2f [expr {$steps / 100.0}]]
    }} $o]

    # Choose the secondary's winding for the sign
    set sense $primary_sense
    set near [{*}$build $sense $lo]
    if {[dict get $near k] * $target < 0} {
        set sense [dict get {ccw cw cw ccw} $sense]
        set near [{*}$build $sense $lo]
    }
    if {abs([dict get $near k]) < abs($target)} {
        error "$command: k [format %.4g [dict get $near k]] at the least gap is weaker than $target"
    }
    set far [{*}$build $sense $hi]
    if {abs([dict get $far k]) > abs($target)} {
        error "$command: k [format %.4g [dict get $far k]] at a gap of $gmax um is still stronger than $target"
    }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {abs([dict get [{*}$build $sense $mid] k]) > abs($target)} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    set low [{*}$build $sense $lo]
    set high [{*}$build $sense $hi]
    expr {abs([dict get $low k] - $target) < abs([dict get $high k] - $target) ? $low : $high}
}

# Concentric pair for transformer_for: the width of the secondary is
# bisected on the grid from the TopMetal2 minimum, and spiral_for sets its
# outer diameter for the inductance at each width. The coupling grows with
# the width because the diameter does, until the secondary no longer fits.
proc mandrel::coil::ConcentricFor {command o} {
    set target [dict get $o -k]
    set secondary [dict get $o -secondary]
    if {[catch {llength $secondary} count] || $count % 2} {
        error "$command: -secondary must be a list of mandrel::spiral_for options, got '$secondary'"
    }
    foreach {option reason} {
        -w "the width of a concentric secondary is searched"
        -sense "-secondary takes its sense from the sign of -k"
        -name "-secondary names its coil itself"
    } {
        if {[dict exists $secondary $option]} {
            error "$command: $reason; leave $option out"
        }
    }
    if {![dict exists $secondary -turns] || ![string is integer -strict [dict get $secondary -turns]]} {
        error "$command: -secondary of a concentric pair needs one whole -turns count, got '$secondary'"
    }
    set primary [dict get $o -primary]
    if {[catch {llength $primary} count] || $count % 2} {
        error "$command: -primary must be a list of mandrel::spiral options, got '$primary'"
    }
    set primary_sense [expr {[dict exists $primary -sense] ? [dict get $primary -sense] : "ccw"}]

    # Bound the width in steps of two grid points, which keep the trace's
    # edges on the grid: a secondary as wide as the primary's inner
    # diameter over twice its turns cannot fit inside it
    set step [expr {2 * [mandrel::kit::nm grid]}]
    set lo [expr {int(ceil([mandrel::kit::nm TM2.a] / double($step)))}]
    set din [dict get [mandrel::spiral {*}$primary] din]
    set hi [expr {int(ceil($din / (2.0 * [dict get $secondary -turns] * $step)))}]
    set build [list apply {{o step steps sense} {
        set coil [mandrel::spiral_for {*}[dict get $o -secondary] -w [mandrel::geom::um [expr {$steps * $step}]] -sense $sense]
        mandrel::transformer -form concentric -primary [dict get $o -primary] -secondary [list \
            -w [mandrel::geom::um [dict get $coil w]] -s [mandrel::geom::um [dict get $coil s]] \
            -dout [mandrel::geom::um [dict get $coil dout]] -turns [dict get $coil turns] \
            -sense $sense -frequency [dict get $coil frequency]]
    }} $o $step]

    # Choose the secondary's winding for the sign
    set sense $primary_sense
    set low [{*}$build $lo $sense]
    if {[dict get $low k] * $target < 0} {
        set sense [dict get {ccw cw cw ccw} $sense]
        set low [{*}$build $lo $sense]
    }
    if {abs([dict get $low k]) > abs($target)} {
        error "$command: k [format %.4g [dict get $low k]] at the least width of [mandrel::geom::um [expr {$lo * $step}]] um is still stronger than $target"
    }

    # Bisect the width. A width that cannot be built counts as too wide:
    # the first build has already checked the options.
    set high ""
    set reason "the secondary is as wide as the primary's inner diameter allows"
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[catch {{*}$build $mid $sense} pair]} {
            set hi $mid
            set high ""
            set reason $pair
        } elseif {abs([dict get $pair k]) > abs($target)} {
            set hi $mid
            set high $pair
        } else {
            set lo $mid
            set low $pair
        }
    }
    if {$high eq ""} {
        if {abs([dict get $low k]) < abs($target)} {
            error "$command: k [format %.4g [dict get $low k]] of the widest secondary that fits, [mandrel::geom::um [expr {$lo * $step}]] um, is weaker than $target (at [mandrel::geom::um [expr {$hi * $step}]] um: $reason)"
        }
        return $low
    }
    expr {abs([dict get $low k] - $target) < abs([dict get $high k] - $target) ? $low : $high}
}
