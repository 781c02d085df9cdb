* 1:4 NMOS mirror ratio error with its output held at half the supply
Vdd vdd 0 {vdd}
Iref vdd g 100u
Vload db 0 {vdd / 2}
Xdut db g 0 mirror_n4

.control
set num_threads=1
op
let iout = -i(Vload)
let ratio_error_pct = 100 * (iout / (4 * 100u) - 1)
echo "ratio_error_pct = $&ratio_error_pct"
echo "vgs_v = $&v(g)"
.endc
.end
