* Stub: resistive T, 10 ohm at the input, 100 ohm shunt, 30 ohm at the output
.subckt lna vdd vss in out
Ra in mid 10
Rs mid vss 100
Rb mid out 30
.ends
