# IHP SG13G2 kit table

# Sources
set layout_rules "SG13G2 Layout Rules, Rev. 0.4"
set process_spec "SG13G2 Process Specification, Rev. 1.2"
set magic_tech "Magic technology file for ihp-sg13g2"
set mos_models "SG13G2 ngspice model library, low-voltage MOS parameters (PSP 103.6 RF cards)"
set mos_wrappers "SG13G2 ngspice model library, low-voltage MOS subcircuits"
set psp_code "PSP 103.6 Verilog-A model shipped with the kit, instance parameters"
set mos_mismatch "SG13G2 ngspice model library, low-voltage MOS mismatch parameters"
set res_models "SG13G2 ngspice model library, resistors (parasitic R/C models)"
set cap_models "SG13G2 ngspice model library, capacitors and their corner sections"
set hbt_models "SG13G2 ngspice model library, bipolar transistors"

# Drawing grid
rule grid    0.005 "$layout_rules, 3.1 Grid Rules"

# NWell
rule NW.a    0.62  "$layout_rules, 5.1 NWell"
rule NW.c    0.31  "$layout_rules, 5.1 NWell"
rule NW.e    0.24  "$layout_rules, 5.1 NWell"
rule NW.f    0.24  "$layout_rules, 5.1 NWell"
rule NW.b1   1.80  "$layout_rules, 5.1 NWell (PWell width between NWell regions of different nets)"

# nBuLay
rule NBL.a   1.00  "$layout_rules, 5.3 nBuLay"
rule NBL.c   3.20  "$layout_rules, 5.3 nBuLay (PWell width between nBuLay regions of different nets)"
rule NBL.d   2.20  "$layout_rules, 5.3 nBuLay (PWell width between nBuLay and NWell of different nets)"
rule NBL.f   0.50  "$layout_rules, 5.3 nBuLay"

# Activ
rule Act.a   0.15  "$layout_rules, 5.5 Activ"
rule Act.b   0.21  "$layout_rules, 5.5 Activ"

# GatPoly
rule Gat.a1  0.13  "$layout_rules, 5.8 GatPoly"
rule Gat.a2  0.13  "$layout_rules, 5.8 GatPoly"
rule Gat.b   0.18  "$layout_rules, 5.8 GatPoly"
rule Gat.c   0.18  "$layout_rules, 5.8 GatPoly"
rule Gat.d   0.07  "$layout_rules, 5.8 GatPoly"

# pSD
rule pSD.c   0.18  "$layout_rules, 5.10 pSD"
rule pSD.d1  0.03  "$layout_rules, 5.10 pSD"
rule pSD.i   0.30  "$layout_rules, 5.10 pSD"
rule pSD.j   0.30  "$layout_rules, 5.10 pSD"

# Cont
rule Cnt.a   0.16  "$layout_rules, 5.14 Cont"
rule Cnt.b   0.18  "$layout_rules, 5.14 Cont"
rule Cnt.b1  0.20  "$layout_rules, 5.14 Cont (in an array of more than 4 rows and more than 4 columns)"
rule Cnt.c   0.07  "$layout_rules, 5.14 Cont"
rule Cnt.d   0.07  "$layout_rules, 5.14 Cont"
rule Cnt.e   0.14  "$layout_rules, 5.14 Cont"
rule Cnt.f   0.11  "$layout_rules, 5.14 Cont"

# Rppd
rule Rppd.a  0.50  "$layout_rules, 6.3 Rppd"
rule Rppd.c  0.20  "$layout_rules, 6.3 Rppd (minimum and maximum)"
rule Rppd.d  0.18  "$layout_rules, 6.3 Rppd"
rule Rppd.e  0.50  "$layout_rules, 6.3 Rppd"

# Metal1
rule M1.a    0.16  "$layout_rules, 5.16 Metal1"
rule M1.b    0.18  "$layout_rules, 5.16 Metal1"
rule M1.c1   0.05  "$layout_rules, 5.16 Metal1"
rule M1.e    0.22  "$layout_rules, 5.16 Metal1"
rule M1.wide 0.30  "$layout_rules, 5.16 Metal1 (width above which M1.e applies)"

