* Attempt 3: PTAT plus CTAT currents over rppd
.include corner.spice
Vdd vdd 0 {vdd}

* CTAT: VGS of a weak-inversion diode forced across rppd by an amplifier
XPA r vp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
XPB s vp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
XNS s s 0 0 sg13_lv_nmos w=20u l=1u ng=1 m=1
XR1 r 0 0 rppd w=1u l=120u m=1 b=0
XT t s 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XI1 m r t 0 sg13_lv_nmos w=20u l=1u ng=1 m=1
XI2 vp s t 0 sg13_lv_nmos w=20u l=1u ng=1 m=1
XL1 m m vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
XL2 vp m vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1

* PTAT: beta multiplier on rppd, K = 8
XQ1 b b vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
XQ2 a b vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
XM1 a a 0 0 sg13_lv_nmos w=5u l=1u ng=1 m=1
XM2 b a e 0 sg13_lv_nmos w=40u l=1u ng=1 m=1
XR2 e 0 0 rppd w=1u l=41u m=1 b=0

* sum into a load at 0.7 V
XO1 o vp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
XO2 o b vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
Vo o 0 0.7
.nodeset v(r)=0.3 v(s)=0.3 v(vp)=0.5 v(b)=0.5 v(a)=0.3 v(e)=0.07

.control
set num_threads=1
op
let iout_ua = 1e6 * i(Vo)
echo "iout_ua = $&iout_ua"
echo "deck complete"
.endc
.end
