# LNA schematic from the sizes file

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root mandrel]
package require mandrel
mandrel::kit::use ihp-sg13g2
# Arguments: the folder to write into, and a sizes file other than the
# block's own (a study's variant)
set folder [expr {$argc > 0 ? [lindex $argv 0] : [file join $root blocks lna]}]
source [expr {$argc > 1 ? [lindex $argv 1] : [file join $root blocks lna sizes.tcl]}]
source [file join $root blocks lna coils.tcl]

# Pin offsets of the symbols, from the kit's sg13g2_pr symbols and bias.sym
set pins {
    nmos {D {20 -30} G {-20 0} S {20 30} B {20 0}}
    pmos {D {20 30} G {-20 0} S {20 -30} B {20 0}}
    cmim {c0 {0 -30} c1 {0 30}}
    rfcmim {c0 {0 -30} c1 {0 30} bn {-30 0}}
    res {P {0 -30} M {0 30}}
    coil {p {0 -30} m {0 30} sub {30 30}}
    bias {vdd {-100 -60} vss {-100 60} rref {-100 0} ibias1 {100 -40} ibias2 {100 0} vcas {100 40}}
}
set symbols {
    nmos sg13g2_pr/sg13_lv_nmos.sym pmos sg13g2_pr/sg13_lv_pmos.sym
    rfnmos sg13g2_pr/sg13_lv_rf_nmos.sym rfpmos sg13g2_pr/sg13_lv_rf_pmos.sym
    cmim sg13g2_pr/cap_cmim.sym rfcmim sg13g2_pr/cap_rfcmim.sym
    rppd sg13g2_pr/rppd.sym rhigh sg13g2_pr/rhigh.sym
    coil sg13g2_pr/inductor.sym bias bias/bias.sym
}
set lines {}
set labels 0

# Place one symbol at x y with a label on each of its pins
proc place {kind x y attributes nets} {
    set shape [dict get {nmos nmos pmos pmos rfnmos nmos rfpmos pmos cmim cmim rfcmim rfcmim
        rppd res rhigh res coil coil bias bias} $kind]
    lappend ::lines "C {[dict get $::symbols $kind]} $x $y 0 0 {$attributes}"
    foreach {pin net} $nets {
        lassign [dict get $::pins $shape $pin] dx dy
        set flip [expr {$dx > 0 || ($dx == 0 && $dy > 0) ? 1 : 0}]
        lappend ::lines "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip {name=l[incr ::labels] lab=$net}"
    }
}

# Write a note on the sheet
proc note {x y text} {
    lappend ::lines "T {$text} $x $y 0 0 0.4 0.4 {}"
}

# MOS attributes: single fingers times m, RF devices with rfmode=1
proc mos {name size {rf 0}} {
    set model [dict get {nmos sg13_lv_nmos pmos sg13_lv_pmos} [dict get $size type]]
    set text [format "name=%s w=%gu l=%gu ng=1 m=%d model=%s spiceprefix=X" \
        $name [dict get $size wf] [dict get $size l] [dict get $size nf] $model]
    if {$rf} {
        append text " rfmode=1"
    }
    return $text
}

# Square MIM plate for a capacitance: area and perimeter terms of the kit
proc plate {value} {
    format %.2f [mandrel::mim_side $value]
}
proc rfmim {name value} {
    set side [plate $value]
    format "name=%s model=cap_rfcmim w=%su l=%su wfeed=5u spiceprefix=X" $name $side $side
}
proc mim {name value} {
    set side [plate $value]
    format "name=%s model=cap_cmim w=%su l=%su m=1 spiceprefix=X" $name $side $side
}

# Poly resistor attributes
proc resistor {name size} {
    format "name=%s w=%gu l=%gu model=%s body=vss spiceprefix=X b=0 m=1" \
        $name [dict get $size w] [dict get $size l] [dict get $size type]
}

# Coil attributes in the kit's inductor2 form, without m: the model is
# the project's own subcircuit
proc coil {name geometry} {
    set parameters [lna_coil_parameters $geometry]
    format "name=%s w=%su s=%su d=%su nr_r=%d m=1 device=inductor2 spiceprefix=X format=\"@spiceprefix@name @pinlist @device w=@w s=@s d=@d nr_r=@nr_r\"" \
        $name {*}[lmap key {w s d nr_r} {dict get $parameters $key}]
}

set coils [lna_coils $sizes]

# Ports
note -520 -760 "lna: LC-ladder input, current-reuse inverter with transformer feedback, cascode second stage"
foreach {index port type} {1 vdd iopin 2 vss iopin 3 in iopin 4 out iopin} {
    lappend lines "C {$type.sym} -480 [expr {-700 + 40 * $index}] 0 0 {name=p$index lab=$port}"
}

