# Coil sample cells

# Spirals at two geometries, a transformer side by side, at the sizing's
# coil width and space, and a concentric pair
set coil_width 20.0
set coil_space 2.0
set coil_ring_gap 5.0

# The side-by-side sample keeps the coils and coupling of the first
# sizing. The LNA's Ld of 1.63 nH at k 0.0657, after stage 2 was widened
# for vcas, is beyond what coils side by side reach (0.041 at the least
# gap), and stays open for the LNA.
set transformer_sample {Lg 5.14e-09 Ld 8.2e-09 k 0.02928}

# Build the coil or transformer of one sample cell from the sizes file
proc coil_sample {cell sizes} {
    set common [list -w $::coil_width -s $::coil_space]
    switch $cell {
        spiral_small {
            dict create kind spiral coils [list [mandrel::spiral -w 10 -s 2 -dout 110 -turns 2 -name L1]]
        }
        spiral_lg {
            dict create kind spiral coils [list [mandrel::spiral_for -l [dict get $sizes Lg] {*}$common -name L1]]
        }
        transformer {
            set lg [mandrel::spiral_for -l [dict get $::transformer_sample Lg] {*}$common]
            set ld [mandrel::spiral_for -l [dict get $::transformer_sample Ld] {*}$common]
            set pair [mandrel::transformer_for -k [dict get $::transformer_sample k] \
                -primary [concat $common [list -dout [mandrel::geom::um [dict get $lg dout]] -turns [dict get $lg turns]]] \
                -secondary [concat $common [list -dout [mandrel::geom::um [dict get $ld dout]] -turns [dict get $ld turns]]]]
            dict create kind transformer pair $pair \
                coils [list [dict get $pair primary] [dict get $pair secondary]]
        }
        concentric {
            set pair [mandrel::transformer -form concentric \
                -primary {-w 20 -s 2 -dout 300 -turns 2} -secondary {-w 10 -s 2 -dout 110 -turns 2}]
            dict create kind transformer pair $pair \
                coils [list [dict get $pair primary] [dict get $pair secondary]]
        }
        default {
            error "coils: no sample cell $cell"
        }
    }
}

set coil_samples {spiral_small spiral_lg transformer concentric}

# Ports of a sample: each coil's LA and LB, then the ring
proc coil_ports {sample} {
    set ports {}
    foreach coil [dict get $sample coils] {
        lappend ports [dict get $coil names LA] [dict get $coil names LB]
    }
    lappend ports VSS
}

# Schematic of a sample in the form the kit's deck extracts: d is the
# inner diameter and nr_r the turns
proc coil_schematic {cell sample} {
    set lines [list ".subckt $cell [coil_ports $sample]"]
    foreach coil [dict get $sample coils] {
        lappend lines [format "X%s %s %s VSS inductor2 w=%gu s=%gu d=%gu nr_r=%d" \
            [dict get $coil name] [dict get $coil names LA] [dict get $coil names LB] \
            [expr {[dict get $coil w] / 1000.0}] [expr {[dict get $coil s] / 1000.0}] \
            [expr {[dict get $coil din] / 1000.0}] [dict get $coil turns]]
    }
    lappend lines ".ends $cell"
}

# Record of the drawn coils that the own extraction matches the deck's
# devices against, and the generator's coupling of a transformer
proc coil_record {cell sample} {
    set coils {}
    foreach coil [dict get $sample coils] {
        dict set coils [dict get $coil name] [dict create \
            w [mandrel::geom::um [dict get $coil w]] s [mandrel::geom::um [dict get $coil s]] \
            d [mandrel::geom::um [dict get $coil din]] turns [dict get $coil turns] \
            sense [dict get $coil sense] frequency [dict get $coil frequency] \
            la [dict get $coil names LA] lb [dict get $coil names LB] sub VSS]
    }
    set pairs {}
    if {[dict get $sample kind] eq "transformer"} {
        set pair [dict get $sample pair]
        lappend pairs [dict create first [dict get $pair primary name] second [dict get $pair secondary name] \
            m [dict get $pair m] k [dict get $pair k]]
    }
    dict create cell $cell coils $coils pairs $pairs
}

# Draw a sample cell in Magic. The coil is written as GDS and read back
# untouched, since Magic has no layer for the IND pins and texts that the
# kit's deck needs; the top cell adds the substrate ring and the port
# labels. Needs gds readonly true.
proc draw_coil_cell {cell sample out} {
    puts "primitives: drawing $cell"
    if {[dict get $sample kind] eq "transformer"} {
        set shapes [dict get $sample pair]
    } else {
        set shapes [lindex [dict get $sample coils] 0]
    }
    set coil_gds [file join $out coils ${cell}_coil.gds]
    mandrel::gds::write $coil_gds ${cell}_coil [dict get $shapes polygons] [dict get $shapes texts]
    gds read $coil_gds

    cellname create $cell
    load $cell
    box 0 0 0 0
    getcell ${cell}_coil child 0 0 parent 0 0
    set ring [mandrel::ring -kind sub -around [mandrel::coil::extent [dict get $shapes polygons]] \
        -gap $::coil_ring_gap -net VSS]
    mandrel::paint [dict get $ring shapes]
    foreach coil [dict get $sample coils] {
        dict for {pin port} [dict get $coil ports] {
            mandrel::pin [dict get $coil names $pin] $port
        }
    }
    mandrel::pin VSS [dict get $ring pin]
    gds write [file join $out $cell.gds]
    puts "primitives: wrote $cell.gds"

    # Write the record of the drawn coils for the own extraction
    set channel [open [file join $out $cell.coils] w]
    puts $channel "# Generated by primitives/draw.tcl: the coils drawn in $cell.gds; do not edit."
    puts $channel [coil_record $cell $sample]
    close $channel
}
