* Stage-1 inverter pair at a fixed drain current: its bias and its noise
* parameters from .sp. sizing/device.sp takes each device at that bias.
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

.control
set num_threads=1
set numdgt=10
op
let pair_id = i(Vsense)
let v_gn = v(gn)
let v_gp = v(gp)
let v_out = v(out)
print pair_id v_gn v_gp v_out

* 2.4 to 5.4 GHz in 0.1 GHz steps, so that 3.6 GHz is a point. Each
* complex vector takes a real and an imaginary column.
set wr_singlescale
set wr_vecnames
sp lin 31 2.4e9 5.4e9 1
* NFmin in dB, Rn in ohm, SOpt at 50 ohm
let sp_nfmin = NFmin
let sp_rn = Rn
let sp_sopt = SOpt
wrdata noise.txt sp_nfmin sp_rn sp_sopt
echo "deck complete"
.endc
.end
