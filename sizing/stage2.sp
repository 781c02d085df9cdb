* Stage-2 cascode on its own bias
* M2 mirrors ibias2 from a diode of units2 of its fingers under a replica
* cascode of as many of M3's fingers. M3's gate sits at vcas, L2's series
* resistance rl2 lies between M2 and M3, and M3's drain reaches the supply
* through L3's rl3 with R3 across it. The control section moves
* vcas to Vgs3 + Vdsat2 + 50 mV, plus the drop across rl2, at this corner.
* It then holds the drain of the bias block's PMOS source at that vcas
* with the source's current, and prints the operating points. M2's Y
* parameters come from copies with the drain held, and its gate
* admittance in the circuit from a copy of the cascode with L2 and the
* load. Run by sizing/characterise.tcl,
* which writes corner.spice: the kit's corner sections, the temperature
* and every value named in braces below. Ideal sources and the loop of
* Egate only set the bias and the drive.

.include corner.spice
.csparam supply = {vdd}
.csparam isource = {isource}
.nodeset v(dg)=0.7 v(g2)=0.7 v(x)=0.35 v(x3)=0.36 v(dd)=0.35

Vdd vdd 0 {vdd}
Vcas cas 0 1.1

* Diode units under their replica cascode, and M2's gate feed
Ibias2 vdd dg {ibias2}
XM3R dg cas dd 0 sg13_lv_nmos w={wf3*1e-6} l=0.13u ng=1 m={units2} rfmode=1
XMD2 dd dg 0 0 sg13_lv_nmos w={wf2*1e-6} l=0.13u ng=1 m={units2} rfmode=1
XRfeed2 dg g2 0 rhigh w={feed_w*1e-6} l={feed_l*1e-6}

* The cascode, its drain at the supply through L3's series resistance
* with R3 across it, and L2's between M2 and M3, as at DC
Vsense vdd tv 0
Rl3 tv top {rl3}
R3 tv top {r3}
Rl2 x x3 {rl2}
XM3 top cas x3 0 sg13_lv_nmos w={wf3*1e-6} l=0.13u ng=1 m={nf3} rfmode=1
XM2 x g2 0 0 sg13_lv_nmos w={wf2*1e-6} l=0.13u ng=1 m={nf2} rfmode=1

* The bias block's PMOS source, its drain held at vcas; the control
* section moves its gate until it carries isource
XMS sd sg vdd vdd sg13_lv_pmos w={source_w*1e-6} l={source_l*1e-6} ng=1 m={source_m}
Vsd sd 0 1.0
Vsg sg 0 0.6

* Copy of the cascode with L2 and its load, its gate driven, for M2's
* gate admittance in the circuit
Vgi gi 0 dc 0.7 ac 1
XMI xi gi 0 0 sg13_lv_nmos w={wf2*1e-6} l=0.13u ng=1 m={nf2} rfmode=1
L2i xi x2i {l2}
Rl2i x2i x3i {rl2}
XM3I ti cas x3i 0 sg13_lv_nmos w={wf3*1e-6} l=0.13u ng=1 m={nf3} rfmode=1
L3i vdd t3i {l3}
Rl3i t3i ti {rl3}
R3i vdd ti {r3}

* Copies of M2 at its bias for the Y parameters: gate driven and drain
* driven
Vgg gg 0 dc 0.7 ac 1
Vgd gd 0 dc 0.35 ac 0
XG gd gg 0 0 sg13_lv_nmos w={wf2*1e-6} l=0.13u ng=1 m={nf2} rfmode=1
Vdg dg2 0 dc 0.7 ac 0
Vdd2 dd2 0 dc 0.35 ac 1
XD dd2 dg2 0 0 sg13_lv_nmos w={wf2*1e-6} l=0.13u ng=1 m={nf2} rfmode=1

.control
set num_threads=1
set numdgt=10
let vc = 1.1
let vgate = 0.6
let step = 0
while step < 12
  alter vcas dc = $&vc
  op
  let vc = @n.xm3.nsg13_lv_nmos[vgs] + v(x3) - v(x) + @n.xm2.nsg13_lv_nmos[vdss] + 0.05
  let step = step + 1
end
alter vcas dc = $&vc
alter vsd dc = $&vc
let vgate = supply - 0.6
let step = 0
while step < 20
  alter vsg dc = $&vgate
  op
  let vgate = vgate + (i(Vsd) - isource) / abs(@n.xms.nsg13_lv_pmos[gm])
  let step = step + 1
end
alter vsg dc = $&vgate
op
let vcas_need = vc
let vcas_set = v(cas)
let i2 = i(Vsense)
let vg2 = v(g2)
let vx = v(x)
let m2_vds = @n.xm2.nsg13_lv_nmos[vds]
let m2_vdss = @n.xm2.nsg13_lv_nmos[vdss]
let m2_gm = @n.xm2.nsg13_lv_nmos[gm]
let m2_gds = @n.xm2.nsg13_lv_nmos[gds]
let m3_vgs = @n.xm3.nsg13_lv_nmos[vgs]
let m3_vds = @n.xm3.nsg13_lv_nmos[vds]
let m3_vdss = @n.xm3.nsg13_lv_nmos[vdss]
let m3_gm = @n.xm3.nsg13_lv_nmos[gm]
let source_vsd = v(vdd) - v(sd)
let source_vdss = @n.xms.nsg13_lv_pmos[vdss]
let source_id = i(Vsd)
print vcas_need vcas_set i2 vg2 vx
print m2_vds m2_vdss m2_gm m2_gds m3_vgs m3_vds m3_vdss m3_gm
print source_vsd source_vdss source_id
let source_vsg = v(vdd) - v(sg)
let source_vth = @n.xms.nsg13_lv_pmos[vth]
print source_vsg source_vth
alter vgg dc = $&vg2
alter vgi dc = $&vg2
alter vdg dc = $&vg2
alter vgd dc = $&vx
alter vdd2 dc = $&vx
ac lin 31 2.4e9 5.4e9
let m2_y11 = -i(Vgg)
let m2_y21 = -i(Vgd)
let m2_y12 = -i(Vdg)
let m2_y22 = -i(Vdd2)
let m2_yin = -i(Vgi)
set wr_singlescale
set wr_vecnames
wrdata yparams.txt m2_y11 m2_y21 m2_y12 m2_y22 m2_yin
echo "deck complete"
.endc
.end