# Metal2 to Metal5
rule Mn.a    0.20  "$layout_rules, 5.17 Metal(n=2-5)"
rule Mn.b    0.21  "$layout_rules, 5.17 Metal(n=2-5)"
rule Mn.c    0.005 "$layout_rules, 5.17 Metal(n=2-5)"
rule Mn.c1   0.05  "$layout_rules, 5.17 Metal(n=2-5)"
rule Mn.e    0.24  "$layout_rules, 5.17 Metal(n=2-5)"
rule Mn.d    0.144 "$layout_rules, 5.17 Metal(n=2-5) (minimum area, um2)"

# Via1 and Via2
rule V1.a    0.19  "$layout_rules, 5.19 Via1"
rule V1.b    0.22  "$layout_rules, 5.19 Via1"
rule V1.c    0.01  "$layout_rules, 5.19 Via1"
rule V1.c1   0.05  "$layout_rules, 5.19 Via1"
rule Vn.a    0.19  "$layout_rules, 5.20 Via(n=2-4)"

# TopVia1, TopVia2, TopMetal1 and TopMetal2
rule TV1.a   0.42  "$layout_rules, 5.21 TopVia1"
rule TV1.b   0.42  "$layout_rules, 5.21 TopVia1"
rule TV1.c   0.10  "$layout_rules, 5.21 TopVia1"
rule TV1.d   0.42  "$layout_rules, 5.21 TopVia1"
rule TV2.a   0.90  "$layout_rules, 5.24 TopVia2"
rule TV2.b   1.06  "$layout_rules, 5.24 TopVia2"
rule TV2.c   0.50  "$layout_rules, 5.24 TopVia2"
rule TV2.d   0.50  "$layout_rules, 5.24 TopVia2"
rule TM1.a   1.64  "$layout_rules, 5.22 TopMetal1"
rule TM1.b   1.64  "$layout_rules, 5.22 TopMetal1"
rule TM2.a   2.00  "$layout_rules, 5.25 TopMetal2"
rule TM2.b   2.00  "$layout_rules, 5.25 TopMetal2"

# MIM capacitor. MIM.f and MIM.g are areas in um2.
rule MIM.a   1.14  "$layout_rules, 6.11 MIM"
rule MIM.b   0.60  "$layout_rules, 6.11 MIM"
rule MIM.c   0.60  "$layout_rules, 6.11 MIM"
rule MIM.d   0.36  "$layout_rules, 6.11 MIM"
rule MIM.f   1.30  "$layout_rules, 6.11 MIM"
rule MIM.g   5625  "$layout_rules, 6.11 MIM"

# Latch-up
rule LU.b    20.0  "$layout_rules, 7.2.2 Additional Rules for Substrate and NWell Ties"

# Magic's via tile is larger than the cut it writes by this border on every side
rule via.border 0.005 "$magic_tech, cifoutput section, VIA1 to VIA3 squares-grid"

# Magic writes nBuLay under its pnp well type, this far inside the well
rule pnp.buried 0.26 "$magic_tech, cifoutput section, DNWELL (nBuLay) from pnp, shrink 260"

# Magic cuts a Vmim tile into squares that keep this border inside it
rule vmim.border 0.36 "$magic_tech, cifoutput section, MIMCC squares-grid"
rule vmim.size   0.42 "$magic_tech, cifoutput section, MIMCC squares-grid"