# Input ladder: C1 across L1 at the pad, Lg in series to the gate MIMs
note -320 -560 "ladder and gate MIMs"
place coil -300 -400 [coil L1 [dict get $coils L1]] {p in m vss sub vss}
place rfcmim -180 -400 [rfmim C1 [dict get $sizes C1]] {c0 in c1 vss bn vss}
place coil -60 -400 [coil Lg [dict get $coils Lg]] {p in m g sub vss}
place rfcmim 60 -400 [rfmim Cgn [dict get $sizes Cgn]] {c0 g c1 gn bn vss}
place rfcmim 180 -400 [rfmim Cgp [dict get $sizes Cgp]] {c0 g c1 gp bn vss}

# Stage 1: inverter, M1P fed from the output through Rf, M1N from vb1
note 320 -560 "stage 1"
place rfnmos 360 -300 [mos M1N [dict get $sizes M1N] 1] {D o1 G gn S vss B vss}
place rfpmos 360 -460 [mos M1P [dict get $sizes M1P] 1] {D o1 G gp S vdd B vdd}
place rppd 500 -400 [resistor Rf [dict get $sizes Rf]] {P o1 M gp}
place rhigh 600 -400 [resistor Rfeed1 [dict get $sizes Rfeed]] {P vb1 M gn}

# Stage-1 bias loop: MD1 with its drain held at the output by MPR
note 320 -180 "stage-1 bias loop"
place rfnmos 360 -40 [mos MD1 [dict get $sizes MD1] 1] {D r1 G vb1 S vss B vss}
place pmos 360 -120 [mos MPR [dict get $sizes MPR]] {D r1 G r1 S vdd B vdd}
place pmos 500 -120 [mos MPC [dict get $sizes MPC]] {D md G r1 S vdd B vdd}
place nmos 500 -40 [mos MND [dict get $sizes MND]] {D md G md S vss B vss}
place nmos 640 -40 [mos MNS [dict get $sizes MNS]] {D vb1 G md S vss B vss}
place cmim 760 -40 [mim Cb1 [dict get $sizes Cb1]] {c0 vb1 c1 vss}

# Ld and Cc to M2's gate
note 860 -560 "Ld and Cc"
place coil 880 -400 [coil Ld [dict get $coils Ld]] {p o1 m ld sub vss}
place rfcmim 1000 -400 [rfmim Cc [dict get $sizes Cc]] {c0 ld c1 g2 bn vss}
place rhigh 1120 -400 [resistor Rfeed2 [dict get $sizes Rfeed]] {P dg M g2}

# Stage 2: cascode with L2 between M2 and M3, L3 with R3 across it
note 1260 -560 "stage 2"
place rfnmos 1300 -300 [mos M2 [dict get $sizes M2] 1] {D x G g2 S vss B vss}
place coil 1420 -300 [coil L2 [dict get $coils L2]] {p x m x3 sub vss}
place rfnmos 1300 -460 [mos M3 [dict get $sizes M3] 1] {D top G vcas S x3 B vss}
place coil 1540 -460 [coil L3 [dict get $coils L3]] {p vdd m top sub vss}
place rppd 1660 -460 [resistor R3 [dict get $sizes R3]] {P vdd M top}
place rfcmim 1780 -460 [rfmim Cout [dict get $sizes Cout]] {c0 top c1 out bn vss}
place rfcmim 1540 -300 [rfmim Ccas [dict get $sizes Ccas]] {c0 vcas c1 vss bn vss}

# Stage-2 diode under its replica cascode
note 1260 -180 "stage-2 diode"
place rfnmos 1300 -120 [mos M3R [dict get $sizes M3R] 1] {D dg G vcas S dd B vss}
place rfnmos 1300 -40 [mos MD2 [dict get $sizes MD2] 1] {D dd G dg S vss B vss}

# Bias block
note 860 -180 "bias block"
place bias 960 -40 "name=xbias" {vdd vdd vss vss rref vss ibias1 vb1 ibias2 dg vcas vcas}

# Write the schematic and the coupling card of the drawn transformer
set header "v {xschem version=3.4.7 file_version=1.2 generated by blocks/lna/schematic.tcl from blocks/lna/sizes.tcl; do not edit}"
file mkdir $folder
set channel [open [file join $folder lna.sch] w]
puts $channel [join [concat [list $header "G {}" "K {}" "V {}" "S {}" "E {}"] $lines] \n]
close $channel
puts "schematic: wrote [file join $folder lna.sch]"

set k [dict get $coils pair k]
set channel [open [file join $folder coupling.spice] w]
puts $channel [join [list \
    "* Generated by blocks/lna/schematic.tcl from blocks/lna/sizes.tcl; do not edit." \
    "* Coupling of the drawn Lg and Ld, signed from LA to LB of each, under the bench's DUT instance xdut" \
    [format "Klg_ld l.xdut.xlg.l1 l.xdut.xld.l1 %.6f" $k]] \n]
close $channel
puts "schematic: wrote [file join $folder coupling.spice], k [format %.6f $k]"
