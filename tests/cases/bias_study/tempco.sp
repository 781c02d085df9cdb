* Study stub: a current that rises with the square of the supply and 0.2% per kelvin
.include corner.spice
Bx x 0 V = 10 * ({vdd} / 1.2) * ({vdd} / 1.2) * (1 + 0.002 * (temper - 27))
Rx x 0 1k

.control
set num_threads=1
op
let iout_ua = v(x)
echo "iout_ua = $&iout_ua"
echo "deck complete"
.endc
.end
