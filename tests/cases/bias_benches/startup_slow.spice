* Bias stub: reference through a 10 ms RC that starts empty
.subckt bias vdd vss ibias1 ibias2 vcas rref
Rcharge vdd slow 1meg
Cslow slow vss 1u
Rref slow rref 10k
I1 vdd ibias1 50u
I2 vdd ibias2 120u
Ivcas vdd vcas 10u
Rvcas vcas vss 50k
.ends
