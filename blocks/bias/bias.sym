v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xbias"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 7 -100 -60 -80 -60 {}
L 7 -100 60 -80 60 {}
L 7 80 -40 100 -40 {}
L 7 80 0 100 0 {}
L 7 80 40 100 40 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vdd dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=vss dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=ibias1 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=ibias2 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=vcas dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=rref dir=inout}
T {vdd} -75 -67 0 0 0.2 0.2 {}
T {vss} -75 53 0 0 0.2 0.2 {}
T {rref} -75 -7 0 0 0.2 0.2 {}
T {ibias1} 75 -47 0 1 0.2 0.2 {}
T {ibias2} 75 -7 0 1 0.2 0.2 {}
T {vcas} 75 33 0 1 0.2 0.2 {}
T {@symname} -30 -100 0 0 0.3 0.3 {}
T {@name} -30 85 0 0 0.3 0.3 {}
