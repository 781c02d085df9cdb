* Bias stub: ibias1 60u, ibias2 120u and vcas 0.96 V, stage 1 above its nominal by more than stage 2
.subckt bias vdd vss ibias1 ibias2 vcas rref
Iref vdd rref 20u
I1 vdd ibias1 60u
I2 vdd ibias2 120u
Vvcas vcas vss 0.96
Rquiescent vdd vss 10k
.ends
