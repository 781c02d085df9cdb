# LNA coils

# Width and space of every coil on TopMetal2, um, and the turn counts
# that Ld may take
set lna_coil_width 20.0
set lna_coil_space 2.0
set lna_secondary_turns {2 3 4 5}

# Lg and Ld drawn concentric: coils side by side reach k 0.041 at the
# least gap, under the sizing's k. Lg runs from the input (LA) to the
# gates (LB) and Ld from the inverter output (LA) to Cc (LB). With these
# ends the mutual inductance is drawn negative, which makes Rs,TF
# positive as a source inductor would.
set lna_coupling_sign -1

# Coils of the amplifier from the sizes file: L1, L2 and L3 with the
# least resistance for their inductance, and the transformer with the
# primary of least resistance that leaves room for a secondary, and the
# secondary of least resistance inside it
proc lna_coils {sizes} {
    set common [list -w $::lna_coil_width -s $::lna_coil_space]
    set coils [dict create]
    foreach name {L1 L2 L3} {
        dict set coils $name [mandrel::spiral_for -l [dict get $sizes $name] {*}$common -name $name]
    }

    # Try the primary's turn counts in order of resistance
    set primaries {}
    foreach turns {1 2 3 4 5 6 7 8} {
        if {![catch {mandrel::spiral_for -l [dict get $sizes Lg] {*}$common -turns $turns} coil]} {
            lappend primaries [list [dict get $coil r] $coil]
        }
    }
    set k [expr {$::lna_coupling_sign * [dict get $sizes k]}]
    set reasons {}
    foreach entry [lsort -real -index 0 $primaries] {
        set coil [lindex $entry 1]
        set primary [concat $common [list -dout [mandrel::geom::um [dict get $coil dout]] -turns [dict get $coil turns]]]
        # Of the secondaries that meet k inside this primary, the one of
        # least resistance
        set best ""
        foreach turns $::lna_secondary_turns {
            if {[catch {mandrel::transformer_for -form concentric -k $k -primary $primary \
                    -secondary [list -l [dict get $sizes Ld] -s $::lna_coil_space -turns $turns]} pair]} {
                lappend reasons "[dict get $coil turns] and $turns turns: $pair"
                continue
            }
            if {$best eq "" || [dict get $pair secondary r] < [dict get $best secondary r]} {
                set best $pair
            }
        }
        if {$best eq ""} {
            continue
        }
        dict set coils Lg [dict get $best primary]
        dict set coils Ld [dict get $best secondary]
        dict set coils pair $best
        return $coils
    }
    error "lna: no concentric transformer for Lg and Ld at k $k ([join $reasons {; }])"
}

# Parameters of a coil as the kit's inductor2 takes them: w, s and the
# inner diameter d in um, and the turns
proc lna_coil_parameters {coil} {
    list w [mandrel::geom::um [dict get $coil w]] s [mandrel::geom::um [dict get $coil s]] \
        d [mandrel::geom::um [dict get $coil din]] nr_r [dict get $coil turns]
}
