* Stub: a common-source stage of kit devices, AC-coupled at both ports
.subckt lna vdd vss in out
Rmatch in vss 60
Cin in gate 10p
Rtop vdd gate 30k
Rbottom gate vss 20k
XM1 drain gate vss vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
Rload vdd drain 300
Cout drain out 10p
.ends
