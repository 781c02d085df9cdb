* One device at a set drain current and VDS
*
* Run by sizing/characterise.tcl and tests/test_noise_points.tcl, which
* write corner.spice into the run folder: the kit's corner sections, the
* temperature and the parameters vdd, pmos (0 or 1), wf, nf, idrain and
* vds. Ideal sources, chokes and capacitors set the bias and the ports
* and read the noise currents; none of them is part of the LNA.

.include corner.spice
.csparam pmos = {pmos}
.nodeset v(gate)=0.6 v(gset)=0.6

Vdd vdd 0 {vdd}
Vsb sb 0 {pmos*vdd}

* Master device: the drain sits at vds from the source, and the gate is
* moved until the drain current is idrain (the error flows into 1 Mohm)
Vd dd 0 {pmos*vdd + (1-2*pmos)*vds}
Vsense dd dm 0
Iset 0 gset {(1-2*pmos)*idrain}
Fset gset 0 Vsense 1
Rset gset sb 1e6 noisy=0
Lset gset gate 1

* Copies at the master's bias, set in the control section: one for the
* noise currents into a shorted gate and drain, two for the Y parameters
* (gate driven, drain driven) and one between the .sp ports
Vzg zg 0 dc 0.6
Vzd zd 0 dc 0.6
Vyg yg 0 dc 0.6 ac 1
Vygd ygd 0 dc 0.6 ac 0
Vydg ydg 0 dc 0.6 ac 0
Vyd yd 0 dc 0.6 ac 1
Vsg sg 0 dc 0.6
Vsd sd 0 dc 0.6
.if (pmos == 0)
XM dm gate sb sb sg13_lv_nmos w={wf*1e-6} l=0.13u ng=1 m={nf} rfmode=1
XNZ zd zg sb sb sg13_lv_nmos w={wf*1e-6} l=0.13u ng=1 m={nf} rfmode=1
XYG ygd yg sb sb sg13_lv_nmos w={wf*1e-6} l=0.13u ng=1 m={nf} rfmode=1
XYD yd ydg sb sb sg13_lv_nmos w={wf*1e-6} l=0.13u ng=1 m={nf} rfmode=1
XSP d2 g2 sb sb sg13_lv_nmos w={wf*1e-6} l=0.13u ng=1 m={nf} rfmode=1
.else
XM dm gate sb sb sg13_lv_pmos w={wf*1e-6} l=0.13u ng=1 m={nf} rfmode=1
XNZ zd zg sb sb sg13_lv_pmos w={wf*1e-6} l=0.13u ng=1 m={nf} rfmode=1
XYG ygd yg sb sb sg13_lv_pmos w={wf*1e-6} l=0.13u ng=1 m={nf} rfmode=1
XYD yd ydg sb sb sg13_lv_pmos w={wf*1e-6} l=0.13u ng=1 m={nf} rfmode=1
XSP d2 g2 sb sb sg13_lv_pmos w={wf*1e-6} l=0.13u ng=1 m={nf} rfmode=1
.endif

* Noise currents of the shorted copy as voltages: the drain current, the
* gate current times kg, their sum, and the drain current plus the gate
* current turned by -90 degrees in a capacitor of 1 ohm at fturn. kg
* brings the gate current near the drain current, so that the sums keep
* their digits.
.param kg = 100 fturn = 3.6e9
.csparam kg = {kg}
.csparam fturn = {fturn}
Hd od 0 Vzd 1
Hg og 0 Vzg {kg}
Bsum os 0 v = v(od) + v(og)
Gturn 0 ot og 0 1
Cturn ot 0 {1/(2*3.14159265358979*fturn)}
Rturn ot 0 1e9 noisy=0
Bturn oturn 0 v = v(od) + v(ot)
Vin in 0 dc 0 ac 1
Rin in 0 1 noisy=0

* Two-port of the .sp copy: port 1 at the gate, port 2 at the drain
Lsg sg g2 1
Lsd sd d2 1
Cp1 p1 g2 1n
Cp2 p2 d2 1n
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
Vp2 p2 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
if pmos = 0
  set model = nsg13_lv_nmos
