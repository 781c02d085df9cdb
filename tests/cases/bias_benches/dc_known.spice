* Bias stub: 200 uA of sources and 2.4 kohm across the supply
.subckt bias vdd vss ibias1 ibias2 vcas rref
Iref vdd rref 20u
I1 vdd ibias1 50u
I2 vdd ibias2 120u
Ivcas vdd vcas 10u
Rvcas vcas vss 50k
Rquiescent vdd vss 2.4k
.ends
