# Bias block mirror array

# Units of the PMOS mirror, gates on vp. Rows are as the layout draws
# them: A feeds the reference resistor, B the sense diode, C ibias1, E
# ibias2, F the vcas replica, D is a dummy with every terminal on vdd.
dict set array unit {type pmos w 32 l 2 nf 1}
dict set array rows {
    {D E C B E F F E E E A E F C D}
    {D E E C A F E F C E C B E E D}
}
dict set array drains {A r B s C ibias1 E ibias2 F vcas D vdd}

# Every unit has its gate on vp and its source on vdd
set mirror_devices [dict create]
dict for {role drain} [dict get $array drains] {
    if {$role ne "D"} {
        dict set mirror_devices $role [dict create drain $drain gate vp source vdd]
    }
}

# Statements of the own layout checks: the unit order of the mirror
# cell, and the guard rings of the block (the mirror's well ring, the
# rings of the nmos and pmos columns beside it, the resistors' ring, and
# the base and collector rings of each of the two pnpMPA)
set centroid_cells [dict create bias_mirror [dict create rows [dict get $array rows] devices $mirror_devices bulk vdd]]
set guard_rings {bias {well sub well sub well sub well sub}}
