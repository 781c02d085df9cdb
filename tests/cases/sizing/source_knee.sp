* Knee of the vcas replica's PMOS source: drain swept at a gate held for its current
.include corner.spice
Vdd vdd 0 {vdd}
Iset sg 0 {isource}
XMD sg sg vdd vdd sg13_lv_pmos w={source_w*1e-6} l={source_l*1e-6} ng=1 m={source_m}
XMS sd sg vdd vdd sg13_lv_pmos w={source_w*1e-6} l={source_l*1e-6} ng=1 m={source_m}
Vd sd 0 0

.control
set num_threads=1

* current at 0.5 V of VSD, then the VSD where it has fallen by 5%
dc Vd 0 1.2 0.001
let vsd = v(vdd) - v(sd)
let current = -i(Vd)
meas dc full find current when vsd=0.5
let knee_current = 0.95 * full
meas dc knee_v find vsd when current=knee_current cross=last
echo "knee_v = $&knee_v"
echo "deck complete"
.endc
.end
