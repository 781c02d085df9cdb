* nmos_1f: sg13_lv_nmos finger array in its body ring
.subckt nmos_1f D G S B
XM1 D G S B sg13_lv_nmos w=1u l=0.13u ng=1
.ends nmos_1f
