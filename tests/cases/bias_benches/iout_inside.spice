* Bias stub: ibias1 9.9% over nominal
.subckt bias vdd vss ibias1 ibias2 vcas rref
Iref vdd rref 20u
I1 vdd ibias1 54.95u
I2 vdd ibias2 120u
Ivcas vdd vcas 10u
Rvcas vcas vss 50k
.ends
