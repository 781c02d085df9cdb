* Bias stub: ibias1 50u, ibias2 120u and vcas 0.80 V, vcas low, so M2 has the least headroom
.subckt bias vdd vss ibias1 ibias2 vcas rref
Iref vdd rref 20u
I1 vdd ibias1 50u
I2 vdd ibias2 120u
Vvcas vcas vss 0.80
Rquiescent vdd vss 10k
.ends
