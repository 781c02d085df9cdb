* Stage-1 pair in the extracted form without rfmode, so the card has no gate resistance
.subckt stage1_pair GN GP OUT VDD VSS
XM1N OUT GN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=40
XM1P OUT GP VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=60
.ends stage1_pair