# Gate resistance terms of the RF model cards at rfmode=1. Lengths are in
# um and RINT in ohm um2; the cards give them in m and ohm m2.
card nmos.rshg   3.0       "$mos_models, sg13g2_lv_nmos_psp_rf RSHG (ohm/sq)"
card nmos.rint   13.025    "$mos_models, sg13g2_lv_nmos_psp_rf RINT"
card nmos.rvpoly 0.0       "$mos_models, sg13g2_lv_nmos_psp_rf RVPOLY"
card nmos.rgo    40.0      "$mos_models, sg13g2_lv_nmos_psp_rf RGO (ohm)"
card nmos.lvaro  0.0       "$mos_models, sg13g2_lv_nmos_psp_rf LVARO"
card nmos.lvarl  0.0       "$mos_models, sg13g2_lv_nmos_psp_rf LVARL"
card nmos.lvarw  0.0       "$mos_models, sg13g2_lv_nmos_psp_rf LVARW"
card nmos.wvaro  0.0       "$mos_models, sg13g2_lv_nmos_psp_rf WVARO"
card nmos.wvarl  0.0       "$mos_models, sg13g2_lv_nmos_psp_rf WVARL"
card nmos.wvarw  0.0       "$mos_models, sg13g2_lv_nmos_psp_rf WVARW"
card nmos.dlsil  0.0       "$mos_models, sg13g2_lv_nmos_psp_rf DLSIL"
card nmos.xgw    0.1       "$psp_code, default of the instance parameter XGW, which the kit's subcircuits leave unset"
card pmos.rshg   20.0      "$mos_models, sg13g2_lv_pmos_psp_rf RSHG (ohm/sq)"
card pmos.rint   1.0       "$mos_models, sg13g2_lv_pmos_psp_rf RINT"
card pmos.rvpoly 0.0       "$mos_models, sg13g2_lv_pmos_psp_rf RVPOLY"
card pmos.rgo    22.0      "$mos_models, sg13g2_lv_pmos_psp_rf RGO (ohm)"
card pmos.lvaro  0.09695   "$mos_models, sg13g2_lv_pmos_psp_rf LVARO"
card pmos.lvarl  -0.03438  "$mos_models, sg13g2_lv_pmos_psp_rf LVARL"
card pmos.lvarw  0.0       "$mos_models, sg13g2_lv_pmos_psp_rf LVARW"
card pmos.wvaro  0.0       "$mos_models, sg13g2_lv_pmos_psp_rf WVARO"
card pmos.wvarl  0.0       "$mos_models, sg13g2_lv_pmos_psp_rf WVARL"
card pmos.wvarw  0.0       "$mos_models, sg13g2_lv_pmos_psp_rf WVARW"
card pmos.dlsil  0.0       "$mos_models, sg13g2_lv_pmos_psp_rf DLSIL"
card pmos.xgw    0.1       "$psp_code, default of the instance parameter XGW, which the kit's subcircuits leave unset"

# Bulk network of the RF model cards at rfmode=1: each of RBULKO and
# RWELLO is the value below times ng/w, in ohm with w in m
card nmos.rbulko 0.002     "$mos_models, sg13g2_lv_nmos_psp_rf RBULKO (rfmode * 0.002 * ng/w)"
card nmos.rwello 0.002     "$mos_models, sg13g2_lv_nmos_psp_rf RWELLO (rfmode * 0.002 * ng/w)"
card pmos.rbulko 0.002     "$mos_models, sg13g2_lv_pmos_psp_rf RBULKO (rfmode * 0.002 * ng/w)"
card pmos.rwello 0.001     "$mos_models, sg13g2_lv_pmos_psp_rf RWELLO (rfmode * 0.001 * ng/w)"

# Mismatch of the low-voltage MOS: threshold (V um) and current factor
# (um) over the square root of the gate area, and absolute width and
# length (um), each one sigma of a Gaussian draw for every instance
card nmos.avt    0.0039   "$mos_mismatch, sg13g2_lv_nmos_delvto_mm"
card nmos.abeta  0.005    "$mos_mismatch, sg13g2_lv_nmos_factuo_mm"
card nmos.sigw   0.004    "$mos_mismatch, sg13g2_lv_nmos_dw_mm"
card nmos.sigl   0.002    "$mos_mismatch, sg13g2_lv_nmos_dl_mm"
card pmos.avt    0.0022   "$mos_mismatch, sg13g2_lv_pmos_delvto_mm"
card pmos.abeta  0.0033   "$mos_mismatch, sg13g2_lv_pmos_factuo_mm"
card pmos.sigw   0.004    "$mos_mismatch, sg13g2_lv_pmos_dw_mm"
card pmos.sigl   0.002    "$mos_mismatch, sg13g2_lv_pmos_dl_mm"

