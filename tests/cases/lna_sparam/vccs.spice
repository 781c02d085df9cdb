* Stub: an ideal transconductor with RC ports and RC feedback, so S11 != S22 and S21 != S12
.subckt lna vdd vss in out
Rin in vss 75
Cin in vss 0.4p
Gm out vss in vss 40m
Rout out vss 150
Cout out vss 0.2p
Rf in out 1k
Cf in out 20f
Rsupply vdd vss 1k
.ends