else
  set model = nsg13_lv_pmos
end

* Bias every copy where the master sits
op
let bias_g = v(gate)
let bias_d = v(dm)
foreach source vzg vyg vydg vsg
  alter $source dc = $&bias_g
end
foreach source vzd vygd vyd vsd
  alter $source dc = $&bias_d
end
op
* The copies read the operating point: the master's loop meets its bias
* only to the relative tolerance of the solver
let id = abs(i(Vzd))
let master_id = abs(i(Vsense))
let v_g = v(zg)
let v_d = v(zd)
let gm = @n.xnz.{$model}[gm]
let gmb = @n.xnz.{$model}[gmb]
let gds = @n.xnz.{$model}[gds]
let rg = @n.xnz.{$model}[rg]
let sid_op = @n.xnz.{$model}[sid]
let sig1k = @n.xnz.{$model}[sig]
let cigid_op = @n.xnz.{$model}[cigid]
let vdss = @n.xnz.{$model}[vdss]
let vds = @n.xnz.{$model}[vds]
let cjd = @n.xnz.{$model}[cjd]
print id master_id v_g v_d
print gm gmb gds rg sid_op sig1k cigid_op vdss vds cjd

* 2.4 to 5.4 GHz in 0.1 GHz steps, so that 3.6 GHz is a point
ac lin 31 2.4e9 5.4e9
let y11 = -i(Vyg)
let y21 = -i(Vygd)
let y12 = -i(Vydg)
let y22 = -i(Vyd)
wrdata yparams.txt y11 y21 y12 y22

* Noise currents without the gate resistance's own noise, which the
* equations carry as rg. The bulk share is the card's bulk and well
* resistances seen in the drain current, the junction share its source
* and drain junction resistances.
noise v(od) Vin lin 31 2.4e9 5.4e9 1
setplot previous
set drain = $curplot
let sdrain = onoise_spectrum^2 - onoise_n.xnz.{$model}_rgate^2
let sbulk = onoise_n.xnz.{$model}_rbulk^2 + onoise_n.xnz.{$model}_rwell^2
let sjunction = onoise_n.xnz.{$model}_rjuns^2 + onoise_n.xnz.{$model}_rjund^2
noise v(og) Vin lin 31 2.4e9 5.4e9 1
setplot previous
set gate = $curplot
let sgate = onoise_spectrum^2 - onoise_n.xnz.{$model}_rgate^2
noise v(os) Vin lin 31 2.4e9 5.4e9 1
setplot previous
set sum = $curplot
let ssum = onoise_spectrum^2 - onoise_n.xnz.{$model}_rgate^2
noise v(oturn) Vin lin 31 2.4e9 5.4e9 1
setplot previous
set turn = $curplot
let sturn = onoise_spectrum^2 - onoise_n.xnz.{$model}_rgate^2

* Spectral densities in A^2/Hz and the correlation c = <ig id*> /
* sqrt(<ig^2> <id^2>): Re from the sum, Im from the turned sum
let wc = frequency/fturn
let sid = {$drain}.sdrain
let sib = {$drain}.sbulk
let sij = {$drain}.sjunction
let sig = {$gate}.sgate/kg^2
let cross_re = ({$sum}.ssum - {$drain}.sdrain - {$gate}.sgate)/2
let cross_im = -(sturn - {$drain}.sdrain - {$gate}.sgate/wc^2)*wc/2
let c_re = cross_re/sqrt({$drain}.sdrain*{$gate}.sgate)
let c_im = -cross_im/sqrt({$drain}.sdrain*{$gate}.sgate)
wrdata noise.txt sid sib sij sig c_re c_im

sp lin 31 2.4e9 5.4e9 1
let sp_nfmin = NFmin
let sp_rn = Rn
let sp_sopt = SOpt
wrdata spnoise.txt sp_nfmin sp_rn sp_sopt
echo "deck complete"
.endc
.end
