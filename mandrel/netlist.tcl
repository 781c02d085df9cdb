# SPICE netlist reader

namespace eval mandrel::netlist {}

# Read a netlist into its subcircuits; every line that is not a comment,
# a subcircuit line or an instance is an error
proc mandrel::netlist::read {path} {
    if {![file isfile $path]} {
        error "no netlist at $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # Join continuation lines
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match +* $line]} {
            if {[llength $lines] == 0} {
                error "$path:$number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    set cells [dict create]
    set cell ""
    foreach entry $lines {
        lassign $entry number line
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$cell ne ""} {
                error "$path:$number: .subckt inside .subckt $cell"
            }
            set cell [lindex $words 1]
            if {$cell eq "" || [dict exists $cells $cell]} {
                error "$path:$number: unnamed or repeated subcircuit '$cell'"
            }
            dict set cells $cell ports [lrange $words 2 end]
            dict set cells $cell instances [dict create]
        } elseif {$keyword eq ".ends"} {
            if {$cell eq ""} {
                error "$path:$number: .ends outside a subcircuit"
            }
            set cell ""
        } elseif {$keyword eq ".end" && $cell eq ""} {
            continue
        } elseif {[string match x* $keyword] && $cell ne ""} {
            set name [lindex $words 0]
            set nodes {}
            set params [dict create]
            foreach word [lrange $words 1 end] {
                if {[regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> key value]} {
                    dict set params [string tolower $key] $value
                } elseif {[dict size $params] > 0 || [string first = $word] >= 0} {
                    error "$path:$number: unreadable instance word '$word'"
                } else {
                    lappend nodes $word
                }
            }
            if {[llength $nodes] < 2} {
                error "$path:$number: instance $name has no nets or no model"
            }
            if {[dict exists $cells $cell instances $name]} {
                error "$path:$number: instance $name repeated"
            }
            dict set cells $cell instances $name \
                [dict create nets [lrange $nodes 0 end-1] model [lindex $nodes end] params $params]
        } else {
            error "$path:$number: unreadable line '$line'"
        }
    }
    if {$cell ne ""} {
        error "$path: .subckt $cell has no .ends"
    }
    return $cells
}

# Value of a SPICE number with its scale suffix
proc mandrel::netlist::value {text} {
    set text [string tolower [string trim $text {'"{} }]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "not a SPICE number: '$text'"
    }
    set scale 1.0
    if {[string match meg* $suffix]} {
        set scale 1e6
    } elseif {$suffix ne ""} {
        set scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}
        set letter [string index $suffix 0]
        if {[dict exists $scales $letter]} {
            set scale [dict get $scales $letter]
        }
    }
    expr {$mantissa * $scale}
}
