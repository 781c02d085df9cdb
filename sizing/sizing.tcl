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
# the pick's frequency (the lower band edge, whose .sp figures the table
# holds as lo) is nearest the target. When the hand figures of that
# candidate do not agree with .sp, the pick follows the simulated
# Re{Zopt*} instead.
proc ::bsnim::pick_width {table corner} {
    set t [expr {[dict get $table corners $corner temp] + 273.15}]
    set f $::bsnim::setting::pick_frequency
    set tag [lindex {lo mid hi} [lsearch -real $::bsnim::setting::frequencies $f]]
    if {$tag eq ""} {
        error "pick_width: the pick's frequency $f is not one of the table's $::bsnim::setting::frequencies"
    }
    set hand_list {}
    set sim_list {}
    set noise [dict create]
    dict for {name record} [dict get $table pairs $corner] {
        set pn [pair_noise $record $f $t $tag]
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

# The LNA's coil choices (blocks/lna/coils.tcl), read once
proc ::bsnim::lna_coil_rules {} {
    variable root
    if {[info commands ::lna_coils] eq ""} {
        uplevel #0 [list source [file join $root blocks lna coils.tcl]]
    }
}

# Series resistance at 5.4 GHz, typical sheet, of the spiral of
# inductance l that the schematic draws for L1, L2 and L3
proc ::bsnim::drawn_resistance {l} {
    lna_coil_rules
    dict get [mandrel::spiral_for -l $l -w $::lna_coil_width -s $::lna_coil_space] r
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
    set a [mandrel::mim_side $cc]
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

# The input of the sized amplifier at each corner: sizing/design.sp
# with stage 2, the feeds and the primary Lg of r's ladder, coupled to
# Ld by r's k, the gate MIMs at their sized value. Returns for each
# corner its temperature, coil factor, Lg and Lg's first-cut resistance
# (the reference of ladder_figures' differences), and one row a frequency: f, Zin at Lg's input and the correlation of
# the noise there, in units of 2kT at the corner's temperature.
proc ::bsnim::input_runs {r table corners kit base decks} {
    set z0 $::bsnim::setting::z0
    set coils [drawn_coils $r]
    set lg [dict get $r ladder lg]
    set rlg_cut [coil_resistance $lg [lindex $::bsnim::setting::frequencies 2]]
    set runs [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set factor [coil_factor [dict get $corner temp]]
        set params [dict merge [deck_parameters $r $table $corner $coils] [dict create \
            stage2 1 feeds 1 rfmodel 1 primary 1 lg [format %.6g $lg] \
            rlg [format %.6g [expr {[dict get $coils Lg r] * $factor}]] kt [format %.6g [dict get $r k]]]]
        set folder [::bsnim::spice::folder $base "$name-input"]
        ::bsnim::spice::run [file join $decks design.sp] $folder \
            [::bsnim::spice::corner_text $corner $params] $kit
        set rows {}
        foreach row [::bsnim::spice::table [file join $folder noise.txt]] {
            set z [impedance [list [dict get $row sp_s11_re] [dict get $row sp_s11_im]] $z0]
            set yopt [cdiv {1.0 0.0} [impedance [list [dict get $row sp_sopt_re] [dict get $row sp_sopt_im]] $z0]]
            set fmin [expr {10 ** ([dict get $row sp_nfmin_re] / 10.0)}]
            lappend rows [dict create f [dict get $row frequency] z $z \
                c [correlation $fmin [dict get $row sp_rn_re] $yopt]]
        }
        dict set runs $name [dict create temp [dict get $corner temp] factor $factor lg $lg \
            rlg $rlg_cut rows $rows]
    }
    return $runs
}

# Figures of a ladder (L1 with C1 across it at the pad, then Lg) ahead of
# the input runs: Lg moves from the runs' own to lg, with the difference
# of its first-cut resistance (the runs carry the drawn coil's), and L1
# carries its first-cut resistance. Returns the worst
# S11, NF and NF - NFmin over the band and the corners (dB, NF for a
# 290 K source), each with its corner and frequency. rcache holds first-
# cut resistances by inductance.
proc ::bsnim::ladder_figures {runs l1 c1 lg rcache_name} {
    variable pi
    upvar $rcache_name rcache
    foreach l [list $l1 $lg] {
        if {![dict exists $rcache $l]} {
            dict set rcache $l [coil_resistance $l [lindex $::bsnim::setting::frequencies 2]]
        }
    }
    set z0 $::bsnim::setting::z0
    set worst [dict create s11 {-1e9 {} 0} nf {-1e9 {} 0} gap {-1e9 {} 0}]
    dict for {name run} $runs {
        set factor [dict get $run factor]
        set dr [expr {([dict get $rcache $lg] - [dict get $run rlg]) * $factor}]
        set r1 [expr {[dict get $rcache $l1] * $factor}]
        foreach row [dict get $run rows] {
            set f [dict get $row f]
            set w [expr {2 * $pi * $f}]
            set dz [list $dr [expr {$w * ($lg - [dict get $run lg])}]]
            set z1 [cadd [dict get $row z] $dz]
            set ysh [cadd [cdiv {1.0 0.0} [list $r1 [expr {$w * $l1}]]] [list 0 [expr {$w * $c1}]]]
            set zin [cdiv {1.0 0.0} [cadd [cdiv {1.0 0.0} $z1] $ysh]]
            set gamma [cdiv [csub $zin [list $z0 0]] [cadd $zin [list $z0 0]]]
            set c [behind_shunt [behind_series [dict get $row c] $dz] $ysh]
            set f50 [at_290 [correlated_factor $c [list [expr {1.0 / $z0}] 0]] [dict get $run temp]]
            set fmin [at_290 [dict get [uncorrelate $c] fmin] [dict get $run temp]]
            set figures [dict create s11 [expr {20 * log10([cabs $gamma])}] nf [expr {10 * log10($f50)}] \
                gap [expr {10 * log10($f50) - 10 * log10($fmin)}]]
            dict for {key value} $figures {
                if {$value > [lindex [dict get $worst $key] 0]} {
                    dict set worst $key [list $value $name $f]
                }
            }
        }
    }
    return $worst
}

# Order of two ladders' figures: the one over the bounds on NF - NFmin
# and NF by less comes first, then the one of lower worst S11
proc ::bsnim::ladder_key {worst} {
    set s ::bsnim::setting
    set over [expr {max(0.0, [lindex [dict get $worst gap] 0] - [set ${s}::gap_bound], \
        [lindex [dict get $worst nf] 0] - [set ${s}::nf_bound])}]
    list $over [lindex [dict get $worst s11] 0]
}
proc ::bsnim::ladder_better {a b} {
    lassign $a a1 a2
    lassign $b b1 b2
    expr {$a1 < $b1 || ($a1 == $b1 && $a2 < $b2)}
}

# Ladder fitted on the input runs: a grid over L1, C1 and Lg on log
# steps between the bounds of the settings, then grids of fit_points a
# side over the neighbours of the best, fit_passes times. The best
# ladder keeps NF - NFmin and NF within their bounds at every corner and
# frequency and has the least worst S11; when none keeps them, the one
# over them by least. Values rounded to 10 pH and 1 fF.
proc ::bsnim::fit_ladder {runs} {
    set s ::bsnim::setting
    set rcache [dict create]
    set ranges [list [set ${s}::fit_l1] [set ${s}::fit_c1] [set ${s}::fit_lg]]
    set count [set ${s}::fit_points]
    set best ""
    set evaluated 0
    for {set pass 0} {$pass <= [set ${s}::fit_passes]} {incr pass} {
        set axes {}
        set steps {}
        foreach range $ranges {
            lassign $range lo hi
            set q [expr {($hi / $lo) ** (1.0 / ($count - 1))}]
            set axis {}
            for {set i 0} {$i < $count} {incr i} {
                lappend axis [expr {$lo * $q ** $i}]
            }
            lappend axes $axis
            lappend steps $q
        }
        lassign $axes a1 a2 a3
        foreach l1 $a1 {
            foreach c1 $a2 {
                foreach lg $a3 {
                    set worst [ladder_figures $runs $l1 $c1 $lg rcache]
                    incr evaluated
                    set key [ladder_key $worst]
                    if {$best eq "" || [ladder_better $key [dict get $best key]]} {
                        set best [dict create l1 $l1 c1 $c1 lg $lg key $key worst $worst]
                    }
                }
            }
        }
        # The next grid spans one step either side of the best
        set ranges {}
        foreach key {l1 c1 lg} q $steps {
            set v [dict get $best $key]
            lappend ranges [list [expr {$v / $q}] [expr {$v * $q}]]
        }
    }
    foreach {key step} {l1 1e-11 c1 1e-15 lg 1e-11} {
        dict set best $key [expr {round([dict get $best $key] / $step) * $step}]
    }
    dict set best worst [ladder_figures $runs [dict get $best l1] [dict get $best c1] [dict get $best lg] rcache]
    dict set best key [ladder_key [dict get $best worst]]
    dict set best evaluated $evaluated
    return $best
}

# Input closed on the simulation: run the input with r's ladder, read
# that ladder's own figures off the run, fit a ladder on it, derive the
# drain side again (k follows Lg) and run the fitted ladder, at most
# fit_rounds times or until the fit returns a ladder already run (all of
# L1, C1 and Lg within 1%). The fit moves Lg away from the run's own
# value, so only a ladder's own run judges it: of the ladders run, the
# best by ladder_key is kept. Returns r with that ladder and each round.
proc ::bsnim::fit_input {r table corners kit base decks} {
    file delete -force $base
    set rounds {}
    set best ""
    set tried {}
    set rcache [dict create]
    for {set round 1} {$round <= $::bsnim::setting::fit_rounds} {incr round} {
        set lad [dict get $r ladder]
        set runs [input_runs $r $table $corners $kit [file join $base round$round] $decks]
        set own [ladder_figures $runs [dict get $lad l1] [dict get $lad c1] [dict get $lad lg] rcache]
        lappend tried $lad
        set entry [dict create ladder $lad ld [dict get $r ld] k [dict get $r k] worst $own key [ladder_key $own]]
        if {$best eq "" || [ladder_better [dict get $entry key] [dict get $best key]]} {
            set best $entry
        }
        set fit [fit_ladder $runs]
        dict set entry fit $fit
        lappend rounds $entry
        set again 0
        foreach old $tried {
            set near 1
            foreach key {l1 c1 lg} {
                if {abs([dict get $fit $key] / [dict get $old $key] - 1) >= 0.01} {
                    set near 0
                }
            }
            set again [expr {$again || $near}]
        }
        if {$again} {
            break
        }
        foreach key {l1 c1 lg} {
            dict set r ladder $key [dict get $fit $key]
        }
        set r [drain_network $r]
    }
    dict set r ladder [dict get $best ladder]
    set r [drain_network $r]
    dict set r fit $rounds
    dict set r fit_best $best
    return $r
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
