* nmos_dc: sg13_lv_nmos finger array in its body ring
.subckt nmos_dc D G S B
XM1 D G S B sg13_lv_nmos w=20u l=0.13u ng=4
.ends nmos_dc
