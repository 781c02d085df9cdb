* Crossings stub: a bias block of one pnpMPA diode, which loads only with the kit's HBT section, its ports on a continuation line
.subckt bias vdd vss
+ ibias1 ibias2 vcas rref
Re vdd e 100k
XQ1 vss vss e pnpMPA a=2p p=6u
.ends
