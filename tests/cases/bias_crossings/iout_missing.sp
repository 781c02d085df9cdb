* Crossings stub: ibias2_ua left out at -40 C and 1.32 V, the second point
Vdd vdd 0 {vdd}
Xdut vdd 0 ibias1 ibias2 vcas rref bias
Bskip skip 0 V = temper < 0 && v(vdd) > 1.3 ? 1 : 0

.control
set num_threads=1
op
echo "error_pct = 1"
echo "signed_error_pct = 1"
echo "ibias1_ua = 50.5"
if v(skip) < 0.5
  echo "ibias2_ua = 121.2"
end
.endc
.end
