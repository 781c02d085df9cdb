* Stage-1 pair with its pmos in a nested subcircuit, which the gate-resistance reader does not follow
.subckt half OUT GP VDD
XM1P OUT GP VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=60 rfmode=1
.ends half
.subckt stage1_pair GN GP OUT VDD VSS
XM1N OUT GN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=40 rfmode=1
Xhalf OUT GP VDD half
.ends stage1_pair
