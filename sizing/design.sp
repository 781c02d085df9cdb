* Sized amplifier on its own bias
* The deck holds stage 1 with its bias loop, its rhigh gate feed and Rf,
* and (with stage2=1) Ld, Cc with its bottom plate, and the cascode on
* its mirror under a replica cascode with vcas fixed. It prints the
* currents and each device's VDS - VDSsat, then the noise parameters of
* the two-port from the gates to the output. With feeds=0 both gate feeds
* are noiseless resistors of feed_r with feed_c at each end, and with
* rfmodel=0 Rf is an ideal resistor, for the parts of the noise budget.
* With primary=1 (and stage2=1) port 1 sits ahead of Lg, coupled to Ld,
* for the fit of the input ladder. Run by sizing/bsnim.tcl,
* which writes corner.spice: the kit's corner sections, the temperature
* and every value named in braces below. ibias1, ibias2, vcas, Cb1, the
* coils and Cc are ideal here; the coils carry their series resistance
* at this corner. Ideal sources and large capacitors set the ports only.

.include corner.spice
.nodeset v(gn)=0.7 v(vb1)=0.7 v(r1)=0.5 v(md)=0.5 v(out)=0.5 v(gp)=0.5 v(dg)=0.7 v(g2)=0.7 v(x)=0.35 v(dd)=0.35

Vdd vdd 0 {vdd}
Vs1 vdd vdd1 0
Vs2 vdd vdd2 0
Vsb vdd vddb 0

* Stage-1 bias loop: MD1 in units of M1N's finger, its drain held at the
* inverter's output by MPR; MPC, MND and MNS return a copy of MPR's
* current to vb1 against ibias1
Ibias1 vddb vb1 {ibias1}
Cb1 vb1 0 {cbias1}
Vmd1 r1 r1d 0
XMD1 r1d vb1 0 0 sg13_lv_nmos w={wfn*1e-6} l=0.13u ng=1 m={md1_units} rfmode=1
XMPR r1 r1 vddb vddb sg13_lv_pmos w={replica_w*1e-6} l={replica_l*1e-6} ng=1 m={mpr_units}
XMPC md r1 vddb vddb sg13_lv_pmos w={replica_w*1e-6} l={replica_l*1e-6} ng=1 m=1
XMND md md 0 0 sg13_lv_nmos w={return_w*1e-6} l={return_l*1e-6} ng=1 m=1
XMNS vb1 md 0 0 sg13_lv_nmos w={return_w*1e-6} l={return_l*1e-6} ng=1 m=1

* Stage 1: M1N's gate feed, M1P fed from the output through Rf
.if (feeds == 1)
XRfeed1 vb1 gn 0 rhigh w={feed_w*1e-6} l={feed_l*1e-6}
.else
Rfeed1 vb1 gn {feed_r} noisy=0
Cfeed1a vb1 0 {feed_c}
Cfeed1b gn 0 {feed_c}
.endif
XM1N out gn 0 0 sg13_lv_nmos w={wfn*1e-6} l=0.13u ng=1 m={nfn} rfmode=1
XM1P out gp vdd1 vdd1 sg13_lv_pmos w={wfp*1e-6} l=0.13u ng=1 m={nfp} rfmode=1
.if (rfmodel == 1)
XRf out gp 0 rppd w={rf_w*1e-6} l={rf_l*1e-6}
.else
Rf out gp {rf}
.endif

* Port 1 drives both gates through coupling capacitors. With primary=1
* it drives them through the primary Lg with its series resistance and
* the gate MIMs as the schematic draws them (the kit's RF MIM, whose
* model holds the plate's inductance and the bottom plate at the gate
* side), for the input's own noise parameters and Zin
.if (primary == 1)
Lg in gin {lg}
Rlg gin gin2 {rlg}
XCinn gin2 gn 0 cap_rfcmim w={cgate_side} l={cgate_side} wfeed=5u
XCinp gin2 gp 0 cap_rfcmim w={cgate_side} l={cgate_side} wfeed=5u
.else
Cinn in gn 1n
Cinp in gp 1n
.endif
Vp1 in 0 dc 0 ac 1 portnum 1 z0 50

