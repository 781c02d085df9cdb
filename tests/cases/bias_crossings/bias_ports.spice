* Crossings stub: a bias block with ibias1 and ibias2 in each other's place
.subckt bias vdd vss ibias2 ibias1 vcas rref
.ends
