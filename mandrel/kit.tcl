# Kit tables

namespace eval mandrel::kit {
    variable name ""
    variable values
    variable sources
}

# Load a kit table by name, from mandrel/kit or from the folder given
proc mandrel::kit::use {kit {folder ""}} {
    variable name
    variable values
    variable sources

    set name ""
    array unset values
    array unset sources
    if {$folder eq ""} {
        set folder [file join $mandrel::root kit]
    }
    set path [file join $folder $kit.tcl]
    if {![regexp {^[A-Za-z0-9_.-]+$} $kit] || ![file isfile $path]} {
        set known [lmap f [glob -nocomplain -directory $folder *.tcl] {file rootname [file tail $f]}]
        error "mandrel: unknown kit '$kit' (kit tables: [join [lsort $known] {, }])"
    }

    # Read the table in a sandbox so that a broken table leaves no kit loaded
    set table [interp create -safe]
    foreach kind {rule sheet contact card device layer gds} {
        $table alias $kind mandrel::kit::Entry $kind
    }
    set code [catch {$table invokehidden source $path} message]
    interp delete $table
    if {$code} {
        array unset values
        array unset sources
        error "mandrel: kit table '$kit' is broken: $message"
    }
    set name $kit
    return $kit
}

# Store one entry: a number, signed only for model cards, or a plain name
# for devices and layers
proc mandrel::kit::Entry {kind args} {
    variable values
    variable sources

    if {[llength $args] != 3} {
        error "$kind takes a name, a value and a source: $args"
    }
    lassign $args key value source
    if {$kind in {device layer}} {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
            error "$kind $key: name '$value' is not a plain name"
        }
    } elseif {$kind eq "gds"} {
        if {![regexp {^\d+/\d+$} $value]} {
            error "$kind $key: '$value' is not a layer/datatype pair"
        }
    } elseif {$kind eq "card"} {
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "$kind $key: value '$value' is not a number"
        }
    } elseif {![string is double -strict $value] || $value < 0} {
        error "$kind $key: value '$value' is not a non-negative number"
    }
    if {[string trim $source] eq ""} {
        error "$kind $key has no source"
    }
    set values($kind.$key) $value
    set sources($kind.$key) $source
}

# Look up one entry of the loaded table
proc mandrel::kit::Lookup {array kind what key} {
    variable name
    variable $array
    if {$name eq ""} {
        error "mandrel: no kit loaded (call mandrel::kit::use first)"
    }
    if {![info exists ${array}($kind.$key)]} {
        error "mandrel: kit $name has no $what $key"
    }
    return [set ${array}($kind.$key)]
}

# Rule value in um
proc mandrel::kit::rule {key} {
    Lookup values rule rule $key
}

# Rule value in integer nm
proc mandrel::kit::nm {key} {
    mandrel::geom::nm [rule $key] $key
}

proc mandrel::kit::sheet {key} {
    Lookup values sheet "sheet resistance for" $key
}

proc mandrel::kit::contact {key} {
    Lookup values contact "contact resistance for" $key
}

# Model card parameter, lengths in um
proc mandrel::kit::card {key} {
    Lookup values card "model card value" $key
}

proc mandrel::kit::device {key} {
    Lookup values device device $key
}

proc mandrel::kit::layer {key} {
    Lookup values layer layer $key
}

# GDS layer and data type, as layer/datatype
proc mandrel::kit::gds {key} {
    Lookup values gds "GDS layer" $key
}

# Document and section an entry was read from
proc mandrel::kit::source {kind key} {
    Lookup sources $kind "source for $kind" $key
}
