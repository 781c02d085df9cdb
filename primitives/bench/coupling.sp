* Transformer coupling from the open-circuit voltages at 100 MHz, with the extraction's coupling card
Xdut la1 0 la2 0 0 transformer
Ia 0 la1 dc 0 ac 1
Ib 0 la2 dc 0 ac 0
Vgenerator kgen 0 dc {k_L1_L2}

.control
set num_threads=1
op

* Drive each coil in turn with the other one open
ac lin 1 100e6 100e6
let mutual = imag(v(la2)) / (2 * pi * frequency)
let primary = imag(v(la1)) / (2 * pi * frequency)
alter ia acmag=0
alter ib acmag=1
ac lin 1 100e6 100e6
let secondary = imag(v(la2)) / (2 * pi * frequency)

let k_generator = op1.kgen
let k_sim = real(ac1.mutual / sqrt(ac1.primary * secondary))
let k_error_pct = 100 * (k_sim - k_generator) / k_generator
let lg_nh = real(ac1.primary) * 1e9
let ld_nh = real(secondary) * 1e9
echo "k_generator = $&k_generator"
echo "k_sim = $&k_sim"
echo "k_error_pct = $&k_error_pct"
echo "lg_nh = $&lg_nh"
echo "ld_nh = $&ld_nh"
.endc
.end
