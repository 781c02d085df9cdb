* pmos_dc: sg13_lv_pmos finger array in its body ring
.subckt pmos_dc D G S B
XM1 D G S B sg13_lv_pmos w=20u l=0.13u ng=4
.ends pmos_dc
