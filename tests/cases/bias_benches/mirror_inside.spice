* Bias stub: ibias1 2.95% over its ratio
.subckt bias vdd vss ibias1 ibias2 vcas rref
Iref vdd rref 20u
I1 vdd ibias1 51.475u
I2 vdd ibias2 120u
Ivcas vdd vcas 10u
Rvcas vcas vss 50k
.ends
