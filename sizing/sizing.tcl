# Steps of the BSNIM sizing on the device table

# Hand and simulated noise parameters of one pair record at frequency f
# and temperature t (kelvin). tag is lo, mid or hi for the .sp figures.
proc ::bsnim::pair_noise {record f t tag} {
    lassign [::bsnim::table::devices $record] n p
    set dev [combine $n $p $f]
    set hand [noise_parameters $dev $f $t]
    set sopt [list [dict get $record sp_sopt_re_$tag] [dict get $record sp_sopt_im_$tag]]
    set sim [from_sp [dict get $record sp_nfmin_db_$tag] [dict get $record sp_rn_$tag] $sopt $::bsnim::setting::z0 $t]
    dict create device $dev hand $hand sim $sim record $record
}

# Compare hand and simulated noise parameters. Returns a dict with the
# relative error of Re{Zopt*}, the NFmin difference in dB, whether both
# are within the bounds, and the term of eq. 13 that is furthest off:
# Gn (the drain noise, eq. 18), the capacitance term Im{Zopt*} (C_N |c|,
# eqs. 14 and 15), or the gate resistance term (what is left of Re{Zopt*}
# once Gn and C_N are taken from the simulation).
proc ::bsnim::agreement {hand sim} {
    set re_hand [lindex [dict get $hand zopt_conj] 0]
    set re_sim [lindex [dict get $sim zopt_conj] 0]
    set im_hand [lindex [dict get $hand zopt_conj] 1]
    set im_sim [lindex [dict get $sim zopt_conj] 1]
    set zopt_error [expr {$re_hand / $re_sim - 1}]
    set nfmin_error [expr {[dict get $hand nfmin_db] - [dict get $sim nfmin_db]}]
    set terms [dict create \
        gn [expr {[dict get $hand gn] / [dict get $sim gn] - 1}] \
        capacitance [expr {$im_hand / $im_sim - 1}]]
    # Rg term: Re{Zopt}^2 - Rg^2 = (Rg' / Rnd + 1 - |c|^2) / (w C_N)^2;
    # with the simulated reactance for |c| / (w C_N), the hand Re{Zopt}
    # that is left to the gate resistance term
    set rest_hand [expr {$re_hand ** 2 / $im_hand ** 2}]
    set rest_sim [expr {$re_sim ** 2 / $im_sim ** 2}]
    dict set terms gate_resistance [expr {sqrt($rest_hand / $rest_sim) - 1}]
    set worst ""
    dict for {name value} $terms {
        if {$worst eq "" || abs($value) > abs([dict get $terms $worst])} {
            set worst $name
        }
    }
    set ok [expr {abs($zopt_error) <= $::bsnim::setting::zopt_agreement \
        && abs($nfmin_error) <= $::bsnim::setting::nfmin_agreement_db}]
    dict create zopt_error $zopt_error nfmin_error_db $nfmin_error ok $ok terms $terms worst $worst
}

# Width pick at the typical corner: the candidate whose hand Re{Zopt*} at
# fc is nearest the target. When the hand figures of that candidate do not
# agree with .sp, the pick follows the simulated Re{Zopt*} instead.
proc ::bsnim::pick_width {table corner} {
    set t [expr {[dict get $table corners $corner temp] + 273.15}]
    set hand_list {}
    set sim_list {}
    set noise [dict create]
    dict for {name record} [dict get $table pairs $corner] {
        set pn [pair_noise $record $::bsnim::setting::fc $t mid]
        dict set noise $name $pn
        set width [expr {[dict get $record wn] + [dict get $record wp]}]
        lappend hand_list [dict create name $name width $width re [lindex [dict get $pn hand zopt_conj] 0]]
        lappend sim_list [dict create name $name width $width re [lindex [dict get $pn sim zopt_conj] 0]]
    }
    set by_hand [pick $hand_list $::bsnim::setting::target]
    set name [dict get $by_hand name]
    set check [agreement [dict get $noise $name hand] [dict get $noise $name sim]]
    set source hand
    if {![dict get $check ok]} {
        set source simulation
        set name [dict get [pick $sim_list $::bsnim::setting::target] name]
        set check [agreement [dict get $noise $name hand] [dict get $noise $name sim]]
    }
    dict create name $name source $source by_hand [dict get $by_hand name] agreement $check \
        noise $noise
}

# Re{Zopt*} of the chosen pair at f: hand or simulated, as the pick went
proc ::bsnim::chosen_ropt {table corner name source tag f} {
    set t [expr {[dict get $table corners $corner temp] + 273.15}]
    set pn [pair_noise [dict get $table pairs $corner $name] $f $t $tag]
    set key [expr {$source eq "hand" ? "hand" : "sim"}]
    lindex [dict get $pn $key zopt_conj] 0
}

# Ladder of eq. 22 for gate capacitance Cgs + Cgd: Lg resonates with it
# at fc; L1 = z0^2 (Cgs + Cgd) from the second-order prototype with equal
# elements, at the impedance level z0, and C1 across L1 at fc
proc ::bsnim::ladder {cgs cgd fc z0} {
    variable pi
    set w0 [expr {2 * $pi * $fc}]
    set c [expr {$cgs + $cgd}]
    set lg [expr {1.0 / ($w0 ** 2 * $c)}]
    set l1 [expr {$z0 ** 2 * $c}]
    set c1 [expr {1.0 / ($w0 ** 2 * $l1)}]
    dict create l1 $l1 c1 $c1 c1_across L1 lg $lg cgs $cgs cgd $cgd
}

