* Stage-1 pair with a MOS line cut short
.subckt stage1_pair GN GP OUT VDD VSS
XM1N OUT GN VSS sg13_lv_nmos
XM1P OUT GP VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=60 rfmode=1
.ends stage1_pair
