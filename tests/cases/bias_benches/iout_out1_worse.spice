* Bias stub: ibias1 11% over nominal, ibias2 5% under
.subckt bias vdd vss ibias1 ibias2 vcas rref
Iref vdd rref 20u
I1 vdd ibias1 55.5u
I2 vdd ibias2 114u
Ivcas vdd vcas 10u
Rvcas vcas vss 50k
.ends
