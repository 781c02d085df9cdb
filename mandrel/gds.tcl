# GDSII writer

namespace eval mandrel::gds {}

# One record: length, type, data type, then the data
proc mandrel::gds::Record {type kind {data ""}} {
    set length [expr {4 + [string length $data]}]
    binary format SccA* $length $type $kind $data
}

proc mandrel::gds::Shorts {args} {
    binary format S* $args
}

proc mandrel::gds::Text {value} {
    if {[string length $value] % 2} {
        append value \0
    }
    return $value
}

# Eight-byte real in the excess-64, base-16 form of GDSII
proc mandrel::gds::Real {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0 ? 1 : 0}]
    set value [expr {abs($value)}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * 2.0 ** 56))}]
    binary format W [expr {($sign << 63) | ($exponent << 56) | $mantissa}]
}

# Layer and data type from a kit entry such as 134/0
proc mandrel::gds::Pair {key} {
    split [mandrel::kit::gds $key] /
}

# Write one flat cell: polygons {key {x y ...}} and texts {key string x y},
# coordinates in nm
proc mandrel::gds::write {path cell polygons texts} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        error "mandrel::gds::write: cell name '$cell' is not a plain name"
    }
    set date [Shorts 2000 1 1 0 0 0 2000 1 1 0 0 0]
    set out [Record 0x00 0x02 [Shorts 600]]
    append out [Record 0x01 0x02 $date]
    append out [Record 0x02 0x06 [Text mandrel]]
    append out [Record 0x03 0x05 "[Real 1e-3][Real 1e-9]"]
    append out [Record 0x05 0x02 $date]
    append out [Record 0x06 0x06 [Text $cell]]

    foreach polygon $polygons {
        lassign $polygon key points
        if {[llength $points] < 6 || [llength $points] % 2} {
            error "mandrel::gds::write: polygon on $key has [llength $points] coordinates"
        }
        foreach value $points {
            if {![string is integer -strict $value]} {
                error "mandrel::gds::write: polygon on $key has a coordinate '$value' off the 1 nm grid"
            }
        }
        lassign [Pair $key] layer datatype
        append out [Record 0x08 0x00]
        append out [Record 0x0D 0x02 [Shorts $layer]]
        append out [Record 0x0E 0x02 [Shorts $datatype]]
        append out [Record 0x10 0x03 [binary format I* [concat $points [lrange $points 0 1]]]]
        append out [Record 0x11 0x00]
    }
    foreach text $texts {
        lassign $text key string x y
        lassign [Pair $key] layer texttype
        append out [Record 0x0C 0x00]
        append out [Record 0x0D 0x02 [Shorts $layer]]
        append out [Record 0x16 0x02 [Shorts $texttype]]
        append out [Record 0x10 0x03 [binary format I2 [list $x $y]]]
        append out [Record 0x19 0x06 [Text $string]]
        append out [Record 0x11 0x00]
    }

    append out [Record 0x07 0x00]
    append out [Record 0x04 0x00]
    file mkdir [file dirname $path]
    set channel [open $path wb]
    puts -nonewline $channel $out
    close $channel
    return $path
}
