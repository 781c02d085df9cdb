# Geometry helpers

namespace eval mandrel::geom {}

# Convert um to integer nm, refusing values off the 1 nm grid
proc mandrel::geom::nm {value what} {
    if {![string is double -strict $value]} {
        error "$what must be a number, got '$value'"
    }
    set scaled [expr {$value * 1000.0}]
    set whole [expr {round($scaled)}]
    if {abs($scaled - $whole) > 1e-6} {
        error "$what $value um is off the 1 nm grid"
    }
    return $whole
}

# Convert an argument in um to nm on the kit's drawing grid
proc mandrel::geom::grid_nm {value what} {
    set length [nm $value $what]
    set grid [mandrel::kit::nm grid]
    if {$length % $grid != 0} {
        error "$what $value um is off the kit's [format %g [mandrel::kit::rule grid]] um drawing grid"
    }
    return $length
}

# Offset -at of a generator as x and y in nm on the drawing grid
proc mandrel::geom::offset {command at} {
    if {[llength $at] != 2} {
        error "$command: -at must be an x y pair in um, got '$at'"
    }
    list [grid_nm [lindex $at 0] "$command: -at x"] [grid_nm [lindex $at 1] "$command: -at y"]
}

# Round down or up to the drawing grid
proc mandrel::geom::floor_grid {length} {
    set grid [mandrel::kit::nm grid]
    return [expr {int(floor(double($length) / $grid)) * $grid}]
}

proc mandrel::geom::ceil_grid {length} {
    set grid [mandrel::kit::nm grid]
    return [expr {int(ceil(double($length) / $grid)) * $grid}]
}

# Length in nm as a SPICE number of um
proc mandrel::geom::spice {length} {
    return [format %g [expr {$length / 1000.0}]]
}

proc mandrel::geom::um {length} {
    return [format %.3f [expr {$length / 1000.0}]]
}

# Bounding box of a shape list
proc mandrel::geom::bbox {shapes} {
    set box {}
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        if {$box eq {}} {
            set box [list $x0 $y0 $x1 $y1]
            continue
        }
        lassign $box bx0 by0 bx1 by1
        set box [list [expr {min($bx0, $x0)}] [expr {min($by0, $y0)}] \
                      [expr {max($bx1, $x1)}] [expr {max($by1, $y1)}]]
    }
    return $box
}

proc mandrel::geom::move {shapes dx dy} {
    lmap shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        list $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
    }
}

proc mandrel::geom::move_box {box dx dy} {
    lassign $box x0 y0 x1 y1
    list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
}

# Parse -option value pairs against a dict of defaults
proc mandrel::geom::options {command defaults arguments} {
    if {[llength $arguments] % 2 != 0} {
        error "$command: options come in pairs, got '$arguments'"
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "$command: unknown option $key (known: [join [dict keys $defaults] {, }])"
        }
        dict set options $key $value
    }
    dict for {key value} $options {
        if {$value eq "\0required"} {
            error "$command: $key is required"
        }
    }
    return $options
}
