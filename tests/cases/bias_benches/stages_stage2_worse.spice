* Bias stub: ibias1 50u, ibias2 150u and vcas 0.96 V, stage 2 above its nominal by more than stage 1
.subckt bias vdd vss ibias1 ibias2 vcas rref
Iref vdd rref 20u
I1 vdd ibias1 50u
I2 vdd ibias2 150u
Vvcas vcas vss 0.96
Rquiescent vdd vss 10k
.ends
