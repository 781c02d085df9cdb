# Own extraction of coil cells

namespace eval ::extract {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Number with a SPICE scale suffix
proc ::extract::value {text what} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnumk]?)$} $text -> number suffix]} {
        error "extract: $what '$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    expr {$number * [dict get $scales $suffix]}
}

# Run the kit's LVS deck on the layout and return the netlist it writes
proc ::extract::deck {gds cell kit work} {
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set script [file join $pdk $kit libs.tech klayout tech lvs sg13g2.lvs]
    if {![file isfile $script]} {
        error "extract: no KLayout LVS deck for kit '$kit' at $script"
    }
    if {![file isfile $gds]} {
        error "extract: no layout $gds"
    }
    file delete -force $work
    file mkdir $work
    set netlist [file join $work layout.cir]
    set log [file join $work deck.log]

    # Extract only, as one flat cell, keeping the top-level pins
    set command [list timeout 600 klayout -b -r $script \
        -rd input=[file normalize $gds] -rd topcell=$cell \
        -rd target_netlist=[file normalize $netlist] -rd report=[file normalize [file join $work deck.lvsdb]] \
        -rd log=[file normalize $log] -rd run_mode=flat -rd thr=1 -rd net_only=true \
        -rd no_simplify=true -rd top_lvl_pins=true]
    if {[catch {exec {*}$command >& [file join $work klayout.log]} message details]} {
        set code [lindex [dict get $details -errorcode] end]
        if {$code eq "124"} {
            error "extract: the kit's deck timed out on $gds"
        }
        error "extract: the kit's deck failed on $gds (see [file join $work klayout.log])"
    }
    if {![file isfile $netlist]} {
        error "extract: the kit's deck wrote no netlist for $gds"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    return $text
}

# Inductors in the deck's netlist: name, the names of each terminal's
# net, and w s d (um) and turns. Taps are wires to signoff and are
# dropped; any other device or line fails.
proc ::extract::inductors {text cell} {
    set found {}
    set seen 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            if {$name ne $cell} {
                error "extract: the deck's netlist holds cell $name, not $cell"
            }
            set seen 1
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            continue
        }
        if {[regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+inductor\s+(.*)$} $line -> device a b sub parameters]} {
            set values {}
            foreach pair $parameters {
                if {![regexp {^([a-z_]+)=(\S+)$} $pair -> key text]} {
                    error "extract: unreadable parameter '$pair' in '$line'"
                }
                dict set values $key [value $text "$key of $device"]
            }
            foreach key {w s d nr_r} {
                if {![dict exists $values $key]} {
                    error "extract: inductor $device has no $key in '$line'"
                }
            }
            set turns [dict get $values nr_r]
            if {$turns != round($turns) || $turns < 1} {
                error "extract: inductor $device has nr_r $turns, not a whole count of turns"
            }
            lappend found [dict create device $device nets [list [Names $a] [Names $b] [Names $sub]] \
                w [expr {[dict get $values w] * 1e6}] s [expr {[dict get $values s] * 1e6}] \
                d [expr {[dict get $values d] * 1e6}] turns [expr {int(round($turns))}]]
            continue
        }
        if {[regexp {^\S+\s+\S+\s+\S+\s+(ptap1|ntap1)\s} $line]} {
            continue
        }
        error "extract: unparsed line in the deck's netlist: '$line'"
    }
    if {!$seen} {
        error "extract: the deck's netlist has no subcircuit $cell"
    }
    return $found
}

# Names that the deck joined on one net, as in LA|LA1
proc ::extract::Names {net} {
    split [string map {\\ ""} $net] |
}

# Match a found inductor to the drawn coil whose LA and LB nets it joins,
# and check the deck's reading against the drawing
proc ::extract::match {device coils} {
    lassign [dict get $device nets] a b sub
    dict for {name coil} $coils {
        set la [dict get $coil la]
        set lb [dict get $coil lb]
        if {!(($la in $a && $lb in $b) || ($la in $b && $lb in $a))} {
            continue
        }
        if {[dict get $coil sub] ni $sub} {
            error "extract: coil $name sits on substrate net [join $sub |], not [dict get $coil sub]"
        }
        foreach key {w s d} {
            set drawn [dict get $coil $key]
            set read [dict get $device $key]
            if {abs($read - $drawn) > 0.01 * $drawn} {
                error "extract: the deck reads $key $read um for coil $name, drawn $drawn um"
            }
        }
        if {[dict get $device turns] != [dict get $coil turns]} {
            error "extract: the deck reads [dict get $device turns] turns for coil $name, drawn [dict get $coil turns]"
        }
        return $name
    }
    error "extract: the deck found inductor [dict get $device device] on [join [lmap n [dict get $device nets] {join $n |}] {, }], which matches no drawn coil"
}

# Number for a netlist line
proc ::extract::Spice {value} {
    format %.6g $value
}

