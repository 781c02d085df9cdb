* ring: pmos in its n-well ring, inside a substrate ring
.subckt ring D G S VDD VSS
XM1 D G S VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends ring
