* nmos_8f: sg13_lv_nmos finger array in its body ring
.subckt nmos_8f D G S B
XM1 D G S B sg13_lv_nmos w=16u l=0.13u ng=8
.ends nmos_8f
