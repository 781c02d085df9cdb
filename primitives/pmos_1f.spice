* pmos_1f: sg13_lv_pmos finger array in its body ring
.subckt pmos_1f D G S B
XM1 D G S B sg13_lv_pmos w=1u l=0.13u ng=1
.ends pmos_1f
