* Bias stub: ibias1 5% over nominal, ibias2 11% under
.subckt bias vdd vss ibias1 ibias2 vcas rref
Iref vdd rref 20u
I1 vdd ibias1 52.5u
I2 vdd ibias2 106.8u
Ivcas vdd vcas 10u
Rvcas vcas vss 50k
.ends
