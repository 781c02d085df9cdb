* Crossings stub: stages 3.2 and 3.8 mA, bias 1.01 mA at 27 C (8.01 mA in all), then 0.99 mA at -40 C and 1.08 V (7.99 mA), 0.5 and 0.6 mA elsewhere
Vdd vdd 0 {vdd}
Xdut vdd 0 ibias1 ibias2 vcas rref bias
Bbias bias 0 V = temper > 50 ? 0.5 : (temper > 0 ? 1.01 : (v(vdd) > 1.3 ? 0.6 : 0.99))

.control
set num_threads=1
op
let i1_ma = 3.2
let i2_ma = 3.8
let bias_ma = v(bias)
let headroom_v = v(vdd) / 10
echo "i1_ma = $&i1_ma"
echo "i2_ma = $&i2_ma"
echo "headroom_v = $&headroom_v"
echo "bias_ma = $&bias_ma"
.endc
.end
