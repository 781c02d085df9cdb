* Crossings stub: an instance of a cell that no netlist holds, which ngspice reports as an error
Vdd vdd 0 {vdd}
Xdut vdd 0 ibias1 ibias2 vcas rref bias
Xabsent vdd 0 absent_cell

.control
set num_threads=1
op
echo "i1_ma = 3"
echo "i2_ma = 3"
echo "headroom_v = 0.1"
echo "bias_ma = 1"
.endc
.end
