* Stage-1 pair operating point on its bias loop (MD1 of the sizes file: two of M1N's 6 um fingers at 9 times ibias1, drain held at the output by MPR)
Vdd vdd 0 {vdd}
Vsense vdd vdd_pair 0
Ibias1 vdd vb1 50u
Cb1 vb1 0 2p
XMD1 r1 vb1 0 0 sg13_lv_nmos w=6u l=0.13u ng=1 m=2
XMPR r1 r1 vdd vdd sg13_lv_pmos w=7.5u l=0.5u ng=1 m=9
XMPC md r1 vdd vdd sg13_lv_pmos w=7.5u l=0.5u ng=1 m=1
XMND md md 0 0 sg13_lv_nmos w=8u l=2u ng=1 m=1
XMNS vb1 md 0 0 sg13_lv_nmos w=8u l=2u ng=1 m=1
Rgate vb1 gn 200k
Rf out gp 10k
Xdut gn gp out vdd_pair 0 stage1_pair

.control
set num_threads=1
op
let idd = i(Vsense) * 1000
echo "idd_ma = $&idd"
echo "vout_v = $&v(out)"
.endc
.end
