* Bias stub: ibias1 3.5% over its ratio, ibias2 2% under
.subckt bias vdd vss ibias1 ibias2 vcas rref
Iref vdd rref 20u
I1 vdd ibias1 51.75u
I2 vdd ibias2 117.6u
Ivcas vdd vcas 10u
Rvcas vcas vss 50k
.ends
