* LNA band figures for the closure study: S-parameters, the .sp noise figure and noise parameters, supply current
Vdd vdd 0 {vdd}
Vin in 0 dc 0 ac 1 portnum 1 z0 50
Vout out 0 dc 0 ac 0 portnum 2 z0 50
Xdut vdd 0 in out lna
* The default solver: with KLU, ngspice-45's .sp gives noise parameters
* far off its .noise (NF 1.05 dB against 4.68 dB at slow_hot, 5.4 GHz)

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
op
let idd_ma = -1e3 * i(Vdd)
echo "idd_ma = $&idd_ma"
let stage1_ma = 1e3 * @n.xdut.xm1n.nsg13_lv_nmos[ids]
echo "stage1_ma = $&stage1_ma"

* 31 points over the band with the noise parameters; NF, NFmin and Rn are
* for a source at the circuit's temperature
sp lin 31 2.4g 5.4g 1
let s11_db = db(S_1_1)
let s21_db = db(S_2_1)
let s22_db = db(S_2_2)
let nf_db = real(NF)
let nfmin_db = real(NFmin)
let rn_ohm = real(Rn)
let zin = 50 * (1 + S_1_1) / (1 - S_1_1)
let zin_re = real(zin)
let zin_im = imag(zin)
let zopt = 50 * (1 + SOpt) / (1 - SOpt)
let zopt_re = real(zopt)
let zopt_im = imag(zopt)
wrdata band.txt s11_db s21_db s22_db nf_db nfmin_db rn_ohm zin_re zin_im zopt_re zopt_im

* Stability from 50 MHz to 20 GHz: the least Edwards-Sinsky mu with its
* frequency, and the least mu from 1 to 20 GHz, away from the AC
* coupling's near-lossless ports at the low end
sp lin 400 50meg 20g
* point 19 is 1 GHz
let delta = S_1_1 * S_2_2 - S_1_2 * S_2_1
let s11_conj = real(S_1_1) - j(imag(S_1_1))
let mu = (1 - mag(S_1_1)^2) / (mag(S_2_2 - delta * s11_conj) + mag(S_1_2 * S_2_1))
let mu_min = vecmin(mu)
let mu_high = vecmin(mu[19,399])
let at = frequency[0]
let i = 0
while i < length(mu)
  if mu[i] = mu_min
    let at = frequency[i]
  end
  let i = i + 1
end
let mu_ghz = real(at) / 1e9
echo "mu_min = $&mu_min"
echo "mu_ghz = $&mu_ghz"
echo "mu_high = $&mu_high"
echo "deck complete"
.endc
.end
