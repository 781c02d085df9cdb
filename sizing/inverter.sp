* Stage-1 inverter pair at a fixed drain current: operating point of each
* device, its Y parameters, and the pair's noise parameters from .sp.
* Run by sizing/characterise.tcl, which writes corner.spice into the run
* folder: the kit's corner sections, the temperature and the parameters
* vdd, idrain, wfn, nfn, wfp and nfp. Ideal sources, chokes and capacitors
* here only set the bias and the ports; none of them is part of the LNA.

.include corner.spice
.nodeset v(gn)=0.7 v(out)=0.5 v(gp)=0.5

Vdd vdd 0 {vdd}

* The NMOS gate is held where the pair carries idrain: Iset minus the
* drain current flows into 1 Mohm, so the error is under 1 uA. The PMOS
* is diode-connected through Rf as in the LNA.
Iset 0 gs {idrain}
Fset gs 0 Vsense 1
Rset gs 0 1e6 noisy=0
Lfeedn gs gn 1
Vsense out outn 0
XM1N outn gn 0 0 sg13_lv_nmos w={wfn*1e-6} l=0.13u ng=1 m={nfn} rfmode=1
XM1P out gp vdd vdd sg13_lv_pmos w={wfp*1e-6} l=0.13u ng=1 m={nfp} rfmode=1
Rf out gpf 10k noisy=0
Lfeedp gpf gp 1

* Two-port of the pair: port 1 drives both gates, port 2 takes the drains
Cinn in gn 1n
Cinp in gp 1n
Cout out o2 1n
Vp1 in 0 dc 0 ac 1 portnum 1 z0 50
Vp2 o2 0 dc 0 ac 0 portnum 2 z0 50

* Copies of each device at the pair's bias, set in the control section:
* gate driven (g) and drain driven (d), for the Y parameters
Vngg ngg 0 dc 0.7 ac 1
Vngd ngd 0 dc 0.5 ac 0
XNG ngd ngg 0 0 sg13_lv_nmos w={wfn*1e-6} l=0.13u ng=1 m={nfn} rfmode=1
Vndg ndg 0 dc 0.7 ac 0
Vndd ndd 0 dc 0.5 ac 1
XND ndd ndg 0 0 sg13_lv_nmos w={wfn*1e-6} l=0.13u ng=1 m={nfn} rfmode=1
Vpgg pgg 0 dc 0.5 ac 1
Vpgd pgd 0 dc 0.5 ac 0
XPG pgd pgg vdd vdd sg13_lv_pmos w={wfp*1e-6} l=0.13u ng=1 m={nfp} rfmode=1
Vpdg pdg 0 dc 0.5 ac 0
Vpdd pdd 0 dc 0.5 ac 1
XPD pdd pdg vdd vdd sg13_lv_pmos w={wfp*1e-6} l=0.13u ng=1 m={nfp} rfmode=1

.control
set num_threads=1
set numdgt=10
op
let bias_gn = v(gn)
let bias_out = v(out)
let bias_gp = v(gp)
alter vngg dc = $&bias_gn
alter vndg dc = $&bias_gn
alter vngd dc = $&bias_out
alter vndd dc = $&bias_out
alter vpgg dc = $&bias_gp
alter vpdg dc = $&bias_gp
alter vpgd dc = $&bias_out
alter vpdd dc = $&bias_out
op
let pair_id = i(Vsense)
let copy_n_id = -i(Vngd)
let copy_p_id = i(Vpgd)
let v_gn = v(gn)
let v_gp = v(gp)
let v_out = v(out)
let n_gm = @n.xm1n.nsg13_lv_nmos[gm]
let n_gds = @n.xm1n.nsg13_lv_nmos[gds]
let n_rg = @n.xm1n.nsg13_lv_nmos[rg]
let n_sid = @n.xm1n.nsg13_lv_nmos[sid]
let n_sig1k = @n.xm1n.nsg13_lv_nmos[sig]
let n_cigid = @n.xm1n.nsg13_lv_nmos[cigid]
let n_vdss = @n.xm1n.nsg13_lv_nmos[vdss]
let n_vds = @n.xm1n.nsg13_lv_nmos[vds]
let p_gm = @n.xm1p.nsg13_lv_pmos[gm]
let p_gds = @n.xm1p.nsg13_lv_pmos[gds]
let p_rg = @n.xm1p.nsg13_lv_pmos[rg]
let p_sid = @n.xm1p.nsg13_lv_pmos[sid]
let p_sig1k = @n.xm1p.nsg13_lv_pmos[sig]
let p_cigid = @n.xm1p.nsg13_lv_pmos[cigid]
let p_vdss = @n.xm1p.nsg13_lv_pmos[vdss]
let p_vds = @n.xm1p.nsg13_lv_pmos[vds]
print pair_id copy_n_id copy_p_id v_gn v_gp v_out
print n_gm n_gds n_rg n_sid n_sig1k n_cigid n_vdss n_vds
print p_gm p_gds p_rg p_sid p_sig1k p_cigid p_vdss p_vds

* 2.4 to 5.4 GHz in 0.1 GHz steps, so that 3.6 GHz is a point. Each
* complex vector takes a real and an imaginary column.
ac lin 31 2.4e9 5.4e9
let n_y11 = -i(Vngg)
let n_y21 = -i(Vngd)
let n_y12 = -i(Vndg)
let n_y22 = -i(Vndd)
let p_y11 = -i(Vpgg)
let p_y21 = -i(Vpgd)
let p_y12 = -i(Vpdg)
let p_y22 = -i(Vpdd)
set wr_singlescale
set wr_vecnames
wrdata yparams.txt n_y11 n_y21 n_y12 n_y22 p_y11 p_y21 p_y12 p_y22

sp lin 31 2.4e9 5.4e9 1
* NFmin in dB, Rn in ohm, SOpt at 50 ohm
let sp_nfmin = NFmin
let sp_rn = Rn
let sp_sopt = SOpt
wrdata noise.txt sp_nfmin sp_rn sp_sopt
echo "deck complete"
.endc
.end
