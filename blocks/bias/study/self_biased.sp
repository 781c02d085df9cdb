* Attempt 1: self-biased VGS/R reference, sense device near its ZTC point
.include corner.spice
Vdd vdd 0 {vdd}

* mirror, sense device, follower and resistor
XP1 b b vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
XP2 a b vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
XN1 a g 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
XN2 b a g 0 sg13_lv_nmos w=40u l=0.5u ng=1 m=1
XR g 0 0 rppd w=1u l=180u m=1 b=0

* output copy into a load at 0.7 V
XP3 o b vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
Vo o 0 0.7
.nodeset v(a)=0.9 v(b)=0.6 v(g)=0.45

.control
set num_threads=1
op
let iout_ua = 1e6 * i(Vo)
echo "iout_ua = $&iout_ua"
echo "deck complete"
.endc
.end
