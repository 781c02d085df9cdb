* Bias block supply current with its outputs loaded
Vdd vdd 0 {vdd}
Vref rref 0 0
Vload1 ibias1 0 0.68
Vload2 ibias2 0 0.63
Xdut vdd 0 ibias1 ibias2 vcas rref bias

.control
set num_threads=1
op
let idd_ma = -1e3 * i(Vdd)
echo "idd_ma = $&idd_ma"
.endc
.end