.if (stage2 == 1)
* Ld to the coupling capacitor, its bottom plate at the M2 side
Ld out ld1 {ld}
Rld ld1 ld2 {rld}
Cc ld2 g2 {cc}
Cbp g2 0 {cbp}
* Stage-2 diode units under their replica cascode, M2's gate feed
Ibias2 vddb dg {ibias2}
XM3R dg cas dd 0 sg13_lv_nmos w={wf3*1e-6} l=0.13u ng=1 m={units2} rfmode=1
XMD2 dd dg 0 0 sg13_lv_nmos w={wf2*1e-6} l=0.13u ng=1 m={units2} rfmode=1
.if (feeds == 1)
XRfeed2 dg g2 0 rhigh w={feed_w*1e-6} l={feed_l*1e-6}
.else
Rfeed2 dg g2 {feed_r} noisy=0
Cfeed2a dg 0 {feed_c}
Cfeed2b g2 0 {feed_c}
.endif
Vcas cas 0 {vcas}
* Cascode with L2 between M2 and M3, L3 with R3 across it as the load
XM2 x g2 0 0 sg13_lv_nmos w={wf2*1e-6} l=0.13u ng=1 m={nf2} rfmode=1
L2 x x2 {l2}
Rl2 x2 x3 {rl2}
XM3 top cas x3 0 sg13_lv_nmos w={wf3*1e-6} l=0.13u ng=1 m={nf3} rfmode=1
L3 vdd2 t3 {l3}
Rl3 t3 top {rl3}
R3 vdd2 top {r3}
Cout top o2 2p
.else
Cout out o2 1n
.endif
Vp2 o2 0 dc 0 ac 0 portnum 2 z0 50

* Coupling of Lg (from the port) and Ld (from the inverter's output) with
* the sign that the drawn transformer has for these ends: negative, so
* that the drain current adds a positive Rs,TF (kt is its magnitude)
.if (primary == 1)
Kt Lg Ld {-kt}
.endif

.control
set num_threads=1
set numdgt=10
op
let i_stage1 = i(Vs1)
let i_stage2 = i(Vs2)
let i_bias = i(Vsb)
let i_total = -i(Vdd)
let i_md1 = i(Vmd1)
let m1n_margin = @n.xm1n.nsg13_lv_nmos[vds] - @n.xm1n.nsg13_lv_nmos[vdss]
let m1p_margin = @n.xm1p.nsg13_lv_pmos[vds] - @n.xm1p.nsg13_lv_pmos[vdss]
let v_out = v(out)
let v_gn = v(gn)
let v_r1 = v(r1)
print i_stage1 i_stage2 i_bias i_total i_md1 m1n_margin m1p_margin v_out v_gn v_r1
if i_stage2 > 0
  let m2_margin = @n.xm2.nsg13_lv_nmos[vds] - @n.xm2.nsg13_lv_nmos[vdss]
  let m3_margin = @n.xm3.nsg13_lv_nmos[vds] - @n.xm3.nsg13_lv_nmos[vdss]
  let m2_vgs = @n.xm2.nsg13_lv_nmos[vgs]
  print m2_margin m3_margin m2_vgs
end

* NFmin in dB, Rn in ohm, SOpt at 50 ohm
sp lin 31 2.4e9 5.4e9 1
let sp_nfmin = NFmin
let sp_rn = Rn
let sp_sopt = SOpt
let sp_s21 = S_2_1
let sp_s11 = S_1_1
set wr_singlescale
set wr_vecnames
wrdata noise.txt sp_nfmin sp_rn sp_sopt sp_s21 sp_s11
echo "deck complete"
.endc
.end
