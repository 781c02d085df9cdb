* Bias stub: ibias2 3.05% over its ratio
.subckt bias vdd vss ibias1 ibias2 vcas rref
Iref vdd rref 20u
I1 vdd ibias1 50u
I2 vdd ibias2 123.66u
Ivcas vdd vcas 10u
Rvcas vcas vss 50k
.ends
