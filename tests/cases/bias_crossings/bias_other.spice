* Crossings stub: a netlist without the bias subckt
.subckt bias_core vdd vss ibias1 ibias2 vcas rref
.ends
