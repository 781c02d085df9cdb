# Sizing from the device table, the sizes file, the corner runs of the
# sized amplifier and the report

# Stage-2 finger count: the smallest candidate whose vcas_need plus the
# source's VSDsat stays vcas_margin under VDD at every corner, with the
# preference of the settings. Returns the pick, its figures at each
# corner and the worst slack of every candidate; fails with the nearest
# candidate's worst corner when none meets the bound.
proc ::bsnim::pick_stage2 {stage2 corners candidates} {
    set s ::bsnim::setting
    if {[llength $candidates] == 0} {
        error "stage 2: no candidates"
    }
    foreach nf $candidates {
        if {![string is entier -strict $nf] || $nf < 1} {
            error "stage 2: candidate finger count must be a positive whole number, got '$nf'"
        }
    }
    if {[dict size $corners] == 0} {
        error "stage 2: no corners"
    }
    set worst [dict create]
    set rows [dict create]
    foreach nf [lsort -integer -unique $candidates] {
        set least Inf
        dict for {corner values} $corners {
            if {![dict exists $stage2 $corner n$nf]} {
                error "stage 2: the device table has no n$nf at $corner"
            }
            set record [dict get $stage2 $corner n$nf]
            set vdd [number [dict get $values vdd] "stage 2: vdd of $corner"]
            set row [dict create vdd $vdd]
            foreach key {vcas_need m3_vgs m2_vdss source_vdss} {
                if {![dict exists $record $key]} {
                    error "stage 2: n$nf at $corner has no $key"
                }
                dict set row $key [number [dict get $record $key] "stage 2: $key of n$nf at $corner"]
            }
            set sum [expr {[dict get $row vcas_need] + [dict get $row source_vdss]}]
            dict set row sum $sum
            dict set row margin [expr {$vdd - $sum}]
            dict set row slack [expr {$vdd - [set ${s}::vcas_margin] - $sum}]
            dict set rows n$nf $corner $row
            if {[dict get $row slack] < $least} {
                set least [dict get $row slack]
                dict set worst n$nf [dict create corner $corner slack $least]
            }
        }
    }
    set meeting [lmap nf [lsort -integer -unique $candidates] {
        expr {[dict get $worst n$nf slack] >= 0 ? $nf : [continue]}
    }]
    if {[llength $meeting] == 0} {
        set best ""
        dict for {name w} $worst {
            if {$best eq "" || [dict get $w slack] > [dict get $worst $best slack]} {
                set best $name
            }
        }
        set corner [dict get $worst $best corner]
        set row [dict get $rows $best $corner]
        error [format "stage 2: no candidate of {%s} keeps vcas_need + VSDsat %.0f mV under VDD; nearest %s at %s: vcas_need %.4f V + VSDsat %.4f V = %.4f V, %.1f mV over %.4f V" \
            $candidates [expr {[set ${s}::vcas_margin] * 1e3}] $best $corner \
            [dict get $row vcas_need] [dict get $row source_vdss] [dict get $row sum] \
            [expr {-1e3 * [dict get $row slack]}] [expr {[dict get $row vdd] - [set ${s}::vcas_margin]}]]
    }
    set nf [lindex $meeting 0]
    lassign [set ${s}::prefer] small large
    if {$nf == $small && $large in $meeting && [dict get $worst n$small slack] < [set ${s}::prefer_slack]} {
        set nf $large
    }
    dict create name n$nf nf $nf rows $rows worst $worst
}

