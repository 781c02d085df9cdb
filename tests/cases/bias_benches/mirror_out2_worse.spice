* Bias stub: ibias1 2% over its ratio, ibias2 3.5% under
.subckt bias vdd vss ibias1 ibias2 vcas rref
Iref vdd rref 20u
I1 vdd ibias1 51u
I2 vdd ibias2 115.8u
Ivcas vdd vcas 10u
Rvcas vcas vss 50k
.ends