# Sheet and contact resistances. The process specification gives the
# salicided gate poly only as the n+ Rsil bar; it is taken for both dopings.
sheet rsil     7.0  "$process_spec, 2.7 Rsil (salicided n+ GatPoly bar, target)"
sheet metal1   0.110 "$process_spec, 2.13 Resistances (RSMET1, target)"
sheet metal2   0.088 "$process_spec, 2.13 Resistances (RSMET2, target)"
sheet topmetal2      0.011  "$process_spec, 2.13 Resistances (RSTM2, target)"
sheet topmetal2.high 0.0145 "$process_spec, 2.13 Resistances (RSTM2, maximum)"
sheet topmetal2.low  0.0075 "$process_spec, 2.13 Resistances (RSTM2, minimum)"
sheet rppd     260.0 "$process_spec, 2.8 Rppd (RSRPPD, target)"
contact gatpoly 15.0 "$process_spec, 2.14 Contact and Via Resistances (RCM1NPLY and RCM1PPLY, target)"

# Rppd as the kit's model simulates it: the subcircuit widens the bar by
# dw and the model card by xw again (um), and each end adds rhead over
# the width (ohm um)
card rppd.dw    0.006 "$res_models, subcircuit rppd (weff)"
card rppd.xw    0.006 "$res_models, model res_rppd XW"
card rppd.rhead 35.0  "$res_models, subcircuit rppd (rzspec)"

# Temperature coefficient of aluminium wiring, 1/K, as the kit's models
# carry it (the process specification gives 3800 ppm/K for TopMetal2)
card metal.tc1 0.00353 "$res_models, subcircuit Rparasitic TC1"

# MIM capacitor: area and perimeter capacitance, F/um2 and F/um; bottom
# plate oxide capacitance of the RF model, c0 + cp (w + l) + ca w l with w
# and l in um
card cmim.carea 1.5e-15     "$cap_models, cap_carea of the typical section"
card cmim.cperim 40e-18     "$cap_models, model cmim_core CJSW"
card cmim.cox0 0.48922e-15  "$cap_models, subcircuit cap_rfcmim cox_val, constant term"
card cmim.coxp 0.0965145e-15 "$cap_models, subcircuit cap_rfcmim cox_val, (w + l) term"
card cmim.coxa 0.00610947e-15 "$cap_models, subcircuit cap_rfcmim cox_val, w l term"

# Layer stack under a coil, um, from the substrate up: field oxide, the
# dielectric to Metal1 (nitride and oxide, taken at its effective
# thickness), the metals and the dielectrics between them
set stack "$process_spec, 2.16 Layer Thickness Values"
set section "$process_spec, 1.1 Main Processing Sequence and Cross-Section Schematic"
rule stack.field  0.40 "$section, Fig. 1.1.2 (field oxide)"
rule stack.ild0   0.62 "$section, remark under Fig. 1.1.2 (ILD0 at its effective thickness for a relative permittivity of 4.1)"
rule stack.met1   0.42 "$stack, TMET1"
rule stack.ild1   0.54 "$stack, TILD1"
rule stack.met2   0.49 "$stack, TMET2"
rule stack.ild2   0.54 "$stack, TILD2"
rule stack.met3   0.49 "$stack, TMET3"
rule stack.ild3   0.54 "$stack, TILD3"
rule stack.met4   0.49 "$stack, TMET4"
rule stack.ild4   0.54 "$stack, TILD4"
rule stack.met5   0.49 "$stack, TMET5"
rule stack.ildtm1 0.85 "$stack, TILDTM1"
rule stack.tm1    2.00 "$stack, TTM1"
rule stack.iltm2  2.80 "$stack, TILTM2"
rule stack.tm2    3.00 "$stack, TTM2"
rule stack.epi    3.75 "$section, Fig. 1.1.2 (epi layer)"
card oxide.er     4.1   "$section, Fig. 1.1.1 (every dielectric from Metal1 to TopMetal2)"
card field.er     3.95  "$section, Fig. 1.1.2 (field oxide)"
card silicon.er   11.9  "$section, Fig. 1.1.2"
card epi.rho      20.0  "$section, Fig. 1.1.2 (epi layer, ohm cm)"
card tm2_tm1.carea 13e-18 "$process_spec, 2.17 Parasitic Capacitances (CATOPMET2, target, F/um2)"
sheet topmetal1 0.018 "$process_spec, 2.13 Resistances (RSTM1, target)"

