* Bias block start-up: supply ramped from zero with no initial condition
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vref rref 0 0
Vload1 ibias1 0 0.68
Vload2 ibias2 0 0.63
Xdut vdd 0 ibias1 ibias2 vcas rref bias

* ramp time as a node voltage, for the control section
Vramp ramp_time 0 {ramp}
Rramp ramp_time 0 1meg

.control
set num_threads=1

* final value from the operating point at the full supply
op
let final = i(Vref)
let window = v(ramp_time) + 20u
let step = window / 4000
set final_value = "$&final"
set window_value = "$&window"
set step_value = "$&step"
let probe = window - 2 * step
set probe_value = "$&probe"

* run without an initial operating point
tran $step_value $window_value uic
let deviation = abs(i(Vref) / $final_value - 1)
meas tran end_current find i(Vref) at=$probe_value
let settle_error_pct = 100 * abs(end_current / $final_value - 1)
meas tran settle_s when deviation=0.01 cross=last
let settle_us = 1e6 * settle_s
echo "settle_error_pct = $&settle_error_pct"

* the last crossing is a settling time only when the end is inside 1%
if settle_error_pct <= 1
  echo "settle_us = $&settle_us"
end
.endc
.end
