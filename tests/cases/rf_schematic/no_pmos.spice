* Stage-1 pair with the pmos left out, so GP drives no gate
.subckt stage1_pair GN GP OUT VDD VSS
XM1N OUT GN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=40 rfmode=1
.ends stage1_pair