# All sizes from the device table. The typical corner sets the values;
# M2's gate capacitance is taken at its largest over the corners for Cc.
proc ::bsnim::size {table} {
    variable pi
    set corner typical
    if {![dict exists $table pairs $corner]} {
        error "size: the device table has no typical corner"
    }
    set choice [pick_width $table $corner]
    set name [dict get $choice name]
    set record [dict get $table pairs $corner $name]
    lassign [::bsnim::table::devices $record] n p
    set cgs [expr {[dict get $n cgs] + [dict get $p cgs]}]
    set cgd [expr {[dict get $n cgd] + [dict get $p cgd]}]
    set gm [expr {[dict get $n gm] + [dict get $p gm]}]
    set gds [expr {[dict get $n gds] + [dict get $p gds]}]
    set fc $::bsnim::setting::fc
    set z0 $::bsnim::setting::z0

    # Ladder (eq. 22): Lg resonates with the pair's Cgs + Cgd at fc and
    # L1 = z0^2 (Cgs + Cgd), C1 from L1. This is the start of the fit on
    # the simulated input (fit_input), which replaces all three.
    set lad [ladder $cgs $cgd $fc $z0]
    foreach {key step} {l1 1e-11 lg 1e-11 c1 1e-15} {
        dict set lad $key [expr {round([dict get $lad $key] / $step) * $step}]
    }
    set lc [check_ladder $lad $fc $::bsnim::setting::lc_tolerance]

    # Stage-1 bias loop: MD1 of md1_units fingers carries mpr_units times
    # ibias1, and the pair that many times nfn / md1_units, less the
    # loop's ratio
    set nfn [expr {int(round([dict get $record wn] / [dict get $table settings wfn]))}]
    set nfp [expr {int(round([dict get $record wp] / [dict get $table settings wfp]))}]
    set mpr_units [expr {int(round($::bsnim::setting::idrain * $::bsnim::setting::md1_units \
        / ($nfn * $::bsnim::setting::ibias1 * $::bsnim::setting::loop_ratio)))}]

    # Transformer (eq. 31): Rs,TF = gm M / Cgs with Cgs alone, set to
    # Re{Zopt*} at the upper band edge, where the inductive path carries
    # the match; the capacitive path's Rs,CF (eq. 24) is set against
    # Re{Zopt*} at the lower edge
    set source [dict get $choice source]
    set ropt_hi [chosen_ropt $table $corner $name $source hi [lindex $::bsnim::setting::frequencies 2]]
    set ropt_lo [chosen_ropt $table $corner $name $source lo [lindex $::bsnim::setting::frequencies 0]]
    set ropt_mid [chosen_ropt $table $corner $name $source mid $fc]
    set mutual [expr {$ropt_hi * $cgs / $gm}]

    # Stage 2 by the vcas bound
    set stage2 [pick_stage2 [dict get $table stage2] [dict get $table corners] \
        $::bsnim::setting::stage2_candidates]
    set name2 [dict get $stage2 name]

    # Load of Ld: M2's gate capacitance in the circuit at 5.4 GHz in
    # series with Cc, plus Cc's bottom plate. L2 makes M2's drain load
    # inductive, so the gate shows more than Cgs + Cgd with the drain
    # held (both are reported).
    set cin2 0.0
    set held 0.0
    dict for {c records} [dict get $table stage2] {
        set s2 [dict get $records $name2]
        set cin2 [expr {max($cin2, [dict get $s2 m2_cin])}]
        set held [expr {max($held, [dict get $s2 m2_cgs] + [dict get $s2 m2_cgd])}]
    }
    set s2 [dict get $table stage2 $corner $name2]
    set cin2_typ [dict get $s2 m2_cin]
    set held_typ [expr {[dict get $s2 m2_cgs] + [dict get $s2 m2_cgd]}]
    set cc [round_up [expr {$::bsnim::setting::cc_factor * $cin2}] 10e-15]
    set plate [mim_plate $cc]
    set cl [expr {$cin2_typ * $cc / ($cin2_typ + $cc) + [dict get $plate bottom]}]

    # Gate MIMs of the pair and the bypass of vcas at M3's gate
    set cgate [round_up [expr {$::bsnim::setting::cin_factor * ($cgs + $cgd)}] 10e-15]
    set ccas [round_up [expr {$::bsnim::setting::cin_factor * $held}] 10e-15]

    # vcas: Vgs3 + Vdsat2 + 50 mV at the worst corner, up to 5 mV
    set vcas 0.0
    set vcas_corner ""
    dict for {c records} [dict get $table stage2] {
        set s [dict get $records $name2]
        if {[dict get $s vcas_need] > $vcas} {
            set vcas [dict get $s vcas_need]
            set vcas_corner $c
        }
    }
    set vcas [round_up $vcas 0.005]

    set r [dict create choice $choice name $name record $record nfn $nfn nfp $nfp mpr_units $mpr_units \
        wfn [dict get $table settings wfn] wfp [dict get $table settings wfp] \
        cgs $cgs cgd $cgd gm $gm gds $gds ladder $lad start $lad lc $lc \
        ropt_lo $ropt_lo ropt_mid $ropt_mid ropt_hi $ropt_hi mutual $mutual \
        cgate $cgate ccas $ccas cin2 $cin2 cin2_typ $cin2_typ held $held held_typ $held_typ gin2_typ [dict get $s2 m2_gin] cc $cc plate $plate cl $cl \
        vcas $vcas vcas_corner $vcas_corner \
        stage2 $stage2 nf2 [dict get $stage2 nf] \
        ibias2 [expr {$::bsnim::setting::units2 * $::bsnim::setting::stage2_current / [dict get $stage2 nf]}] \
        corner_order [dict keys [dict get $table corners]]]
    drain_network $r
}

# The drain side from the ladder: Ld tunes out CL at ld_frequency (eq.
# 28), k from M, and the figures of eqs. 24, 26, 27 (Ls folded into Lg,
# the transformer's primary) and 29. The paper's Cgs || C1 is the series
# combination: with the sum, f0,IF would fall near 1.3 GHz, below the
# band. Returns r with ld, k, f0if, rs_cf, f0cf and fpeak set.
proc ::bsnim::drain_network {r} {
    variable pi
    set lad [dict get $r ladder]
    set c1 [dict get $lad c1]
    set lg [dict get $lad lg]
    set cgs [dict get $r cgs]
    set cgd [dict get $r cgd]
    set cl [dict get $r cl]
    set gm [dict get $r gm]
    set f0if [expr {1.0 / (2 * $pi * sqrt($lg * $cgs * $c1 / ($cgs + $c1)))}]
    set ld [expr {round(1.0 / ((2 * $pi * $::bsnim::setting::ld_frequency) ** 2 * $cl) / 1e-11) * 1e-11}]
    set cs [expr {$cgd * $cl / ($cgd + $cl)}]
    dict set r f0if $f0if
    dict set r ld $ld
    dict set r k [expr {[dict get $r mutual] / sqrt($lg * $ld)}]
    dict set r rs_cf [expr {($cl + $cgd) / ($gm * $cgd)}]
    dict set r f0cf [expr {1.0 / (2 * $pi * sqrt($lg * $gm / [dict get $r gds] * $cgd))}]
    dict set r fpeak [expr {1.0 / (2 * $pi * sqrt($ld * $cs))}]
    return $r
}

