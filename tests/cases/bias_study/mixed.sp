* Study stub: a rising temperature factor over the kit's rppd, so that the worst point is not a corner
.include corner.spice
Bx x 0 V = 1 + 0.003 * (temper - 27)
XR x 0 0 rppd w=1u l=40u m=1 b=0

.control
set num_threads=1
op
let iout_ua = -1e6 * i(Bx) * 10 / 1.6
echo "iout_ua = $&iout_ua"
echo "deck complete"
.endc
.end
