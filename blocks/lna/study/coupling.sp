* LNA input at 5.4 GHz against the coupling of Lg and Ld
.include corner.spice
.include cell.spice
Vdd vdd 0 {vdd}
Vin in 0 dc 0 ac 1 portnum 1 z0 50
Vout out 0 dc 0 ac 0 portnum 2 z0 50
Xdut vdd 0 in out lna

.control
set num_threads=1
sp lin 2000 10meg 20g

* Edwards-Sinsky mu over the sweep and at 5.4 GHz (point 539)
let delta = S_1_1 * S_2_2 - S_1_2 * S_2_1
let s11_conj = real(S_1_1) - j(imag(S_1_1))
let mu = (1 - mag(S_1_1)^2) / (mag(S_2_2 - delta * s11_conj) + mag(S_1_2 * S_2_1))
let mu_min = vecmin(mu)
let mu_5g4 = mu[539]
let s11_5g4_db = db(S_1_1[539])
let s21_5g4_db = db(S_2_1[539])
let zin = 50 * (1 + S_1_1[539]) / (1 - S_1_1[539])
let rezin_5g4 = real(zin)
let imzin_5g4 = imag(zin)
let s11_band = db(S_1_1[239,539])
let s11_max_db = vecmax(s11_band)
echo "s11_5g4_db = $&s11_5g4_db"
echo "s21_5g4_db = $&s21_5g4_db"
echo "mu_5g4 = $&mu_5g4"
echo "mu_min = $&mu_min"
echo "rezin_5g4 = $&rezin_5g4"
echo "imzin_5g4 = $&imzin_5g4"
echo "s11_max_db = $&s11_max_db"
echo "deck complete"
.endc
.end
