* Bias block output currents against their nominal values, outputs held at their loaded voltages
Vdd vdd 0 {vdd}
Vref rref 0 0
Vload1 ibias1 0 0.68
Vload2 ibias2 0 0.63
Xdut vdd 0 ibias1 ibias2 vcas rref bias

.control
set num_threads=1
op

* nominal: 10 uA a unit, 5 units on ibias1 and 12 on ibias2
let error1 = 100 * (i(Vload1) / 50u - 1)
let error2 = 100 * (i(Vload2) / 120u - 1)
let worst = error1
if abs(error2) > abs(error1)
  let worst = error2
end
let magnitude = abs(worst)
let ibias1_ua = 1e6 * i(Vload1)
let ibias2_ua = 1e6 * i(Vload2)
let iref_ua = 1e6 * i(Vref)
let vcas_v = v(vcas)
echo "error_pct = $&magnitude"
echo "signed_error_pct = $&worst"
echo "ibias1_ua = $&ibias1_ua"
echo "ibias2_ua = $&ibias2_ua"
echo "iref_ua = $&iref_ua"
echo "vcas_v = $&vcas_v"
.endc
.end
