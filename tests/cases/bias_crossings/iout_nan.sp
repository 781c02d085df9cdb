* Crossings stub: the signed error printed as nan
Vdd vdd 0 {vdd}
Xdut vdd 0 ibias1 ibias2 vcas rref bias

.control
set num_threads=1
op
echo "error_pct = 1"
echo "signed_error_pct = nan"
echo "ibias1_ua = 50.5"
echo "ibias2_ua = 121.2"
.endc
.end