# The sizes file that the schematic and the layout read
proc ::bsnim::write_sizes {path r table} {
    set s ::bsnim::setting
    set lad [dict get $r ladder]
    set l [set ${s}::length]
    set typical [dict get $table resistors typical]
    set rows [dict get $r stage2 rows [dict get $r stage2 name]]
    set need {}
    set above {}
    set source {}
    foreach corner [dict get $r corner_order] {
        set row [dict get $rows $corner]
        lappend need $corner [format %.4f [dict get $row vcas_need]]
        lappend above $corner [format %.4f [expr {[dict get $row vcas_need] - [dict get $row m3_vgs]}]]
        lappend source $corner [format %.4f [dict get $row source_vdss]]
    }
    set lines [list \
        "# Generated by sizing/bsnim.tcl from sizing/devices.tcl; do not edit. Rebuild with make sizes." \
        "# Devices: finger width and length in um, finger count; values below in H, F, ohm, A and V." \
        "" \
        "# Stage-1 current-reuse inverter, picked for Re{Zopt*} near [format %g [set ${s}::target]] ohm at [format %g [expr {[set ${s}::pick_frequency] / 1e9}]] GHz" \
        [format "dict set sizes M1N {type nmos wf %.2f l %.2f nf %d gate both}" [dict get $r wfn] $l [dict get $r nfn]] \
        [format "dict set sizes M1P {type pmos wf %.2f l %.2f nf %d gate both}" [dict get $r wfp] $l [dict get $r nfp]] \
        "# Stage-1 bias: MD1 carries [dict get $r mpr_units] times ibias1 with its drain held at the inverter's output" \
        "# by MPR; MPC, MND and MNS return MPR's current to vb1, which Cb1 holds" \
        [format "dict set sizes MD1 {type nmos wf %.2f l %.2f nf %d gate both}" [dict get $r wfn] $l [set ${s}::md1_units]] \
        [format "dict set sizes MPR {type pmos wf %.2f l %.2f nf %d}" [set ${s}::replica_w] [set ${s}::replica_l] [dict get $r mpr_units]] \
        [format "dict set sizes MPC {type pmos wf %.2f l %.2f nf 1}" [set ${s}::replica_w] [set ${s}::replica_l]] \
        [format "dict set sizes MND {type nmos wf %.2f l %.2f nf 1}" [set ${s}::return_w] [set ${s}::return_l]] \
        [format "dict set sizes MNS {type nmos wf %.2f l %.2f nf 1}" [set ${s}::return_w] [set ${s}::return_l]] \
        [format "dict set sizes Cb1 %.4g" [set ${s}::cbias1]] \
        [format "dict set sizes ibias1 %.4g" [set ${s}::ibias1]] \
        "" \
        "# Stage-2 cascode, picked for the vcas bound, and its diode of [set ${s}::units2] of M2's fingers under" \
        "# a replica cascode of [set ${s}::units2] of M3's" \
        [format "dict set sizes M2 {type nmos wf %.2f l %.2f nf %d gate both}" [set ${s}::wf2] $l [dict get $r nf2]] \
        [format "dict set sizes M3 {type nmos wf %.2f l %.2f nf %d gate both}" [set ${s}::wf3] $l [dict get $r nf2]] \
        [format "dict set sizes MD2 {type nmos wf %.2f l %.2f nf %d gate both}" [set ${s}::wf2] $l [set ${s}::units2]] \
        [format "dict set sizes M3R {type nmos wf %.2f l %.2f nf %d gate both}" [set ${s}::wf3] $l [set ${s}::units2]] \
        [format "dict set sizes ibias2 %.4g" [dict get $r ibias2]] \
        "" \
        "# Ladder fitted on the simulated input: C1 across L1 at the input, Lg in series with the gates" \
        [format "dict set sizes L1 %.4g" [dict get $lad l1]] \
        [format "dict set sizes C1 %.4g" [dict get $lad c1]] \
        [format "dict set sizes Lg %.4g" [dict get $lad lg]] \
        "# Drain inductor (eq. 28, resonant with CL above the band) and the coupling MIM to M2's gate" \
        [format "dict set sizes Ld %.4g" [dict get $r ld]] \
        [format "dict set sizes Cc %.4g" [dict get $r cc]] \
        "# Gate MIMs from Lg to M1N and M1P, the bypass of vcas at M3's gate, and the output MIM" \
        [format "dict set sizes Cgn %.4g" [dict get $r cgate]] \
        [format "dict set sizes Cgp %.4g" [dict get $r cgate]] \
        [format "dict set sizes Ccas %.4g" [dict get $r ccas]] \
        [format "dict set sizes Cout %.4g" [set ${s}::cout]] \
        "# Transformer Lg to Ld (eq. 31): M > 0 in the sense that makes Rs,TF = gm M / Cgs positive," \
        "# as a source inductor would; the transformer generator maps it to the winding directions" \
        [format "dict set sizes M %.4g" [dict get $r mutual]] \
        [format "dict set sizes k %.4g" [dict get $r k]] \
        "# Stage-2 peaking and load: the plan's first cuts, not derived by this script" \
        [format "dict set sizes L2 %.4g" [set ${s}::l2]] \
        [format "dict set sizes L3 %.4g" [set ${s}::l3]] \
        [format "dict set sizes R3 {type rppd r %.4g w %.2f l %.2f}" [set ${s}::r3] [set ${s}::r3_w] [set ${s}::r3_l]] \
        "# Self-bias of the inverter (the paper's section IV) in rppd, and the gate feed of each stage" \
        "# in rhigh; r at typical, w and l in um" \
        [format "dict set sizes Rf {type rppd r %.4g w %.2f l %.2f}" [dict get $typical rf_r] [set ${s}::rf_w] [set ${s}::rf_l]] \
        [format "dict set sizes Rfeed {type rhigh r %.4g w %.2f l %.2f}" [dict get $typical feed_r] [set ${s}::feed_w] [set ${s}::feed_l]] \
        "# Cascode gate at each corner: vcas_need is Vgs3 + Vdsat2 + 50 mV plus the drop in L2, and" \
        "# vcas_over_vgs3 what the replica adds under its M3 finger diode; source_vsdsat is the" \
        "# VSDsat of the replica's PMOS source at [format %.0f [expr {[set ${s}::source_current] * 1e6}]] uA with its drain at vcas_need." \
        "# vcas is the fixed value of the sizing's deck, the worst corner's ([dict get $r vcas_corner])." \
        "dict set sizes vcas_need {$need}" \
        "dict set sizes vcas_over_vgs3 {$above}" \
        "dict set sizes source_vsdsat {$source}" \
        [format "dict set sizes vcas %.3f" [dict get $r vcas]]]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# The gate feed must be at least feed_min at typical. Returns one line
# when it is not; a missing figure fails.
proc ::bsnim::check_feed {resistors} {
    set s ::bsnim::setting
    if {![dict exists $resistors typical feed_r]} {
        error "feed: the device table has no feed resistance at typical"
    }
    set r [number [dict get $resistors typical feed_r] "feed: resistance at typical"]
    if {$r < [set ${s}::feed_min]} {
        return [list [format "typical: gate feed of %.1f kohm, under %.0f kohm" \
            [expr {$r / 1e3}] [expr {[set ${s}::feed_min] / 1e3}]]]
    }
    return {}
}

# Hand figure of a gate feed's noise: a conductance 1/r at temperature t
# across the input, seen from a source zs, adds (t/290) |zs|^2 / (r Re{zs})
# to the noise factor
proc ::bsnim::feed_noise {r t zs} {
    lassign $zs re im
    if {$re <= 0} {
        error "feed noise: source resistance must be positive, got $re"
    }
    expr {$t / 290.0 * ($re * $re + $im * $im) / ($r * $re)}
}

# Parameters of sizing/design.sp for the sized amplifier at one corner:
# the coils carry the series resistance of coils (drawn_coils) at the
# corner's temperature; the primary Lg is off (primary=1 turns it on)
proc ::bsnim::deck_parameters {r table corner coils} {
    set s ::bsnim::setting
    set name [dict get $corner name]
    set factor [coil_factor [dict get $corner temp]]
    if {![dict exists $table resistors $name feed_r]} {
        error "budget: the device table has no feed resistance at $name"
    }
    dict create \
        ibias1 [set ${s}::ibias1] cbias1 [set ${s}::cbias1] md1_units [set ${s}::md1_units] \
        mpr_units [dict get $r mpr_units] replica_w [set ${s}::replica_w] replica_l [set ${s}::replica_l] \
        return_w [set ${s}::return_w] return_l [set ${s}::return_l] \
        feed_w [set ${s}::feed_w] feed_l [set ${s}::feed_l] \
        feed_r [format %.6g [dict get $table resistors $name feed_r]] \
        feed_c [format %.6g [dict get $table resistors $name feed_c]] \
        rf [set ${s}::rf] rf_w [set ${s}::rf_w] rf_l [set ${s}::rf_l] \
        wfn [dict get $r wfn] nfn [dict get $r nfn] wfp [dict get $r wfp] nfp [dict get $r nfp] \
        ibias2 [format %.6g [dict get $r ibias2]] units2 [set ${s}::units2] \
        wf2 [set ${s}::wf2] nf2 [dict get $r nf2] wf3 [set ${s}::wf3] nf3 [dict get $r nf2] \
        vcas [dict get $r vcas] ld [format %.4g [dict get $r ld]] cc [format %.4g [dict get $r cc]] \
        cbp [format %.4g [dict get $r plate bottom]] \
        l2 [set ${s}::l2] l3 [set ${s}::l3] r3 [set ${s}::r3] \
        rld [format %.4g [expr {[dict get $coils Ld r] * $factor}]] \
        rl2 [format %.4g [expr {[dict get $coils L2 r] * $factor}]] \
        rl3 [format %.4g [expr {[dict get $coils L3 r] * $factor}]] \
        primary 0 lg 1e-9 rlg 1.0 kt 0.0 \
        cgate_side [format %.2fu [dict get [mim_plate [dict get $r cgate]] side]]
}

# The coils of r as the schematic draws them (blocks/lna/coils.tcl): L1,
# L2 and L3 of least resistance, and Lg and Ld as the concentric
# transformer of r's k, whose narrow secondary has several times the
# resistance of a first cut. Each is the generator's dict, with r its
# series resistance at 5.4 GHz on the typical sheet.
proc ::bsnim::drawn_coils {r} {
    lna_coil_rules
    set s ::bsnim::setting
    set lad [dict get $r ladder]
    set sizes [dict create]
    foreach {key value} [list L1 [dict get $lad l1] Lg [dict get $lad lg] Ld [dict get $r ld] \
            k [dict get $r k] L2 [set ${s}::l2] L3 [set ${s}::l3]] {
        dict set sizes $key [format %.4g $value]
    }
    set drawn [::lna_coils $sizes]
    dict remove $drawn pair
}

# Corner runs of the sized amplifier and the slow_hot noise budget.
# Returns the figures and a list of failures.
proc ::bsnim::budget {r table corners kit base decks} {
    set s ::bsnim::setting
    set failures [check_feed [dict get $table resistors]]
    file delete -force $base
    set f_hi [lindex [set ${s}::frequencies] 2]
    set lad [dict get $r ladder]

    # Typical series resistance of each coil at 5.4 GHz, as drawn
    set coils [drawn_coils $r]

    # Variants: the full amplifier; at slow_hot also stage 1 alone, with
    # noiseless feeds and with an ideal Rf, for the noise budget
    set runs [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set factor [coil_factor [dict get $corner temp]]
        set params [deck_parameters $r $table $corner $coils]
        set variants {full {stage2 1 feeds 1 rfmodel 1}}
        if {$name eq "slow_hot"} {
            lappend variants stage1 {stage2 0 feeds 1 rfmodel 1} quiet_feeds {stage2 0 feeds 0 rfmodel 1} \
                ideal_rf {stage2 0 feeds 1 rfmodel 0}
        }
        foreach {variant switches} $variants {
            set folder [::bsnim::spice::folder $base "$name-$variant"]
            set output [::bsnim::spice::run [file join $decks design.sp] $folder \
                [::bsnim::spice::corner_text $corner [dict merge $params $switches]] $kit]
            set run [dict create factor $factor temp [dict get $corner temp]]
            foreach key {i_stage1 i_stage2 i_bias i_md1 m1n_margin m1p_margin v_out v_gn v_r1} {
                dict set run $key [::bsnim::spice::scalar $output $key]
            }
            if {[dict get $switches stage2]} {
                foreach key {m2_margin m3_margin m2_vgs} {
                    dict set run $key [::bsnim::spice::scalar $output $key]
                }
            }
            dict set run noise [::bsnim::spice::table [file join $folder noise.txt]]
            dict set runs $name $variant $run
        }

        # Bounds: 50 mV on every device, 8 mA in all with the bias block's
        # budget in place of the ideal references of the deck
        set run [dict get $runs $name full]
        set total [expr {[dict get $run i_stage1] + [dict get $run i_stage2] + [set ${s}::bias_current]}]
        dict set runs $name full total $total
        lappend failures {*}[check_bounds $name [dict get $runs $name full]]
    }
    if {![dict exists $runs slow_hot]} {
        error "budget: the specification has no slow_hot corner"
    }

    # Noise budget at slow_hot, 5.4 GHz, in cascade
    set hot [dict get $runs slow_hot stage1]
    set t [expr {[dict get $hot temp] + 273.15}]
    set factor [dict get $hot factor]
    set r1 [expr {[dict get $coils L1 r] * $factor}]
    set rlg [expr {[dict get $coils Lg r] * $factor}]
    set network [ladder_network $lad $r1 $rlg $f_hi]
    set av [available $network [set ${s}::z0]]
    set ga [dict get $av ga]
    set zs [dict get $av zout]
    set f_ladder [passive_noise_factor $ga $t]
    set figures [dict create]
    foreach variant {stage1 full quiet_feeds ideal_rf} {
        set row [::bsnim::spice::at [dict get $runs slow_hot $variant noise] $f_hi]
        set np [from_sp [dict get $row sp_nfmin_re] [dict get $row sp_rn_re] \
            [list [dict get $row sp_sopt_re] [dict get $row sp_sopt_im]] [set ${s}::z0] $t]
        dict set figures $variant [noise_factor $np $zs]
        dict set figures np_$variant $np
    }
    set f_dev [dict get $figures stage1]
    set f_full [dict get $figures full]
    set f_quiet [dict get $figures quiet_feeds]
    set f_ideal [dict get $figures ideal_rf]
    set total [expr {$f_ladder + ($f_dev - 1) / $ga + ($f_full - $f_dev) / $ga}]
    set after [expr {$f_ladder + ($f_dev - 1) / $ga}]
    set feed_r [dict get $table resistors slow_hot feed_r]
    set noise [dict create ga $ga zs $zs r1 $r1 rlg $rlg t $t \
        nf_ladder [expr {10 * log10($f_ladder)}] \
        nf_after_ladder [expr {10 * log10($after)}] \
        nf_total [expr {10 * log10($total)}] f_dev $f_dev f_full $f_full \
        feed_r $feed_r \
        feed_df [expr {$f_dev - $f_quiet}] feed_df_hand [feed_noise $feed_r $t $zs] \
        feed_db [expr {10 * log10($after) - 10 * log10($f_ladder + ($f_quiet - 1) / $ga)}] \
        rf_db [expr {10 * log10($after) - 10 * log10($f_ladder + ($f_ideal - 1) / $ga)}] \
        np_dev [dict get $figures np_stage1] np_full [dict get $figures np_full]]
    dict create runs $runs coils $coils noise $noise failures $failures
}

# Bounds of one corner's run: each of M1N, M1P, M2 and M3 keeps at least
# the headroom of VDS - VDSsat, and the total current stays under the
# limit. Returns one line for each bound missed; a missing figure fails.
proc ::bsnim::check_bounds {corner run} {
    set s ::bsnim::setting
    set failures {}
    foreach device {m1n m1p m2 m3} {
        if {![dict exists $run ${device}_margin]} {
            error "bounds: $corner has no headroom figure for [string toupper $device]"
        }
        set margin [number [dict get $run ${device}_margin] "bounds: headroom of $device"]
        if {$margin < [set ${s}::headroom]} {
            lappend failures [format "%s: %s has %.1f mV of VDS - VDSsat, under %.0f mV" \
                $corner [string toupper $device] [expr {$margin * 1e3}] [expr {[set ${s}::headroom] * 1e3}]]
        }
    }
    if {![dict exists $run total]} {
        error "bounds: $corner has no total current"
    }
    set total [number [dict get $run total] "bounds: total current"]
    if {$total >= [set ${s}::current_limit]} {
        lappend failures [format "%s: total current %.3f mA is not under %.1f mA" \
            $corner [expr {$total * 1e3}] [expr {[set ${s}::current_limit] * 1e3}]]
    }
    return $failures
}

# Text report of the run
proc ::bsnim::write_report {path r checks table} {
    set s ::bsnim::setting
    set out {}
    lappend out "# Generated by sizing/bsnim.tcl from sizing/devices.tcl and runs of sizing/design.sp; do not edit."
    lappend out "# Made by make sizing: [dict get $table settings_text]"
    lappend out ""
    set choice [dict get $r choice]
    set source [expr {[dict get $choice source] eq "hand" ? "the hand equations" : "the .sp simulation"}]
    lappend out "Width pick at typical, [format %g [expr {[set ${s}::pick_frequency] / 1e9}]] GHz, target Re{Zopt*} [format %g [set ${s}::target]] ohm, taken from $source (the hand equations alone pick [dict get $choice by_hand])"
    lappend out [format "%-6s %6s %6s %10s %10s %9s %9s %9s %9s" candidate Wn_um Wp_um Re_hand Re_sim Im_hand Im_sim NFmin_h NFmin_s]
    set order [lsort -command [list ::bsnim::by_width [dict get $choice noise]] [dict keys [dict get $choice noise]]]
    foreach name $order {
        set pn [dict get $choice noise $name]
        lassign [dict get $pn hand zopt_conj] rh ih
        lassign [dict get $pn sim zopt_conj] rs is
        lappend out [format "%-6s %6.0f %6.0f %10.1f %10.1f %9.1f %9.1f %9.3f %9.3f%s" $name \
            [dict get [lindex [::bsnim::table::devices [dict get $pn record]] 0] width] \
            [dict get [lindex [::bsnim::table::devices [dict get $pn record]] 1] width] \
            $rh $rs $ih $is [dict get $pn hand nfmin_db] [dict get $pn sim nfmin_db] \
            [expr {$name eq [dict get $r name] ? "  <- picked" : ""}]]
    }
    set a [dict get $choice agreement]
    lappend out [format "Agreement at the pick: Re{Zopt*} %+.1f%% (bound %.0f%%), NFmin %+.3f dB (bound %.1f dB): %s" \
        [expr {100 * [dict get $a zopt_error]}] [expr {100 * [set ${s}::zopt_agreement]}] \
        [dict get $a nfmin_error_db] [set ${s}::nfmin_agreement_db] [expr {[dict get $a ok] ? "within" : "outside"}]]
    set terms {}
    dict for {term value} [dict get $a terms] {
        lappend terms [format "%s %+.1f%%" $term [expr {100 * $value}]]
    }
    lappend out "Terms of eq. 13, hand against simulation: [join $terms {, }]; furthest off: [dict get $a worst]"
    lappend out ""
    lappend out "Noise parameters of the picked pair at 3 mA, hand (eqs. 13 to 19) beside ngspice .sp:"
    lappend out [format "%-10s %5s %9s %9s %9s %9s %8s %8s %8s %8s" corner GHz Re_hand Im_hand Re_sim Im_sim NFmin_h NFmin_s Rn_h Rn_s]
    foreach corner [dict get $r corner_order] {
        set t [expr {[dict get $table corners $corner temp] + 273.15}]
        foreach f $::bsnim::setting::frequencies tag {lo mid hi} {
            set pn [pair_noise [dict get $table pairs $corner [dict get $r name]] $f $t $tag]
            lappend out [format "%-10s %5.1f %9.1f %9.1f %9.1f %9.1f %8.3f %8.3f %8.1f %8.1f" $corner [expr {$f / 1e9}] \
                {*}[dict get $pn hand zopt_conj] {*}[dict get $pn sim zopt_conj] \
                [dict get $pn hand nfmin_db] [dict get $pn sim nfmin_db] [dict get $pn hand rn] [dict get $pn sim rn]]
        }
    }
    lappend out ""
    lappend out "Pair at the pick, typical: gm [format %.2f [expr {[dict get $r gm] * 1e3}]] mS, Cgs [format %.1f [expr {[dict get $r cgs] * 1e15}]] fF, Cgd [format %.1f [expr {[dict get $r cgd] * 1e15}]] fF, gds [format %.2f [expr {[dict get $r gds] * 1e3}]] mS"
    lappend out [format "Noise currents of the pick at typical and %.1f GHz (.noise of each device) against the model's operating-point figures:" \
        [expr {$::bsnim::setting::fc / 1e9}]]
    lappend out [format "  %-5s %9s %9s %9s %9s %9s %9s" device drain bulk_sim bulk_card gate_f2 c c_op]
    set t [expr {[dict get $table corners typical temp] + 273.15}]
    foreach dev [::bsnim::table::devices [dict get $r record]] type {nmos pmos} \
            wf [list [dict get $r wfn] [dict get $r wfp]] nf [list [dict get $r nfn] [dict get $r nfp]] {
        set at [::bsnim::at_frequency $dev $::bsnim::setting::fc]
        set sib [lindex [lsearch -inline -real -index 0 [dict get $dev bulk] $::bsnim::setting::fc] 1]
        set card [::bsnim::bulk_noise $type $wf $nf [dict get $dev gmb] [dict get $dev cjd] $::bsnim::setting::fc $t]
        lappend out [format "  %-5s %+8.1f%% %+8.1f%% %+8.1f%% %9.2f %9.3f %9.3f" $type \
            [expr {100 * ([dict get $at sid] / [dict get $dev sid_op] - 1)}] \
            [expr {100 * $sib / [dict get $dev sid_op]}] [expr {100 * $card / [dict get $dev sid_op]}] \
            [expr {[dict get $at sig] / ([dict get $dev sig1k] * ($::bsnim::setting::fc / 1e3) ** 2)}] \
            [dict get $at cigid] [dict get $dev cigid_op]]
    }
    lappend out "  (drain and bulk against the operating point's drain noise; gate_f2: gate noise over the f^2 law from its 1 kHz figure; c_op: its correlation)"
    lappend out [format "Re{Zopt*} used: %.1f ohm at 2.4 GHz, %.1f ohm at 3.6 GHz, %.1f ohm at 5.4 GHz" \
        [dict get $r ropt_lo] [dict get $r ropt_mid] [dict get $r ropt_hi]]
    set lad [dict get $r ladder]
    set start [dict get $r start]
    set lc [dict get $r lc]
    lappend out [format "Ladder start (eq. 22): L1 %.3f nH with C1 %.1f fF across it, Lg %.3f nH; L1 C1 %+.2f%%, Lg (Cgs + Cgd) %+.2f%% from %.4g s^2" \
        [expr {[dict get $start l1] * 1e9}] [expr {[dict get $start c1] * 1e15}] [expr {[dict get $start lg] * 1e9}] \
        [expr {100 * [dict get $lc error_l1c1]}] [expr {100 * [dict get $lc error_lgc]}] [dict get $lc target]]
    lappend out [format "Ladder fitted on the input (sizing/design.sp with Lg coupled to Ld, %d rounds), L1 %.1f to %.1f nH, C1 %.0f to %.0f fF, Lg %.1f to %.1f nH, bounds NF - NFmin %.2f dB and NF %.2f dB:" \
        [llength [dict get $r fit]] {*}[lmap v [set ${s}::fit_l1] {expr {$v * 1e9}}] \
        {*}[lmap v [set ${s}::fit_c1] {expr {$v * 1e15}}] {*}[lmap v [set ${s}::fit_lg] {expr {$v * 1e9}}] \
        [set ${s}::gap_bound] [set ${s}::nf_bound]]
    lappend out [format "  %-5s %7s %7s %7s %7s %8s  %-52s %s" round L1_nH C1_fF Lg_nH Ld_nH k \
        "its own run: worst S11, NF, NF - NFmin (dB, corner, GHz)" "the fit on that run: L1, C1, Lg"]
    set round 0
    foreach entry [dict get $r fit] {
        set lad [dict get $entry ladder]
        set text {}
        foreach key {s11 nf gap} {
            lassign [dict get $entry worst $key] value corner f
            lappend text [format "%.2f %s %.1f" $value $corner [expr {$f / 1e9}]]
        }
        set fit [dict get $entry fit]
        lappend out [format "  %-5d %7.3f %7.1f %7.3f %7.3f %8.4f  %-52s %.3f nH, %.1f fF, %.3f nH" [incr round] \
            [expr {[dict get $lad l1] * 1e9}] [expr {[dict get $lad c1] * 1e15}] [expr {[dict get $lad lg] * 1e9}] \
            [expr {[dict get $entry ld] * 1e9}] [dict get $entry k] [join $text {; }] \
            [expr {[dict get $fit l1] * 1e9}] [expr {[dict get $fit c1] * 1e15}] [expr {[dict get $fit lg] * 1e9}]]
    }
    set lad [dict get $r ladder]
    lappend out [format "Ladder: L1 %.3f nH with C1 %.1f fF across it (%.2f GHz), Lg %.3f nH (%.2f GHz with Cgs + Cgd)" \
        [expr {[dict get $lad l1] * 1e9}] [expr {[dict get $lad c1] * 1e15}] \
        [expr {1.0 / (2 * $::bsnim::pi * sqrt([dict get $lad l1] * [dict get $lad c1])) / 1e9}] \
        [expr {[dict get $lad lg] * 1e9}] \
        [expr {1.0 / (2 * $::bsnim::pi * sqrt([dict get $lad lg] * ([dict get $r cgs] + [dict get $r cgd]))) / 1e9}]]
    lappend out [format "Transformer: M %.4f nH for Rs,TF %.1f ohm (eq. 31), k %.4f with Ld %.3f nH" \
        [expr {[dict get $r mutual] * 1e9}] [dict get $r ropt_hi] [dict get $r k] [expr {[dict get $r ld] * 1e9}]]
    lappend out [format "Load: M2 gate in the circuit at 5.4 GHz %.1f fF (typical), %.1f fF (largest), %.2f mS of conductance (typical); with the drain held %.1f fF (typical), %.1f fF (largest) at 3.6 GHz" \
        [expr {[dict get $r cin2_typ] * 1e15}] [expr {[dict get $r cin2] * 1e15}] [expr {[dict get $r gin2_typ] * 1e3}] \
        [expr {[dict get $r held_typ] * 1e15}] [expr {[dict get $r held] * 1e15}]]
    lappend out [format "Cc %.0f fF, plate %.1f um, bottom plate %.2f fF; CL %.1f fF" \
        [expr {[dict get $r cc] * 1e15}] [dict get $r plate side] [expr {[dict get $r plate bottom] * 1e15}] [expr {[dict get $r cl] * 1e15}]]
    lappend out [format "Gate MIMs %.0f fF each, vcas bypass %.0f fF, output MIM %.0f fF" \
        [expr {[dict get $r cgate] * 1e15}] [expr {[dict get $r ccas] * 1e15}] [expr {$::bsnim::setting::cout * 1e15}]]
    lappend out [format "Frequencies: f0,IF %.2f GHz (eq. 27), f0,CF %.2f GHz (eq. 26), f0,Peak %.2f GHz (eq. 29); Rs,CF %.1f ohm (eq. 24) against Re{Zopt*} %.1f ohm at 2.4 GHz" \
        [expr {[dict get $r f0if] / 1e9}] [expr {[dict get $r f0cf] / 1e9}] [expr {[dict get $r fpeak] / 1e9}] \
        [dict get $r rs_cf] [dict get $r ropt_lo]]
    lappend out ""
    set st [dict get $r stage2]
    set bound [set ${s}::vcas_margin]
    lappend out [format "Stage 2: M2 and M3 of %s fingers of %.2f um, picked for vcas_need + VSDsat at least %.0f mV under VDD at every corner" \
        [join [set ${s}::stage2_candidates] ", "] [set ${s}::wf2] [expr {$bound * 1e3}]]
    lappend out [format "(VSDsat: the bias block's PMOS source, w=%gu l=%gu m=%d, at %.0f uA with its drain at vcas_need; figures in V, margin VDD - vcas_need - VSDsat)" \
        [set ${s}::source_w] [set ${s}::source_l] [set ${s}::source_m] [expr {[set ${s}::source_current] * 1e6}]]
    lappend out [format "%-9s %-10s %9s %9s %9s %9s %9s %10s" candidate corner vcas_need Vgs3 Vdsat2 VSDsat sum margin_mV]
    foreach nf [lsort -integer [set ${s}::stage2_candidates]] {
        set worst [dict get $st worst n$nf]
        foreach corner [dict get $r corner_order] {
            set row [dict get $st rows n$nf $corner]
            set mark ""
            if {$corner eq [dict get $worst corner]} {
                set mark [expr {[dict get $worst slack] >= 0 ? "  worst, meets" : "  worst, misses"}]
            }
            if {"n$nf" eq [dict get $st name] && $corner eq [lindex [dict get $r corner_order] end]} {
                append mark "  <- picked"
            }
            lappend out [format "%-9s %-10s %9.4f %9.4f %9.4f %9.4f %9.4f %10.1f%s" n$nf $corner \
                [dict get $row vcas_need] [dict get $row m3_vgs] [dict get $row m2_vdss] [dict get $row source_vdss] \
                [dict get $row sum] [expr {[dict get $row margin] * 1e3}] $mark]
        }
    }
    lappend out [format "At the pick, %s (ibias2 %.1f uA into %d units):" [dict get $st name] \
        [expr {[dict get $r ibias2] * 1e6}] [set ${s}::units2]]
    lappend out [format "%-10s %14s %16s %16s %16s" corner vcas_over_Vgs3 margin_mV margin_low_mV vcas_need_low]
    foreach corner [dict get $r corner_order] {
        set row [dict get $st rows [dict get $st name] $corner]
        set record [dict get $table stage2 $corner [dict get $st name]]
        set low [expr {$::bsnim::setting::vdd_low - [dict get $record vcas_need_low] - [dict get $record source_vdss_low]}]
        lappend out [format "%-10s %14.4f %16.1f %16.1f %16.4f" $corner \
            [expr {[dict get $row vcas_need] - [dict get $row m3_vgs]}] [expr {[dict get $row margin] * 1e3}] \
            [expr {$low * 1e3}] [dict get $record vcas_need_low]]
    }
    lappend out [format "(margin at VDD %.2f V and at the bias block's lowest supply, %.2f V; the bound of %.0f mV applies at %.2f V only)" \
        [dict get [lindex [dict values [dict get $table corners]] 0] vdd] $::bsnim::setting::vdd_low [expr {$bound * 1e3}] \
        [dict get [lindex [dict values [dict get $table corners]] 0] vdd]]
    lappend out [format "vcas of the deck %.3f V (worst corner %s)" [dict get $r vcas] [dict get $r vcas_corner]]
    lappend out ""
    lappend out "Resistors in the kit's models (r in kohm; c from each end to the body, cc between the ends, in fF, at 5.4 GHz):"
    lappend out [format "%-10s %9s %9s %9s %9s %9s %9s" corner feed_r feed_c feed_cc rf_r rf_c rf_cc]
    foreach corner [dict get $r corner_order] {
        set row [dict get $table resistors $corner]
        lappend out [format "%-10s %9.1f %9.3f %9.3f %9.3f %9.3f %9.3f" $corner \
            [expr {[dict get $row feed_r] / 1e3}] [expr {[dict get $row feed_c] * 1e15}] [expr {[dict get $row feed_cc] * 1e15}] \
            [expr {[dict get $row rf_r] / 1e3}] [expr {[dict get $row rf_c] * 1e15}] [expr {[dict get $row rf_cc] * 1e15}]]
    }
    lappend out [format "(feed rhigh w %.2f um l %.2f um, at least %.0f kohm at typical; Rf rppd w %.2f um l %.2f um)" \
        [set ${s}::feed_w] [set ${s}::feed_l] [expr {[set ${s}::feed_min] / 1e3}] [set ${s}::rf_w] [set ${s}::rf_l]]
    lappend out ""
    lappend out "Coils as blocks/lna/coils.tcl draws them, on TopMetal2, typical sheet, 5.4 GHz (first cut: 20 um wide, fewest-resistance turns):"
    dict for {key c} [dict get $checks coils] {
        set l [dict get $c l]
        lappend out [format "  %-3s %5.3f nH, %d turns of %5.2f um, outer %5.0f um, R %.2f ohm (first cut %.2f ohm)" $key \
            [expr {$l * 1e9}] [dict get $c turns] [mandrel::geom::um [dict get $c w]] \
            [mandrel::geom::um [dict get $c dout]] [dict get $c r] [coil_resistance $l [lindex [set ${s}::frequencies] 2]]]
    }
    lappend out ""
    lappend out "Operating points on the design's own bias, vcas fixed:"
    lappend out [format "%-10s %9s %9s %9s %9s %9s %9s %8s %8s %8s %8s" corner I1_mA I2_mA MD1_mA deck_bias_mA \
        bias_mA total_mA M1N_mV M1P_mV M2_mV M3_mV]
    dict for {name variants} [dict get $checks runs] {
        set run [dict get $variants full]
        lappend out [format "%-10s %9.3f %9.3f %9.3f %9.3f %9.3f %9.3f %8.1f %8.1f %8.1f %8.1f" $name \
            [expr {[dict get $run i_stage1] * 1e3}] [expr {[dict get $run i_stage2] * 1e3}] \
            [expr {[dict get $run i_md1] * 1e3}] [expr {[dict get $run i_bias] * 1e3}] \
            [expr {[set ${s}::bias_current] * 1e3}] [expr {[dict get $run total] * 1e3}] \
            [expr {[dict get $run m1n_margin] * 1e3}] [expr {[dict get $run m1p_margin] * 1e3}] \
            [expr {[dict get $run m2_margin] * 1e3}] [expr {[dict get $run m3_margin] * 1e3}]]
    }
    lappend out "(deck_bias: the deck's ibias1, ibias2 and stage-1 bias loop; bias: the bias block's budget, which the total counts in their place)"
    lappend out ""
    set n [dict get $checks noise]
    lappend out [format "Noise budget, slow_hot, 5.4 GHz, coils at %.2f times typical:" [dict get [dict get $checks runs] slow_hot stage1 factor]]
    lappend out [format "  ladder and Lg: R(L1) %.2f ohm, R(Lg) %.2f ohm, available gain %.3f dB, NF %.2f dB" \
        [dict get $n r1] [dict get $n rlg] [expr {10 * log10([dict get $n ga])}] [dict get $n nf_ladder]]
    lappend out [format "  source seen by the gates: %.1f %+.1fj ohm" {*}[dict get $n zs]]
    lappend out [format "  input devices with their bias feeds (.sp): NFmin %.2f dB; NF after the ladder %.2f dB" \
        [dict get $n np_dev nfmin_db] [dict get $n nf_after_ladder]]
    lappend out [format "    of which the stage-1 feed (rhigh, %.1f kohm at 85 C): %.3f dB; its noise factor %.4f, by hand %.4f" \
        [expr {[dict get $n feed_r] / 1e3}] [dict get $n feed_db] [dict get $n feed_df] [dict get $n feed_df_hand]]
    lappend out [format "    of which Rf in rppd against an ideal %.0f kohm (its capacitance): %+.3f dB" \
        [expr {[set ${s}::rf] / 1e3}] [dict get $n rf_db]]
    lappend out [format "  stage 2 (.sp with Ld, Cc, the cascode and its feed): total NF %.2f dB against the plan's 3.3 dB and the limit 4.5 dB" \
        [dict get $n nf_total]]
    if {[llength [dict get $checks failures]] > 0} {
        lappend out ""
        lappend out "Bounds missed:"
        foreach line [dict get $checks failures] {
            lappend out "  $line"
        }
    } else {
        lappend out ""
        lappend out "Bounds: every device keeps at least 50 mV, the total stays under 8 mA at every corner, and the gate feed is at least [format %.0f [expr {[set ${s}::feed_min] / 1e3}]] kohm at typical."
    }
    set channel [open $path w]
    puts $channel [join $out \n]
    close $channel
}

proc ::bsnim::by_width {noise a b} {
    set wa [dict get $noise $a record wn]
    set wb [dict get $noise $b record wn]
    expr {$wa < $wb ? -1 : $wa > $wb ? 1 : 0}
}
