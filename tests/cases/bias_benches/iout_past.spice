* Bias stub: ibias2 10.1% under nominal
.subckt bias vdd vss ibias1 ibias2 vcas rref
Iref vdd rref 20u
I1 vdd ibias1 50u
I2 vdd ibias2 107.88u
Ivcas vdd vcas 10u
Rvcas vcas vss 50k
.ends
