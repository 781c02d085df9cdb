* Bias stub: both outputs on ratio with a 25 uA reference
.subckt bias vdd vss ibias1 ibias2 vcas rref
Iref vdd rref 25u
I1 vdd ibias1 62.5u
I2 vdd ibias2 150u
Ivcas vdd vcas 10u
Rvcas vcas vss 50k
.ends
