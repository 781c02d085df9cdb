* Bias block mirror ratio error, outputs held at their loaded voltages at typical (stages bench)
Vdd vdd 0 {vdd}
Vref rref 0 0
Vload1 ibias1 0 0.68
Vload2 ibias2 0 0.63
Xdut vdd 0 ibias1 ibias2 vcas rref bias

.control
set num_threads=1
op

* nominal ratios to the reference: 5 and 12 units over 2
let iref = i(Vref)
let ratio1 = i(Vload1) / iref
let ratio2 = i(Vload2) / iref
let error1 = 100 * (ratio1 / 2.5 - 1)
let error2 = 100 * (ratio2 / 6 - 1)
let worst = error1
if abs(error2) > abs(error1)
  let worst = error2
end
echo "ratio_error_pct = $&worst"
echo "ratio1_error_pct = $&error1"
echo "ratio2_error_pct = $&error2"
let iref_ua = 1e6 * iref
echo "iref_ua = $&iref_ua"
.endc
.end
