* Crossings stub: error +10.01% at 85 C and 1.08 V, then -12% at -40 C and 1.32 V, +9.99% at 27 C and -9.99% at -40 C and 1.08 V
Vdd vdd 0 {vdd}
Xdut vdd 0 ibias1 ibias2 vcas rref bias
Berror error 0 V = temper > 50 ? 10.01 : (temper > 0 ? 9.99 : (v(vdd) > 1.3 ? -12 : -9.99))

.control
set num_threads=1
op
let signed_error_pct = v(error)
let error_pct = abs(signed_error_pct)
let ibias1_ua = 50 * (1 + signed_error_pct / 100)
let ibias2_ua = 120 + v(vdd)
echo "error_pct = $&error_pct"
echo "signed_error_pct = $&signed_error_pct"
echo "ibias1_ua = $&ibias1_ua"
echo "ibias2_ua = $&ibias2_ua"
.endc
.end
