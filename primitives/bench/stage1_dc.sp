* Stage-1 pair operating point with its 1:30 mirror diode (MD1 of the sizes file: one finger of a thirtieth of M1N's width)
Vdd vdd 0 {vdd}
Vsense vdd vdd_pair 0
Iref vdd bias 100u
XMD bias bias 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
Rgate bias gn 20k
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
