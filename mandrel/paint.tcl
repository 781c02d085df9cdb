# Painting into Magic

namespace eval mandrel {}

proc mandrel::InMagic {} {
    expr {[info commands ::magic::paint] ne ""}
}

proc mandrel::Box {x0 y0 x1 y1} {
    ::magic::box values [geom::um $x0]um [geom::um $y0]um [geom::um $x1]um [geom::um $y1]um
}

# Paint a shape list into the edit cell
proc mandrel::paint {shapes} {
    if {![InMagic]} {
        error "mandrel::paint: needs Magic (magic -dnull -noconsole)"
    }
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        Box $x0 $y0 $x1 $y1
        ::magic::paint [kit::layer $layer]
    }
}

# Label a port on a drawn shape
proc mandrel::pin {name shape} {
    if {![InMagic]} {
        error "mandrel::pin: needs Magic (magic -dnull -noconsole)"
    }
    lassign $shape layer x0 y0 x1 y1
    Box $x0 $y0 $x1 $y1
    ::magic::label $name center [kit::layer $layer]
    ::magic::port make
}

# Set the mask hints of the edit cell, boxes of GDS layers that Magic has
# no type for; Magic writes them on the layer of that name
proc mandrel::hints {hints} {
    if {![InMagic]} {
        error "mandrel::hints: needs Magic (magic -dnull -noconsole)"
    }
    dict for {layer boxes} $hints {
        set values {}
        foreach box $boxes {
            foreach value $box {
                lappend values [geom::um $value]
            }
        }
        ::magic::property MASKHINTS_[string toupper $layer] $values
    }
}
