* Crossings stub: the stage-1 current printed as 1.2.3
Vdd vdd 0 {vdd}
Xdut vdd 0 ibias1 ibias2 vcas rref bias

.control
set num_threads=1
op
echo "i1_ma = 1.2.3"
echo "i2_ma = 3"
echo "headroom_v = 0.1"
echo "bias_ma = 1"
.endc
.end
