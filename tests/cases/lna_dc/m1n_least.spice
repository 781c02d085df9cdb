* LNA stub with M1N nearest triode: the four devices at fixed bias, 3 mA
* through L2 from a source, 1.2 kohm across the supply and M1P on a supply of its own
.subckt lna vdd vss in out
Vg1 g1 vss 0.6
Vd1 d1 vss 0.2
XM1N d1 g1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1 rfmode=1
Vgp gp vss 0.6
Vdp dp vss 0.2
Vsp sp vss 1.2
XM1P dp gp sp sp sg13_lv_pmos w=10u l=0.13u ng=1 m=1 rfmode=1
Vd2 d2 vss 0.8
XM2 d2 g1 vss vss sg13_lv_nmos w=1.35u l=0.13u ng=1 m=1 rfmode=1
Vd3 d3 vss 1.0
XM3 d3 g1 vss vss sg13_lv_nmos w=1.35u l=0.13u ng=1 m=1 rfmode=1
I2 x x3 3m
XL2 x x3 stubcoil
Vx x vss 0
Rq vdd vss 1.2k
.ends

* Coil with the series inductance alone, named as in inductor2
.subckt stubcoil la lb
L1 la lb 1n
.ends
