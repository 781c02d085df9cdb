* Stage-1 pair written as one instance of all fingers, the form that carries rgo once
.subckt stage1_pair GN GP OUT VDD VSS
XM1N OUT GN VSS VSS sg13_lv_nmos w=120u l=0.13u ng=40 rfmode=1
XM1P OUT GP VDD VDD sg13_lv_pmos w=300u l=0.13u ng=60 rfmode=1
.ends stage1_pair
