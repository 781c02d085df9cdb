* Crossings stub: an empty bias block
.subckt bias vdd vss ibias1 ibias2 vcas rref
.ends
