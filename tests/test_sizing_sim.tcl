# BSNIM sizing against ngspice: the temperature reference of .sp, and the
# stage-1 bench's mirror diode against the sizes file

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib check.tcl]
lappend auto_path $root
package require mandrel
mandrel::kit::use ihp-sg13g2
source [file join $root sizing library.tcl]

# A 3 dB T pad matched to 50 ohm has Ga = 1/2, so its noise factor from a
# 50 ohm source at 290 K is 1 + T/290: at 27 C 1 + 300.15/290 = 2.0350,
# or 3.0856 dB; at 85 C 1 + 358.15/290 = 2.2350, or 3.4928 dB. ngspice
# reads 3.0103 dB at both, because it refers NF to the circuit's
# temperature. The noise parameters that from_sp returns must give the
# 290 K figure at Zs = 50 ohm through F = Fmin + Gn/Rs |Zs - Zopt|^2.
set base [file join $root build tests sizing_sim]
file delete -force $base
foreach {temp nf_db} {27 3.0856 85 3.4928} {
    set corner [dict create name t$temp process tt vdd 1.2 temp $temp res typ cap typ]
    set folder [::bsnim::spice::folder $base pad$temp]
    set call [list ::bsnim::spice::run [file join $here cases sizing pad.sp] $folder \
        [::bsnim::spice::corner_text $corner {}] ihp-sg13g2]
    if {![expect_value pad_run_$temp $call output]} {
        continue
    }
    set row [lindex [::bsnim::spice::table [file join $folder noise.txt]] 0]
    set raw [dict get $row sp_nf_re]
    report pad_ngspice_reads_circuit_temperature_$temp [expr {abs($raw - 3.0103) < 0.001}] \
        "ngspice NF $raw dB, expected 3.0103 dB"
    set np [::bsnim::from_sp [dict get $row sp_nfmin_re] [dict get $row sp_rn_re] \
        [list [dict get $row sp_sopt_re] [dict get $row sp_sopt_im]] 50.0 [expr {$temp + 273.15}]]
    set f [::bsnim::noise_factor $np {50.0 0.0}]
    report pad_nf_at_290K_$temp [expr {abs(10 * log10($f) - $nf_db) < 0.002}] \
        "NF [format %.4f [expr {10 * log10($f)}]] dB, expected $nf_db dB"
}

# When the hand figures miss the .sp ones at the pick, the pick follows
# .sp. Each candidate of the committed table is given the .sp figures of
# the candidate two steps wider, so at 2.4 GHz the hand pick n14 (hand
# 49.9 ohm) sees the .sp Re{Zopt*} of n18 (40.3 ohm), 24% off; the .sp
# pick is then n12, which carries n16's 46.4 ohm (n10 carries n14's 54.5)
set table [::bsnim::table::read [file join $root sizing devices.tcl]]
set names [dict keys [dict get $table pairs typical]]
set shifted $table
foreach name [lrange $names 0 end-2] wider [lrange $names 2 end] {
    set record [dict get $table pairs typical $name]
    foreach tag {lo mid hi} {
        foreach key [list sp_nfmin_db_$tag sp_rn_$tag sp_sopt_re_$tag sp_sopt_im_$tag] {
            dict set record $key [dict get $table pairs typical $wider $key]
        }
    }
    dict set shifted pairs typical $name $record
}
foreach name [lrange $names end-1 end] {
    dict unset shifted pairs typical $name
}
set choice [::bsnim::pick_width $shifted typical]
report pick_follows_simulation [expr {[dict get $choice source] eq "simulation" && [dict get $choice name] eq "n12" \
    && [dict get $choice by_hand] eq "n14"}] \
    "source [dict get $choice source], pick [dict get $choice name], hand pick [dict get $choice by_hand]"
set choice [::bsnim::pick_width $table typical]
report pick_follows_hand_when_agreeing [expr {[dict get $choice source] eq "hand" && [dict get $choice name] eq "n14"}] \
    "source [dict get $choice source], pick [dict get $choice name]"

# The stage-1 bench of the primitives feeds M1N from the bias loop of
# the sizes file (MD1, MPR, MPC, MND and MNS); a device that no longer
# matches would move the bench's current away from the sized one
source [file join $root blocks lna sizes.tcl]
set channel [open [file join $root primitives bench stage1_dc.sp] r]
set bench [read $channel]
close $channel
foreach name {MD1 MPR MPC MND MNS} {
    set case bench_[string tolower $name]_matches_sizes
    if {![regexp -line "^X$name \\S+ \\S+ \\S+ \\S+ sg13_lv_(\\w+) w=(\\S+)u l=(\\S+)u ng=1 m=(\\d+)\$" $bench -> type width length count]} {
        report $case 0 "no X$name line in primitives/bench/stage1_dc.sp"
        continue
    }
    set device [dict get $sizes $name]
    report $case [expr {$type eq [dict get $device type] && abs($width - [dict get $device wf]) < 1e-9 \
        && abs($length - [dict get $device l]) < 1e-9 && $count == [dict get $device nf]}] \
        "bench $type $count x $width/$length um, sizes file [dict get $device type] [dict get $device nf] x [dict get $device wf]/[dict get $device l] um"
}

# The source's VSDsat in the sizes file is the model's vdss. A second
# simulation sweeps the source's drain with its gate held for its current
# at slow_hot and finds the VSD where the current has fallen 5% from its
# value at 0.5 V. The two must agree within a factor of 1.5.
source [file join $root blocks lna sizes.tcl]
set corner [dict create name slow_hot process ss vdd 1.2 temp 85 res wcs cap wcs]
set folder [::bsnim::spice::folder $base source_knee]
set call [list ::bsnim::spice::run [file join $here cases sizing source_knee.sp] $folder \
    [::bsnim::spice::corner_text $corner [dict create source_w $::bsnim::setting::source_w \
        source_l $::bsnim::setting::source_l source_m $::bsnim::setting::source_m \
        isource $::bsnim::setting::source_current]] ihp-sg13g2]
if {[expect_value source_knee_run $call output]} {
    set knee [::bsnim::spice::scalar $output knee_v]
    set vdss [dict get $sizes source_vsdsat slow_hot]
    set ratio [expr {$vdss / $knee}]
    puts "source at slow_hot: vdss [format %.4f $vdss] V, knee at 5% [format %.4f $knee] V, ratio [format %.3f $ratio]"
    report source_vsdsat_second_simulation [expr {$ratio > 1 / 1.5 && $ratio < 1.5}] \
        "vdss $vdss V against a knee of $knee V"
}

finish