# Devices
device nmos sg13_lv_nmos "$mos_wrappers"
device pmos sg13_lv_pmos "$mos_wrappers"
device cmim cap_cmim "$cap_models, subcircuit cap_cmim"
device rppd rppd "$res_models, subcircuit rppd"
device pnp pnpMPA "$hbt_models, subcircuit pnpMPA"

# Magic layers
layer diff.nmos  ndiff "$magic_tech, types section"
layer diff.pmos  pdiff "$magic_tech, types section"
layer gate.nmos  nfet "$magic_tech, types section"
layer gate.pmos  pfet "$magic_tech, types section"
layer dcont.nmos ndc "$magic_tech, types section"
layer dcont.pmos pdc "$magic_tech, types section"
layer poly       poly "$magic_tech, types section"
layer pcont      pc "$magic_tech, types section"
layer res.rppd   pres "$magic_tech, types section"
layer metal1     m1 "$magic_tech, types section"
layer metal2     m2 "$magic_tech, types section"
layer metal3     m3 "$magic_tech, types section"
layer metal4     m4 "$magic_tech, types section"
layer via1       via1 "$magic_tech, types section"
layer via2       via2 "$magic_tech, types section"
layer via3       via3 "$magic_tech, types section"
layer metal5     metal5 "$magic_tech, types section"
layer topmetal1  metal6 "$magic_tech, types section"
layer topmetal2  metal7 "$magic_tech, types section"
layer mim        mimcap "$magic_tech, types section"
layer vmim       mimcc "$magic_tech, types section"
layer nwell      nwell "$magic_tech, types section"
layer well.pnp   pnp "$magic_tech, types section (pnpMPA base well, written as NWell over nBuLay)"
layer tap.sub    psd "$magic_tech, types section"
layer tapcont.sub psc "$magic_tech, types section"
layer tap.well   nsd "$magic_tech, types section"
layer tapcont.well nsc "$magic_tech, types section"

# GDS layers of the coil cells, which are written without Magic
set layer_table "$layout_rules, 2 Layer Table"
gds metal5        67/0   "$layer_table, Metal5 drawing"
gds metal5.pin    67/2   "$layer_table, Metal5 pin"
gds metal5.text   67/25  "$layer_table, Metal5 text"
gds topvia1       125/0  "$layer_table, TopVia1 drawing"
gds topmetal1     126/0  "$layer_table, TopMetal1 drawing"
gds topmetal1.pin 126/2  "$layer_table, TopMetal1 pin"
gds topmetal1.text 126/25 "$layer_table, TopMetal1 text"
gds topvia2       133/0  "$layer_table, TopVia2 drawing"
gds topmetal2     134/0  "$layer_table, TopMetal2 drawing"
gds topmetal2.pin 134/2  "$layer_table, TopMetal2 pin"
gds topmetal2.text 134/25 "$layer_table, TopMetal2 text"
gds ind           27/0   "$layer_table, IND drawing"
gds ind.pin       27/2   "$layer_table, IND pin"
gds ind.text      27/25  "$layer_table, IND text"
gds text          63/0   "$layer_table, TEXT drawing"
