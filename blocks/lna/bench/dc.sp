* LNA supply current and headroom
Vdd vdd 0 {vdd}
Xdut vdd 0 in out lna
Rsource in 0 50
Rload out 0 50

.control
set num_threads=1
op

* whole supply current, bias block included
let idd_ma = -1e3 * i(Vdd)
echo "idd_ma = $&idd_ma"

* stage currents: M1N's drain, and M2's through L2
let stage1_ma = 1e3 * @n.xdut.xm1n.nsg13_lv_nmos[ids]
let m2_ma = -1e3 * i(l.xdut.xl2.l1)
echo "stage1_ma = $&stage1_ma"
echo "m2_ma = $&m2_ma"

* VDS minus VDSsat of the four devices in the signal path
let m1n_v = @n.xdut.xm1n.nsg13_lv_nmos[vds] - @n.xdut.xm1n.nsg13_lv_nmos[vdss]
let m1p_v = @n.xdut.xm1p.nsg13_lv_pmos[vds] - @n.xdut.xm1p.nsg13_lv_pmos[vdss]
let m2_v = @n.xdut.xm2.nsg13_lv_nmos[vds] - @n.xdut.xm2.nsg13_lv_nmos[vdss]
let m3_v = @n.xdut.xm3.nsg13_lv_nmos[vds] - @n.xdut.xm3.nsg13_lv_nmos[vdss]
echo "m1n_headroom_v = $&m1n_v"
echo "m1p_headroom_v = $&m1p_v"
echo "m2_headroom_v = $&m2_v"
echo "m3_headroom_v = $&m3_v"
let headroom_v = m1n_v
if m1p_v < headroom_v
  let headroom_v = m1p_v
end
if m2_v < headroom_v
  let headroom_v = m2_v
end
if m3_v < headroom_v
  let headroom_v = m3_v
end
echo "headroom_v = $&headroom_v"
.endc
.end
