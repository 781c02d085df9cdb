* Attempt 2: VGS/R held by an amplifier, sense device near its ZTC point (the block's own circuit)
.include corner.spice
.include bias.spice
Vdd vdd 0 {vdd}
Vref rref 0 0
Vload1 ibias1 0 0.68
Vload2 ibias2 0 0.63
Xdut vdd 0 ibias1 ibias2 vcas rref bias

.control
set num_threads=1
op
let iout_ua = 1e6 * i(Vload1)
echo "iout_ua = $&iout_ua"
echo "deck complete"
.endc
.end