# Round up to a step
proc ::bsnim::round_up {value step} {
    expr {ceil($value / $step - 1e-9) * $step}
}

# MIM coupling capacitor of capacitance cc as one square plate: side in
# um from area and perimeter capacitance, and its bottom-plate oxide
# capacitance from the kit's RF model
proc ::bsnim::mim_plate {cc} {
    set ca [mandrel::kit::card cmim.carea]
    set cp [mandrel::kit::card cmim.cperim]
    # ca a^2 + 4 cp a - cc = 0
    set a [expr {(-4 * $cp + sqrt(16 * $cp ** 2 + 4 * $ca * $cc)) / (2 * $ca)}]
    set bottom [expr {[mandrel::kit::card cmim.cox0] + [mandrel::kit::card cmim.coxp] * 2 * $a \
        + [mandrel::kit::card cmim.coxa] * $a ** 2}]
    dict create side $a bottom $bottom
}

# Series resistance factor of a TopMetal2 coil at temperature temp
# (celsius) against its typical value at 27 C: tc1 and the high sheet
proc ::bsnim::coil_factor {temp} {
    mandrel::coil::factor $temp high
}

# First-cut coil of inductance l at frequency f on the typical sheet, and
# its series resistance
proc ::bsnim::first_cut_coil {l f} {
    coil $l $::bsnim::setting::coil_width $::bsnim::setting::coil_spacing \
        [mandrel::kit::sheet topmetal2] $::bsnim::setting::tm2_thickness $f
}
proc ::bsnim::coil_resistance {l f} {
    dict get [first_cut_coil $l $f] r
}

# Noise factor of the pair behind the ladder at frequency f, from the
# hand noise parameters: the ladder's own noise at temperature t and the
# pair's at the impedance that the ladder shows the gates
proc ::bsnim::ladder_noise_factor {record lad r1 rlg f t} {
    lassign [::bsnim::table::devices $record] n p
    set np [noise_parameters [combine $n $p $f] $f $t]
    set av [available [ladder_network $lad $r1 $rlg $f] $::bsnim::setting::z0]
    set fdev [noise_factor $np [dict get $av zout]]
    expr {[passive_noise_factor [dict get $av ga] $t] + ($fdev - 1) / [dict get $av ga]}
}

# L1 of the ladder: eq. 22 fixes L1 C1 and leaves their ratio free (the
# paper takes it from filter prototypes). The script takes, from a fixed
# list, the L1 whose worst noise figure over the band is least, with the
# hand noise parameters at temperature t and each coil's resistance at
# 5.4 GHz times factor. A tie goes to the smaller L1.
proc ::bsnim::choose_l1 {record lg cgs cgd t factor} {
    variable pi
    set w0 [expr {2 * $pi * $::bsnim::setting::fc}]
    set f_hi [lindex $::bsnim::setting::frequencies 2]
    set rlg [expr {[coil_resistance $lg $f_hi] * $factor}]
    set best ""
    foreach l1 $::bsnim::setting::l1_candidates {
        set c1 [expr {1.0 / ($w0 ** 2 * $l1)}]
        set lad [dict create l1 $l1 c1 $c1 c1_across L1 lg $lg cgs $cgs cgd $cgd]
        set r1 [expr {[coil_resistance $l1 $f_hi] * $factor}]
        set worst 0.0
        set worst_f 0.0
        for {set i 0} {$i <= 30} {incr i} {
            set f [expr {2.4e9 + $i * 0.1e9}]
            set nf [expr {10 * log10([ladder_noise_factor $record $lad $r1 $rlg $f $t])}]
            if {$nf > $worst} {
                set worst $nf
                set worst_f $f
            }
        }
        if {$best eq "" || $worst < [dict get $best worst] - 1e-9} {
            set best [dict create l1 $l1 c1 $c1 worst $worst worst_f $worst_f]
        }
    }
    return $best
}

# A device from its run of sizing/device.sp: gm, gds, gmb and rg of the
# operating point, Cgs and Cgd at fc, and the noise list at each of the
# frequencies. The correlation must be a positive imaginary number under
# one, as in a channel whose gate noise leads the drain noise.
proc ::bsnim::measured {run fc frequencies} {
    set op [dict get $run op]
    set y [::bsnim::spice::at [dict get $run y] $fc]
    set dev [device $op [dict create y11_im [dict get $y y11_im] y12_im [dict get $y y12_im]] $fc]
    foreach key {vdss vds sid_op sig1k cigid_op cjd} {
        dict set dev $key [dict get $op $key]
    }
    set points {}
    set bulk {}
    foreach f $frequencies {
        set row [::bsnim::spice::at [dict get $run noise] $f]
        set sid [dict get $row sid]
        set sig [dict get $row sig]
        set c [dict get $row c_im]
        if {$sid <= 0 || $sig <= 0} {
            error [format "measured: noise currents at %.4g Hz are not positive (sid %g, sig %g)" $f $sid $sig]
        }
        if {$c <= 0 || $c >= 1} {
            error [format "measured: correlation at %.4g Hz is %.4g j, not between 0 and 1" $f $c]
        }
        lappend points [list $f $sid $sig $c]
        lappend bulk [list $f [dict get $row sib]]
    }
    dict set dev noise $points
    dict set dev bulk $bulk
    return $dev
}
