* Stub: T with a shunt of 20 ohm in series with 200 ohm across 2 pF, worst S11 and S21 at 5.4 GHz and least mu at 10 MHz
.subckt lna vdd vss in out
Ra in mid 10
Rs mid shunt 20
Rp shunt vss 200
Cp shunt vss 2p
Rb mid out 30
.ends
