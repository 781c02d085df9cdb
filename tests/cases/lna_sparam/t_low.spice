* Stub: T with a 15 ohm and 2 nH shunt, worst S11 and S21 at 2.4 GHz and least mu at 20 GHz
.subckt lna vdd vss in out
Ra in mid 10
Rs mid shunt 15
Ls shunt vss 2n
Rb mid out 30
.ends
