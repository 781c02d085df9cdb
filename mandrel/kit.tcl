# Kit tables

namespace eval mandrel::kit {
    variable name ""
    variable rules
    variable sheets
    variable contacts
    variable interfaces
    variable devices
    variable layers
    variable sources
}

# Load a kit table by name, from mandrel/kit or from the folder given
proc mandrel::kit::use {kit {folder ""}} {
    variable name
    variable rules
    variable sheets
    variable contacts
    variable interfaces
    variable devices
    variable layers
    variable sources

    if {$folder eq ""} {
        set folder [file join $mandrel::root kit]
    }
    set path [file join $folder $kit.tcl]
    if {![regexp {^[A-Za-z0-9_.-]+$} $kit] || ![file isfile $path]} {
        set name ""
        set known [lmap f [glob -nocomplain -directory $folder *.tcl] {file rootname [file tail $f]}]
        error "mandrel: unknown kit '$kit' (kit tables: [join [lsort $known] {, }])"
    }

    array unset rules
    array unset sheets
    array unset contacts
    array unset interfaces
    array unset devices
    array unset layers
    array unset sources
    set name ""

    # Read the table in a sandbox so that a broken table leaves no kit loaded
    set table [interp create -safe]
    foreach cmd {rule sheet contact interface device layer} {
        $table alias $cmd mandrel::kit::Entry $cmd
    }
    set code [catch {$table invokehidden source $path} message]
    interp delete $table
    if {$code} {
        array unset rules
        error "mandrel: kit table '$kit' is broken: $message"
    }
    set name $kit
    return $kit
}

proc mandrel::kit::Entry {kind args} {
    variable rules
    variable sheets
    variable contacts
    variable interfaces
    variable devices
    variable layers
    variable sources

    switch -- $kind {
        rule - sheet - contact - interface - device - layer {
            if {[llength $args] != 3} {
                error "$kind takes a name, a value and a source: $args"
            }
            lassign $args key value source
            if {$kind in {device layer}} {
                if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                    error "$kind $key: name '$value' is not a plain name"
                }
            } elseif {![string is double -strict $value] || $value < 0} {
                error "$kind $key: value '$value' is not a non-negative number"
            }
            if {[string trim $source] eq ""} {
                error "$kind $key has no source"
            }
            set ${kind}s($key) $value
            set sources($kind.$key) $source
        }
    }
}

proc mandrel::kit::Need {} {
    variable name
    if {$name eq ""} {
        error "mandrel: no kit loaded (call mandrel::kit::use first)"
    }
}

# Rule value in um
proc mandrel::kit::rule {key} {
    variable rules
    Need
    if {![info exists rules($key)]} {
        error "mandrel: kit $mandrel::kit::name has no rule $key"
    }
    return $rules($key)
}

# Rule value in integer nm
proc mandrel::kit::nm {key} {
    return [mandrel::geom::nm [rule $key] $key]
}

proc mandrel::kit::sheet {key} {
    variable sheets
    Need
    if {![info exists sheets($key)]} {
        error "mandrel: kit $mandrel::kit::name has no sheet resistance for $key"
    }
    return $sheets($key)
}

proc mandrel::kit::contact {key} {
    variable contacts
    Need
    if {![info exists contacts($key)]} {
        error "mandrel: kit $mandrel::kit::name has no contact resistance for $key"
    }
    return $contacts($key)
}

proc mandrel::kit::interface {key} {
    variable interfaces
    Need
    if {![info exists interfaces($key)]} {
        error "mandrel: kit $mandrel::kit::name has no interface resistance for $key"
    }
    return $interfaces($key)
}

proc mandrel::kit::device {key} {
    variable devices
    Need
    if {![info exists devices($key)]} {
        error "mandrel: kit $mandrel::kit::name has no device $key"
    }
    return $devices($key)
}

proc mandrel::kit::layer {key} {
    variable layers
    Need
    if {![info exists layers($key)]} {
        error "mandrel: kit $mandrel::kit::name has no layer $key"
    }
    return $layers($key)
}

proc mandrel::kit::source {kind key} {
    variable sources
    Need
    return $sources($kind.$key)
}
