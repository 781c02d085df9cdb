* Written by xschem from blocks/bias/bias.sch as it stood at commit c6c069e (VGS/R alone, before the Banba core), kept for the reference study; do not edit.
.subckt bias vdd vss ibias1 ibias2 vcas rref
*.PININFO vdd:B vss:B ibias1:O ibias2:O vcas:O rref:B
XMA1 r vp vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XMA2 r vp vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XMB1 s vp vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XMB2 s vp vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XMC1 ibias1 vp vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XMC2 ibias1 vp vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XMC3 ibias1 vp vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XMC4 ibias1 vp vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XMC5 ibias1 vp vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XME1 ibias2 vp vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XME2 ibias2 vp vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XME3 ibias2 vp vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XME4 ibias2 vp vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XME5 ibias2 vp vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XME6 ibias2 vp vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XME7 ibias2 vp vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XME8 ibias2 vp vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XME9 ibias2 vp vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XME10 ibias2 vp vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XME11 ibias2 vp vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XME12 ibias2 vp vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XMF1 vcas vp vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XMF2 vcas vp vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XMF3 vcas vp vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XMF4 vcas vp vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XMF5 vcas vp vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XMD1 vdd vdd vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XMD2 vdd vdd vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XMD3 vdd vdd vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XMD4 vdd vdd vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1
XMS s s vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
XR1 r rref vss rppd w=1u l=88.5u m=1 b=0
XMT t s vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
XMI1 m r t vss sg13_lv_nmos w=20u l=1u ng=1 m=1
XMI2 vp s t vss sg13_lv_nmos w=20u l=1u ng=1 m=1
XML1 m m vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
XML2 vp m vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
XMS3 st vss vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=1
XMS2 st s vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XMS1 vp st vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XMV vcas vcas y vss sg13_lv_nmos w=1.35u l=0.13u ng=1 m=1
XR2 y vss vss rppd w=1u l=21u m=1 b=0
.ends
