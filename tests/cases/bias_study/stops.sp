* Study stub: a deck that ends before its last line
.include corner.spice
Rx x 0 1k
Vx x 0 1

.control
set num_threads=1
op
let iout_ua = 1e6 * i(Vx)
echo "iout_ua = $&iout_ua"
.endc
.end
