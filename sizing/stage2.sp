* Stage-2 cascode on its own bias: M2 mirrors iref from a diode device of
* one finger under a replica cascode, M3's gate sits at vcas, and L2's
* series resistance rl2 lies between M2 and M3. The control section moves
* vcas to Vgs3 + Vdsat2 + 50 mV, plus the drop across rl2, at this corner,
* then prints the operating point and M2's input capacitance from its Y
* parameters. Run by sizing/characterise.tcl, which writes corner.spice:
* the kit's corner sections, the temperature and vdd, iref, wf2, nf2,
* wf3, nf3, rfeed and rl2. Ideal sources and chokes only set the bias and
* the drive.

.include corner.spice
.nodeset v(dg)=0.7 v(g2)=0.7 v(x)=0.35 v(x3)=0.36 v(dd)=0.35

Vdd vdd 0 {vdd}
Vcas cas 0 1.1

* Diode device under its replica cascode
Iref vdd dg {iref}
XM3R dg cas dd 0 sg13_lv_nmos w={wf3*1e-6} l=0.13u ng=1 m=1 rfmode=1
XM2D dd dg 0 0 sg13_lv_nmos w={wf2*1e-6} l=0.13u ng=1 m=1 rfmode=1
Rfeed dg g2 {rfeed}

* The cascode, drain at the supply as through L3 and L2 at DC
Vsense vdd top 0
Rl2 x x3 {rl2}
XM3 top cas x3 0 sg13_lv_nmos w={wf3*1e-6} l=0.13u ng=1 m={nf3} rfmode=1
XM2 x g2 0 0 sg13_lv_nmos w={wf2*1e-6} l=0.13u ng=1 m={nf2} rfmode=1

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
let step = 0
while step < 12
  alter vcas dc = $&vc
  op
  let vc = @n.xm3.nsg13_lv_nmos[vgs] + v(x3) - v(x) + @n.xm2.nsg13_lv_nmos[vdss] + 0.05
  let step = step + 1
end
alter vcas dc = $&vc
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
print vcas_need vcas_set i2 vg2 vx
print m2_vds m2_vdss m2_gm m2_gds m3_vgs m3_vds m3_vdss m3_gm
alter vgg dc = $&vg2
alter vdg dc = $&vg2
alter vgd dc = $&vx
alter vdd2 dc = $&vx
ac lin 31 2.4e9 5.4e9
let m2_y11 = -i(Vgg)
let m2_y21 = -i(Vgd)
let m2_y12 = -i(Vdg)
let m2_y22 = -i(Vdd2)
set wr_singlescale
set wr_vecnames
wrdata yparams.txt m2_y11 m2_y21 m2_y12 m2_y22
echo "deck complete"
.endc
.end