# Netlist lines of one coil: the model instance with the deck's
# parameters, the underpass across the terminals, and at each terminal
# the oxide capacitance in series with the substrate's R and C
proc ::extract::lines {name coil device} {
    set w [dict get $device w]
    set s [dict get $device s]
    set d [dict get $device d]
    set turns [dict get $device turns]
    set dout [expr {$d + 2 * $turns * $w + 2 * ($turns - 1) * $s}]
    set model [mandrel::coil::model [dict create w [expr {$w * 1000}] s [expr {$s * 1000}] \
        dout [expr {$dout * 1000}] din [expr {$d * 1000}] turns $turns frequency [dict get $coil frequency]]]
    set la [dict get $coil la]
    set lb [dict get $coil lb]
    set sub [dict get $coil sub]
    set lines [list [format "X%s %s %s %s inductor2 w=%gu s=%gu d=%gu nr_r=%d" $name $la $lb $sub $w $s $d $turns]]
    lappend lines "C${name}s $la $lb [Spice [dict get $model cs]]"
    foreach {end net} [list a $la b $lb] {
        set node ${name}_$end
        lappend lines "C${name}$end $net $node [Spice [dict get $model cox]]" \
            "R${name}$end $node $sub [Spice [dict get $model rsub]]" \
            "C${name}${end}s $node $sub [Spice [dict get $model csub]]"
    }
    return $lines
}

# Ports of the cell from its schematic
proc ::extract::ports {schematic cell} {
    if {![file isfile $schematic]} {
        error "extract: no schematic $schematic"
    }
    set channel [open $schematic r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "extract: $schematic has no subcircuit $cell"
    }
    string trim $ports
}

# Read the record of the drawn coils
proc ::extract::record {path cell} {
    if {![file isfile $path]} {
        error "extract: no coil record $path"
    }
    set channel [open $path r]
    set lines [lmap line [split [read $channel] \n] {expr {[string match #* $line] ? [continue] : $line}}]
    close $channel
    set record [join $lines \n]
    if {[catch {dict get $record cell} name] || $name ne $cell
        || [catch {dict get $record coils}] || [catch {dict get $record pairs}]} {
        error "extract: $path is not a coil record of $cell"
    }
    return $record
}

# Extract one cell: write its netlist and the coupling cards of its
# transformers whose two coils were both found
proc ::extract::run {options} {
    set gds [dict get $options -gds]
    set cell [dict get $options -cell]
    set record [record [dict get $options -coils] $cell]
    set ports [ports [dict get $options -schematic] $cell]
    set text [deck $gds $cell [dict get $options -kit] [dict get $options -work]]

    set coils [dict get $record coils]
    set found {}
    foreach device [inductors $text $cell] {
        set name [match $device $coils]
        if {[dict exists $found $name]} {
            error "extract: the deck found coil $name twice"
        }
        dict set found $name $device
    }

    set header "* Generated by models/extract.tcl from the coils that the kit's LVS deck found in $gds; do not edit."
    set lines [list $header ".subckt $cell $ports"]
    dict for {name coil} $coils {
        if {![dict exists $found $name]} {
            puts "extract: $cell: coil $name was not found by the kit's deck and is left out"
            lappend lines "* $name not found by the kit's deck"
            continue
        }
        lappend lines {*}[lines $name $coil [dict get $found $name]]
        puts "extract: $cell: coil $name on [dict get $coil la] [dict get $coil lb]"
    }
    lappend lines ".ends $cell"
    Write [dict get $options -out] $lines

    # Write the coupling under the bench's DUT instance, in the sign of the drawing
    if {[dict get $options -coupling] ne ""} {
        set cards [list $header "* Coupling of $cell under the bench's DUT instance xdut"]
        foreach pair [dict get $record pairs] {
            set first [dict get $pair first]
            set second [dict get $pair second]
            if {![dict exists $found $first] || ![dict exists $found $second]} {
                lappend cards "* $first and $second not both found: no coupling"
                puts "extract: $cell: no coupling of $first and $second"
                continue
            }
            set k [Spice [dict get $pair k]]
            lappend cards ".param k_${first}_$second = $k" \
                "K${first}_$second l.xdut.x[string tolower $first].l1 l.xdut.x[string tolower $second].l1 $k"
            puts "extract: $cell: coupling of $first and $second, k = $k"
        }
        Write [dict get $options -coupling] $cards
    }
    return [dict keys $found]
}

proc ::extract::Write {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    puts "extract: wrote $path"
}

# Command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lappend auto_path [file join $::extract::root mandrel]
    package require mandrel
    if {[catch {
        set options [mandrel::geom::options extract {
            -gds "\0required" -cell "\0required" -schematic "\0required" -coils "\0required"
            -out "\0required" -coupling "" -work "" -kit ihp-sg13g2
        } $::argv]
        if {[dict get $options -work] eq ""} {
            dict set options -work [file join [file dirname [dict get $options -out]] [dict get $options -cell]]
        }
        mandrel::kit::use [dict get $options -kit]
        ::extract::run $options
    } message]} {
        puts stderr $message
        exit 1
    }
}
