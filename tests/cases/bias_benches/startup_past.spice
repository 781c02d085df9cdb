* Bias stub: reference 1.05% above its operating point once the supply is up
.subckt bias vdd vss ibias1 ibias2 vcas rref
Iref vdd rref dc 20u pwl(0 0 100n 20.21u)
I1 vdd ibias1 50u
I2 vdd ibias2 120u
Ivcas vdd vcas 10u
Rvcas vcas vss 50k
.ends
