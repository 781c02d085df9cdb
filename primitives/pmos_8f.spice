* pmos_8f: sg13_lv_pmos finger array in its body ring
.subckt pmos_8f D G S B
XM1 D G S B sg13_lv_pmos w=16u l=0.13u ng=8
.ends pmos_8f
