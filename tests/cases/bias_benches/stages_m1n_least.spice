* Bias stub: ibias1 100u (twice the block's), ibias2 120u and vcas 1.05 V, vcas high and stage 1 at twice its current, so at 1.08 V M1N has the least headroom
.subckt bias vdd vss ibias1 ibias2 vcas rref
Iref vdd rref 20u
I1 vdd ibias1 100u
I2 vdd ibias2 120u
Vvcas vcas vss 1.05
Rquiescent vdd vss 10k
.ends
