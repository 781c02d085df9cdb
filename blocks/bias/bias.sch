v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: PMOS mirror array on vp, set by an error amplifier that holds r at s;
the reference current is VGS over R1A and R1B plus the sink MNK's copy of a Banba core's current} -520 -700 0 0 0.5 0.5 {}
T {ports} -520 -540 0 0 0.4 0.4 {}
C {iopin.sym} -480 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -480 -440 0 0 {name=p2 lab=vss}
C {opin.sym} -480 -400 0 0 {name=p3 lab=ibias1}
C {opin.sym} -480 -360 0 0 {name=p4 lab=ibias2}
C {opin.sym} -480 -320 0 0 {name=p5 lab=vcas}
C {iopin.sym} -480 -280 0 0 {name=p6 lab=rref}
T {mirror array: sg13_lv_pmos units, w=32u l=2u, gates on vp
A on r, B on s, C on ibias1, E on ibias2, F on vcas, D dummies
rows as drawn: blocks/bias/array.tcl} -40 -560 0 0 0.4 0.4 {}
T {A, B} -240 -410 0 0 0.3 0.3 {}
T {C} -240 -250 0 0 0.3 0.3 {}
T {E} -240 -90 0 0 0.3 0.3 {}
T {F, D} -240 70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MA1 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -450 20 -430 {lab=vdd}
N 20 -370 20 -350 {lab=r}
C {lab_pin.sym} -20 -400 0 0 {name=MA1_g lab=vp}
C {lab_pin.sym} 20 -400 0 1 {name=MA1_b lab=vdd}
C {lab_pin.sym} 20 -450 0 1 {name=MA1_s lab=vdd}
C {lab_pin.sym} 20 -350 0 1 {name=MA1_d lab=r}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -400 0 0 {name=MA2 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 -450 180 -430 {lab=vdd}
N 180 -370 180 -350 {lab=r}
C {lab_pin.sym} 140 -400 0 0 {name=MA2_g lab=vp}
C {lab_pin.sym} 180 -400 0 1 {name=MA2_b lab=vdd}
C {lab_pin.sym} 180 -450 0 1 {name=MA2_s lab=vdd}
C {lab_pin.sym} 180 -350 0 1 {name=MA2_d lab=r}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MB1 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 -450 420 -430 {lab=vdd}
N 420 -370 420 -350 {lab=s}
C {lab_pin.sym} 380 -400 0 0 {name=MB1_g lab=vp}
C {lab_pin.sym} 420 -400 0 1 {name=MB1_b lab=vdd}
C {lab_pin.sym} 420 -450 0 1 {name=MB1_s lab=vdd}
C {lab_pin.sym} 420 -350 0 1 {name=MB1_d lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -400 0 0 {name=MB2 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 -450 580 -430 {lab=vdd}
N 580 -370 580 -350 {lab=s}
C {lab_pin.sym} 540 -400 0 0 {name=MB2_g lab=vp}
C {lab_pin.sym} 580 -400 0 1 {name=MB2_b lab=vdd}
C {lab_pin.sym} 580 -450 0 1 {name=MB2_s lab=vdd}
C {lab_pin.sym} 580 -350 0 1 {name=MB2_d lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MC1 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -290 20 -270 {lab=vdd}
N 20 -210 20 -190 {lab=ibias1}
C {lab_pin.sym} -20 -240 0 0 {name=MC1_g lab=vp}
C {lab_pin.sym} 20 -240 0 1 {name=MC1_b lab=vdd}
C {lab_pin.sym} 20 -290 0 1 {name=MC1_s lab=vdd}
C {lab_pin.sym} 20 -190 0 1 {name=MC1_d lab=ibias1}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -240 0 0 {name=MC2 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 -290 180 -270 {lab=vdd}
N 180 -210 180 -190 {lab=ibias1}
C {lab_pin.sym} 140 -240 0 0 {name=MC2_g lab=vp}
C {lab_pin.sym} 180 -240 0 1 {name=MC2_b lab=vdd}
C {lab_pin.sym} 180 -290 0 1 {name=MC2_s lab=vdd}
C {lab_pin.sym} 180 -190 0 1 {name=MC2_d lab=ibias1}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -240 0 0 {name=MC3 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 340 -290 340 -270 {lab=vdd}
N 340 -210 340 -190 {lab=ibias1}
C {lab_pin.sym} 300 -240 0 0 {name=MC3_g lab=vp}
C {lab_pin.sym} 340 -240 0 1 {name=MC3_b lab=vdd}
C {lab_pin.sym} 340 -290 0 1 {name=MC3_s lab=vdd}
C {lab_pin.sym} 340 -190 0 1 {name=MC3_d lab=ibias1}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -240 0 0 {name=MC4 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 500 -290 500 -270 {lab=vdd}
N 500 -210 500 -190 {lab=ibias1}
C {lab_pin.sym} 460 -240 0 0 {name=MC4_g lab=vp}
C {lab_pin.sym} 500 -240 0 1 {name=MC4_b lab=vdd}
C {lab_pin.sym} 500 -290 0 1 {name=MC4_s lab=vdd}
C {lab_pin.sym} 500 -190 0 1 {name=MC4_d lab=ibias1}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -240 0 0 {name=MC5 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 660 -290 660 -270 {lab=vdd}
N 660 -210 660 -190 {lab=ibias1}
C {lab_pin.sym} 620 -240 0 0 {name=MC5_g lab=vp}
C {lab_pin.sym} 660 -240 0 1 {name=MC5_b lab=vdd}
C {lab_pin.sym} 660 -290 0 1 {name=MC5_s lab=vdd}
C {lab_pin.sym} 660 -190 0 1 {name=MC5_d lab=ibias1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=ME1 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -130 20 -110 {lab=vdd}
N 20 -50 20 -30 {lab=ibias2}
C {lab_pin.sym} -20 -80 0 0 {name=ME1_g lab=vp}
C {lab_pin.sym} 20 -80 0 1 {name=ME1_b lab=vdd}
C {lab_pin.sym} 20 -130 0 1 {name=ME1_s lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=ME1_d lab=ibias2}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -80 0 0 {name=ME2 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 -130 180 -110 {lab=vdd}
N 180 -50 180 -30 {lab=ibias2}
C {lab_pin.sym} 140 -80 0 0 {name=ME2_g lab=vp}
C {lab_pin.sym} 180 -80 0 1 {name=ME2_b lab=vdd}
C {lab_pin.sym} 180 -130 0 1 {name=ME2_s lab=vdd}
C {lab_pin.sym} 180 -30 0 1 {name=ME2_d lab=ibias2}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -80 0 0 {name=ME3 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 340 -130 340 -110 {lab=vdd}
N 340 -50 340 -30 {lab=ibias2}
C {lab_pin.sym} 300 -80 0 0 {name=ME3_g lab=vp}
C {lab_pin.sym} 340 -80 0 1 {name=ME3_b lab=vdd}
C {lab_pin.sym} 340 -130 0 1 {name=ME3_s lab=vdd}
C {lab_pin.sym} 340 -30 0 1 {name=ME3_d lab=ibias2}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -80 0 0 {name=ME4 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 500 -130 500 -110 {lab=vdd}
N 500 -50 500 -30 {lab=ibias2}
C {lab_pin.sym} 460 -80 0 0 {name=ME4_g lab=vp}
C {lab_pin.sym} 500 -80 0 1 {name=ME4_b lab=vdd}
C {lab_pin.sym} 500 -130 0 1 {name=ME4_s lab=vdd}
C {lab_pin.sym} 500 -30 0 1 {name=ME4_d lab=ibias2}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -80 0 0 {name=ME5 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 660 -130 660 -110 {lab=vdd}
N 660 -50 660 -30 {lab=ibias2}
C {lab_pin.sym} 620 -80 0 0 {name=ME5_g lab=vp}
C {lab_pin.sym} 660 -80 0 1 {name=ME5_b lab=vdd}
C {lab_pin.sym} 660 -130 0 1 {name=ME5_s lab=vdd}
C {lab_pin.sym} 660 -30 0 1 {name=ME5_d lab=ibias2}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -80 0 0 {name=ME6 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 -130 820 -110 {lab=vdd}
N 820 -50 820 -30 {lab=ibias2}
C {lab_pin.sym} 780 -80 0 0 {name=ME6_g lab=vp}
C {lab_pin.sym} 820 -80 0 1 {name=ME6_b lab=vdd}
C {lab_pin.sym} 820 -130 0 1 {name=ME6_s lab=vdd}
C {lab_pin.sym} 820 -30 0 1 {name=ME6_d lab=ibias2}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -80 0 0 {name=ME7 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 980 -130 980 -110 {lab=vdd}
N 980 -50 980 -30 {lab=ibias2}
C {lab_pin.sym} 940 -80 0 0 {name=ME7_g lab=vp}
C {lab_pin.sym} 980 -80 0 1 {name=ME7_b lab=vdd}
C {lab_pin.sym} 980 -130 0 1 {name=ME7_s lab=vdd}
C {lab_pin.sym} 980 -30 0 1 {name=ME7_d lab=ibias2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -80 0 0 {name=ME8 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1140 -130 1140 -110 {lab=vdd}
N 1140 -50 1140 -30 {lab=ibias2}
C {lab_pin.sym} 1100 -80 0 0 {name=ME8_g lab=vp}
C {lab_pin.sym} 1140 -80 0 1 {name=ME8_b lab=vdd}
C {lab_pin.sym} 1140 -130 0 1 {name=ME8_s lab=vdd}
C {lab_pin.sym} 1140 -30 0 1 {name=ME8_d lab=ibias2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -80 0 0 {name=ME9 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1300 -130 1300 -110 {lab=vdd}
N 1300 -50 1300 -30 {lab=ibias2}
C {lab_pin.sym} 1260 -80 0 0 {name=ME9_g lab=vp}
C {lab_pin.sym} 1300 -80 0 1 {name=ME9_b lab=vdd}
C {lab_pin.sym} 1300 -130 0 1 {name=ME9_s lab=vdd}
C {lab_pin.sym} 1300 -30 0 1 {name=ME9_d lab=ibias2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -80 0 0 {name=ME10 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 -130 1460 -110 {lab=vdd}
N 1460 -50 1460 -30 {lab=ibias2}
C {lab_pin.sym} 1420 -80 0 0 {name=ME10_g lab=vp}
C {lab_pin.sym} 1460 -80 0 1 {name=ME10_b lab=vdd}
C {lab_pin.sym} 1460 -130 0 1 {name=ME10_s lab=vdd}
C {lab_pin.sym} 1460 -30 0 1 {name=ME10_d lab=ibias2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -80 0 0 {name=ME11 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 -130 1620 -110 {lab=vdd}
N 1620 -50 1620 -30 {lab=ibias2}
C {lab_pin.sym} 1580 -80 0 0 {name=ME11_g lab=vp}
C {lab_pin.sym} 1620 -80 0 1 {name=ME11_b lab=vdd}
C {lab_pin.sym} 1620 -130 0 1 {name=ME11_s lab=vdd}
C {lab_pin.sym} 1620 -30 0 1 {name=ME11_d lab=ibias2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -80 0 0 {name=ME12 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1780 -130 1780 -110 {lab=vdd}
N 1780 -50 1780 -30 {lab=ibias2}
C {lab_pin.sym} 1740 -80 0 0 {name=ME12_g lab=vp}
C {lab_pin.sym} 1780 -80 0 1 {name=ME12_b lab=vdd}
C {lab_pin.sym} 1780 -130 0 1 {name=ME12_s lab=vdd}
C {lab_pin.sym} 1780 -30 0 1 {name=ME12_d lab=ibias2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=MF1 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 30 20 50 {lab=vdd}
N 20 110 20 130 {lab=vcas}
C {lab_pin.sym} -20 80 0 0 {name=MF1_g lab=vp}
C {lab_pin.sym} 20 80 0 1 {name=MF1_b lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=MF1_s lab=vdd}
C {lab_pin.sym} 20 130 0 1 {name=MF1_d lab=vcas}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 80 0 0 {name=MF2 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 30 180 50 {lab=vdd}
N 180 110 180 130 {lab=vcas}
C {lab_pin.sym} 140 80 0 0 {name=MF2_g lab=vp}
C {lab_pin.sym} 180 80 0 1 {name=MF2_b lab=vdd}
C {lab_pin.sym} 180 30 0 1 {name=MF2_s lab=vdd}
C {lab_pin.sym} 180 130 0 1 {name=MF2_d lab=vcas}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 80 0 0 {name=MF3 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 340 30 340 50 {lab=vdd}
N 340 110 340 130 {lab=vcas}
C {lab_pin.sym} 300 80 0 0 {name=MF3_g lab=vp}
C {lab_pin.sym} 340 80 0 1 {name=MF3_b lab=vdd}
C {lab_pin.sym} 340 30 0 1 {name=MF3_s lab=vdd}
C {lab_pin.sym} 340 130 0 1 {name=MF3_d lab=vcas}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 80 0 0 {name=MF4 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 500 30 500 50 {lab=vdd}
N 500 110 500 130 {lab=vcas}
C {lab_pin.sym} 460 80 0 0 {name=MF4_g lab=vp}
C {lab_pin.sym} 500 80 0 1 {name=MF4_b lab=vdd}
C {lab_pin.sym} 500 30 0 1 {name=MF4_s lab=vdd}
C {lab_pin.sym} 500 130 0 1 {name=MF4_d lab=vcas}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 80 0 0 {name=MF5 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 660 30 660 50 {lab=vdd}
N 660 110 660 130 {lab=vcas}
C {lab_pin.sym} 620 80 0 0 {name=MF5_g lab=vp}
C {lab_pin.sym} 660 80 0 1 {name=MF5_b lab=vdd}
C {lab_pin.sym} 660 30 0 1 {name=MF5_s lab=vdd}
C {lab_pin.sym} 660 130 0 1 {name=MF5_d lab=vcas}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 80 0 0 {name=MD1 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 30 820 50 {lab=vdd}
N 820 110 820 130 {lab=vdd}
C {lab_pin.sym} 780 80 0 0 {name=MD1_g lab=vdd}
C {lab_pin.sym} 820 80 0 1 {name=MD1_b lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=MD1_s lab=vdd}
C {lab_pin.sym} 820 130 0 1 {name=MD1_d lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 80 0 0 {name=MD2 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 980 30 980 50 {lab=vdd}
N 980 110 980 130 {lab=vdd}
C {lab_pin.sym} 940 80 0 0 {name=MD2_g lab=vdd}
C {lab_pin.sym} 980 80 0 1 {name=MD2_b lab=vdd}
C {lab_pin.sym} 980 30 0 1 {name=MD2_s lab=vdd}
C {lab_pin.sym} 980 130 0 1 {name=MD2_d lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 80 0 0 {name=MD3 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1140 30 1140 50 {lab=vdd}
N 1140 110 1140 130 {lab=vdd}
C {lab_pin.sym} 1100 80 0 0 {name=MD3_g lab=vdd}
C {lab_pin.sym} 1140 80 0 1 {name=MD3_b lab=vdd}
C {lab_pin.sym} 1140 30 0 1 {name=MD3_s lab=vdd}
C {lab_pin.sym} 1140 130 0 1 {name=MD3_d lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 80 0 0 {name=MD4 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1300 30 1300 50 {lab=vdd}
N 1300 110 1300 130 {lab=vdd}
C {lab_pin.sym} 1260 80 0 0 {name=MD4_g lab=vdd}
C {lab_pin.sym} 1300 80 0 1 {name=MD4_b lab=vdd}
C {lab_pin.sym} 1300 30 0 1 {name=MD4_s lab=vdd}
C {lab_pin.sym} 1300 130 0 1 {name=MD4_d lab=vdd}
T {reference} -40 250 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 420 0 0 {name=MS w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 420 180 360 {lab=s}
N 180 360 220 360 {lab=s}
N 220 360 220 390 {lab=s}
N 220 340 220 360 {lab=s}
N 220 450 220 470 {lab=vss}
C {lab_pin.sym} 220 340 0 1 {name=MS_d lab=s}
C {lab_pin.sym} 220 420 0 1 {name=MS_b lab=vss}
C {lab_pin.sym} 220 470 0 1 {name=MS_s lab=vss}
C {sg13g2_pr/rppd.sym} 40 420 0 0 {name=R1A w=1u l=59.15u model=rppd body=vss spiceprefix=X b=0 m=1}
N 40 370 40 390 {lab=r}
C {lab_pin.sym} 40 370 0 1 {name=R1A_p lab=r}
C {lab_pin.sym} 40 450 0 1 {name=R1A_m lab=n1}
C {sg13g2_pr/rppd.sym} 40 560 0 0 {name=R1B w=1u l=59.15u model=rppd body=vss spiceprefix=X b=0 m=1}
N 40 590 40 610 {lab=rref}
C {lab_pin.sym} 40 530 0 1 {name=R1B_p lab=n1}
C {lab_pin.sym} 40 610 0 1 {name=R1B_m lab=rref}
T {error amplifier} 440 250 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 680 0 0 {name=MT w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 600 640 650 {lab=t}
N 640 710 640 730 {lab=vss}
C {lab_pin.sym} 600 680 0 0 {name=MT_g lab=s}
C {lab_pin.sym} 640 680 0 1 {name=MT_b lab=vss}
C {lab_pin.sym} 640 730 0 1 {name=MT_s lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=MI1 w=20u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 550 540 600 {lab=t}
N 540 600 640 600 {lab=t}
C {lab_pin.sym} 500 520 0 0 {name=MI1_g lab=r}
C {lab_pin.sym} 540 600 0 0 {name=MI1_s lab=t}
C {lab_pin.sym} 540 520 0 1 {name=MI1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=MI2 w=20u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 550 740 600 {lab=t}
N 640 600 740 600 {lab=t}
C {lab_pin.sym} 700 520 0 0 {name=MI2_g lab=s}
C {lab_pin.sym} 740 520 0 1 {name=MI2_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 360 0 0 {name=ML1 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 300 540 330 {lab=vdd}
N 540 390 540 440 {lab=m}
N 540 440 540 490 {lab=m}
N 500 360 500 440 {lab=m}
N 500 440 540 440 {lab=m}
C {lab_pin.sym} 540 300 0 0 {name=ML1_s lab=vdd}
C {lab_pin.sym} 500 440 0 0 {name=ML1_g lab=m}
C {lab_pin.sym} 540 360 0 1 {name=ML1_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 360 0 0 {name=ML2 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 300 740 300 {lab=vdd}
N 740 300 740 330 {lab=vdd}
N 700 360 700 440 {lab=m}
N 540 440 700 440 {lab=m}
N 740 390 740 440 {lab=vp}
N 740 440 740 490 {lab=vp}
N 740 440 800 440 {lab=vp}
C {lab_pin.sym} 740 360 0 1 {name=ML2_b lab=vdd}
C {lab_pin.sym} 800 440 0 1 {name=ML2_d lab=vp}
T {start-up} 940 250 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 360 0 0 {name=MS3 w=1u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 310 1020 330 {lab=vdd}
N 1020 390 1020 440 {lab=st}
C {lab_pin.sym} 980 360 0 0 {name=MS3_g lab=vss}
C {lab_pin.sym} 1020 360 0 1 {name=MS3_b lab=vdd}
C {lab_pin.sym} 1020 310 0 1 {name=MS3_s lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 520 0 0 {name=MS2 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 440 1020 490 {lab=st}
N 1020 550 1020 570 {lab=vss}
C {lab_pin.sym} 980 520 0 0 {name=MS2_g lab=s}
C {lab_pin.sym} 1020 520 0 1 {name=MS2_b lab=vss}
C {lab_pin.sym} 1020 570 0 1 {name=MS2_s lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MS1 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 440 1140 440 {lab=st}
N 1140 440 1140 520 {lab=st}
N 1140 520 1180 520 {lab=st}
N 1220 470 1220 490 {lab=vp}
N 1220 550 1220 570 {lab=vss}
C {lab_pin.sym} 1140 440 0 1 {name=MS1_g lab=st}
C {lab_pin.sym} 1220 520 0 1 {name=MS1_b lab=vss}
C {lab_pin.sym} 1220 470 0 1 {name=MS1_d lab=vp}
C {lab_pin.sym} 1220 570 0 1 {name=MS1_s lab=vss}
T {vcas replica} 1360 250 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 400 0 0 {name=MV w=1.35u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 400 1420 340 {lab=vcas}
N 1420 340 1460 340 {lab=vcas}
N 1460 340 1460 370 {lab=vcas}
N 1460 320 1460 340 {lab=vcas}
N 1460 430 1460 460 {lab=y}
N 1460 460 1460 490 {lab=y}
N 1400 460 1460 460 {lab=y}
C {lab_pin.sym} 1460 320 0 1 {name=MV_d lab=vcas}
C {lab_pin.sym} 1460 400 0 1 {name=MV_b lab=vss}
C {lab_pin.sym} 1400 460 0 0 {name=MV_s lab=y}
C {sg13g2_pr/rppd.sym} 1460 520 0 0 {name=R2 w=1u l=21u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1460 550 1460 570 {lab=vss}
C {lab_pin.sym} 1460 570 0 1 {name=R2_m lab=vss}
T {Banba core: MPA, MPB and MPO on vpb, Q1 and Q2 pnpMPA of area 1:8, RB the PTAT resistor,
RA and RC the CTAT legs tapped at ta and tc for the amplifier MJ1, MJ2 with load MK1, MK2} -40 860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPA w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=MPA_g lab=vpb}
C {lab_pin.sym} 20 1000 0 1 {name=MPA_b lab=vdd}
C {lab_pin.sym} 20 970 0 1 {name=MPA_s lab=vdd}
C {lab_pin.sym} 20 1030 0 1 {name=MPA_d lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1000 0 0 {name=MPB w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 1000 0 0 {name=MPB_g lab=vpb}
C {lab_pin.sym} 180 1000 0 1 {name=MPB_b lab=vdd}
C {lab_pin.sym} 180 970 0 1 {name=MPB_s lab=vdd}
C {lab_pin.sym} 180 1030 0 1 {name=MPB_d lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1000 0 0 {name=MPO w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 1000 0 0 {name=MPO_g lab=vpb}
C {lab_pin.sym} 340 1000 0 1 {name=MPO_b lab=vdd}
C {lab_pin.sym} 340 970 0 1 {name=MPO_s lab=vdd}
C {lab_pin.sym} 340 1030 0 1 {name=MPO_d lab=o}
C {sg13g2_pr/pnpMPA.sym} 0 1160 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=1e-6 l=2e-6 m=1}
C {lab_pin.sym} 20 1130 0 1 {name=Q1_e lab=a}
C {lab_pin.sym} -20 1160 0 0 {name=Q1_b lab=vss}
C {lab_pin.sym} 20 1190 0 1 {name=Q1_c lab=vss}
C {sg13g2_pr/rppd.sym} 180 1160 0 0 {name=RB w=1u l=34.29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 1130 0 1 {name=RB_p lab=b}
C {lab_pin.sym} 180 1190 0 1 {name=RB_m lab=q}
C {sg13g2_pr/pnpMPA.sym} 160 1320 0 0 {name=Q2 model=pnpMPA spiceprefix=X w=4e-6 l=4e-6 m=1}
C {lab_pin.sym} 180 1290 0 1 {name=Q2_e lab=q}
C {lab_pin.sym} 140 1320 0 0 {name=Q2_b lab=vss}
C {lab_pin.sym} 180 1350 0 1 {name=Q2_c lab=vss}
C {sg13g2_pr/rppd.sym} 480 1000 0 0 {name=RA1 w=1u l=80.04u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 970 0 1 {name=RA1_p lab=a}
C {lab_pin.sym} 480 1030 0 1 {name=RA1_m lab=na1}
C {sg13g2_pr/rppd.sym} 480 1140 0 0 {name=RA2 w=1u l=80.04u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1110 0 1 {name=RA2_p lab=na1}
C {lab_pin.sym} 480 1170 0 1 {name=RA2_m lab=ta}
C {sg13g2_pr/rppd.sym} 480 1280 0 0 {name=RA3 w=1u l=97.82u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1250 0 1 {name=RA3_p lab=ta}
C {lab_pin.sym} 480 1310 0 1 {name=RA3_m lab=na2}
C {sg13g2_pr/rppd.sym} 480 1420 0 0 {name=RA4 w=1u l=97.82u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1390 0 1 {name=RA4_p lab=na2}
C {lab_pin.sym} 480 1450 0 1 {name=RA4_m lab=vss}
C {sg13g2_pr/rppd.sym} 640 1000 0 0 {name=RC1 w=1u l=76.03u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 970 0 1 {name=RC1_p lab=b}
C {lab_pin.sym} 640 1030 0 1 {name=RC1_m lab=nc1}
C {sg13g2_pr/rppd.sym} 640 1140 0 0 {name=RC2 w=1u l=76.03u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1110 0 1 {name=RC2_p lab=nc1}
C {lab_pin.sym} 640 1170 0 1 {name=RC2_m lab=tc}
C {sg13g2_pr/rppd.sym} 640 1280 0 0 {name=RC3 w=1u l=92.93u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1250 0 1 {name=RC3_p lab=tc}
C {lab_pin.sym} 640 1310 0 1 {name=RC3_m lab=nc2}
C {sg13g2_pr/rppd.sym} 640 1420 0 0 {name=RC4 w=1u l=92.93u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1390 0 1 {name=RC4_p lab=nc2}
C {lab_pin.sym} 640 1450 0 1 {name=RC4_m lab=vss}
T {core amplifier} 800 860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1000 0 0 {name=MK1 w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1000 0 0 {name=MK1_g lab=mb}
C {lab_pin.sym} 840 1000 0 1 {name=MK1_b lab=vdd}
C {lab_pin.sym} 840 970 0 1 {name=MK1_s lab=vdd}
C {lab_pin.sym} 840 1030 0 1 {name=MK1_d lab=mb}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1000 0 0 {name=MK2 w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1000 0 0 {name=MK2_g lab=mb}
C {lab_pin.sym} 1000 1000 0 1 {name=MK2_b lab=vdd}
C {lab_pin.sym} 1000 970 0 1 {name=MK2_s lab=vdd}
C {lab_pin.sym} 1000 1030 0 1 {name=MK2_d lab=vpb}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1160 0 0 {name=MJ1 w=20u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1160 0 0 {name=MJ1_g lab=tc}
C {lab_pin.sym} 840 1160 0 1 {name=MJ1_b lab=vss}
C {lab_pin.sym} 840 1130 0 1 {name=MJ1_d lab=mb}
C {lab_pin.sym} 840 1190 0 1 {name=MJ1_s lab=tb}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1160 0 0 {name=MJ2 w=20u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1160 0 0 {name=MJ2_g lab=ta}
C {lab_pin.sym} 1000 1160 0 1 {name=MJ2_b lab=vss}
C {lab_pin.sym} 1000 1130 0 1 {name=MJ2_d lab=vpb}
C {lab_pin.sym} 1000 1190 0 1 {name=MJ2_s lab=tb}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1320 0 0 {name=MTB w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1320 0 0 {name=MTB_g lab=s}
C {lab_pin.sym} 840 1320 0 1 {name=MTB_b lab=vss}
C {lab_pin.sym} 840 1290 0 1 {name=MTB_d lab=tb}
C {lab_pin.sym} 840 1350 0 1 {name=MTB_s lab=vss}
T {sink: MND takes MPO's copy, MNK draws it from r into rref} 1140 860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1160 0 0 {name=MND w=8u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1160 0 0 {name=MND_g lab=o}
C {lab_pin.sym} 1180 1160 0 1 {name=MND_b lab=vss}
C {lab_pin.sym} 1180 1130 0 1 {name=MND_d lab=o}
C {lab_pin.sym} 1180 1190 0 1 {name=MND_s lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1160 0 0 {name=MNK w=2.87u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1160 0 0 {name=MNK_g lab=o}
C {lab_pin.sym} 1340 1160 0 1 {name=MNK_b lab=vss}
C {lab_pin.sym} 1340 1130 0 1 {name=MNK_d lab=r}
C {lab_pin.sym} 1340 1190 0 1 {name=MNK_s lab=rref}
T {core start-up} 1480 860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MSB3 w=1u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1000 0 0 {name=MSB3_g lab=vss}
C {lab_pin.sym} 1520 1000 0 1 {name=MSB3_b lab=vdd}
C {lab_pin.sym} 1520 970 0 1 {name=MSB3_s lab=vdd}
C {lab_pin.sym} 1520 1030 0 1 {name=MSB3_d lab=stb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1160 0 0 {name=MSB2 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1160 0 0 {name=MSB2_g lab=a}
C {lab_pin.sym} 1520 1160 0 1 {name=MSB2_b lab=vss}
C {lab_pin.sym} 1520 1130 0 1 {name=MSB2_d lab=stb}
C {lab_pin.sym} 1520 1190 0 1 {name=MSB2_s lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1160 0 0 {name=MSB1 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 1160 0 0 {name=MSB1_g lab=stb}
C {lab_pin.sym} 1680 1160 0 1 {name=MSB1_b lab=vss}
C {lab_pin.sym} 1680 1130 0 1 {name=MSB1_d lab=vpb}
C {lab_pin.sym} 1680 1190 0 1 {name=MSB1_s lab=vss}
