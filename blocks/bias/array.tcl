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
