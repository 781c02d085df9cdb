* Stage-1 inverter of the LNA as its stub
* Sizes of M1N, M1P and Rf from the sizes file. Vb stands for the bias
* loop and gives about 3 mA at the typical corner.
.subckt lna vdd vss in out
Vb vb vss 0.675
Rb vb gn 200k
Cinn in gn 1n
Cinp in gp 1n
XM1N d gn vss vss sg13_lv_nmos w=6u l=0.13u ng=1 m=10 rfmode=1
XM1P d gp vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=15 rfmode=1
XRf d gp vss rppd w=0.5u l=19.42u
Cout d out 1n
.ends
