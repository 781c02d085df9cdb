# Fixed choices of the BSNIM sizing, each with its reason

namespace eval ::bsnim::setting {
    # Stage-1 drain current, A: the plan's budget for stage 1
    variable idrain 3e-3
    # Finger widths and length, um. Twice the plan's first-cut fingers:
    # the longer fingers raise the gate resistance per width, so that
    # Re{Zopt*} reaches 50 ohm at a larger width, whose larger Cgs + Cgd
    # lowers the Q of Zopt and Lg (doc/sizing.md, the finger study)
    variable wfn 6.0
    variable wfp 10.0
    variable length 0.13
    # Candidate NMOS finger counts; the PMOS has 1.5 times as many, which
    # keeps the plan's width ratio of 2.5
    variable candidates {4 6 8 10 12 14 16 18 20 24}
    # Band centre (geometric mean of 2.4 and 5.4 GHz) and the three
    # frequencies of the figures, Hz
    variable fc 3.6e9
    variable frequencies {2.4e9 3.6e9 5.4e9}
    # Source impedance and the Re{Zopt*} that the width pick aims at, ohm
    variable z0 50.0
    variable target 50.0
    # Stage 2: M2 and M3 of equal finger counts, picked from these
    # candidates by the vcas bound below; fingers of 1.35 um
    variable wf2 1.35
    variable wf3 1.35
    variable stage2_candidates {60 80 100 120 140}
    variable stage2_current 3e-3
    # Stage-2 mirror: a diode of units2 of M2's fingers under a replica
    # cascode of as many of M3's fingers, so ibias2 is units2/nf2 of the
    # stage current
    variable units2 4
    # PMOS source of the bias block's vcas replica: five mirror units of
    # sg13_lv_pmos w=32u l=2u, simulated as one instance of m=5. Units of
    # W/L 4 had a VSDsat of 0.26 V at slow_hot, which no candidate up to
    # 120 fingers fits under the supply.
    variable source_w 32.0
    variable source_l 2.0
    variable source_m 5
    variable source_current 50e-6
    # vcas bound: vcas_need plus the source's VSDsat at least this far
    # under VDD at every corner. Of the pair in prefer, the larger is
    # taken when both meet the bound and the smaller clears it by less
    # than prefer_slack.
    variable vcas_margin 0.050
    variable prefer {80 100}
    variable prefer_slack 0.020
    # Lowest supply of the bias block, V; its margin is printed, not bound
    variable vdd_low 1.08
    # Stage-1 bias: ibias1 into vb1; MD1 of md1_units of M1N's fingers,
    # its drain held at the inverter's output by MPR (mpr_units fingers of
    # the replica PMOS); MPC (one finger) feeds MND, whose copy MNS
    # returns the current to vb1, so MD1 carries mpr_units times ibias1
    variable ibias1 50e-6
    variable md1_units 2
    variable mpr_units 13
    variable replica_w 7.5
    variable replica_l 0.5
    variable return_w 8.0
    variable return_l 2.0
    variable cbias1 2e-12
    # Gate feeds of both stages: rhigh, w and l in um, at least feed_min
    # ohm at typical (1360 ohm/sq on 0.42 um of effective width, plus
    # 160 ohm of heads)
    variable feed_w 0.5
    variable feed_l 61.7
    variable feed_min 200e3
    # Self-bias resistor of the inverter (the paper's section IV) in
    # rppd, w and l in um: 260 ohm/sq on 0.512 um, plus 140 ohm of heads
    variable rf 10e3
    variable rf_w 0.5
    variable rf_l 19.42
    # Cc at least this many times M2's gate capacitance
    variable cc_factor 10.0
    # Gate MIMs of M1N and M1P at least this many times the pair's
    # Cgs + Cgd, and the bypass of vcas at this many times M3's
    variable cin_factor 10.0
    # Headroom and current limits: VDS - VDSsat at least 50 mV; total
    # supply current under 8 mA at every corner
    variable headroom 0.050
    variable current_limit 8e-3
    # Bias block current, counted at its budget (multi-unit diodes of
    # both stages included) in place of the deck's ideal references
    variable bias_current 1.0e-3
    # Agreement asked of the hand noise parameters at 3.6 GHz
    variable zopt_agreement 0.20
    variable nfmin_agreement_db 0.3
    # LC products of the ladder within this fraction of 1/(2 pi fc)^2
    variable lc_tolerance 0.05
    # L1 candidates of the ladder, H: 0.5 to 6 nH in 0.25 nH steps
    variable l1_candidates {}
    for {set i 2} {$i <= 24} {incr i} {
        lappend l1_candidates [expr {$i * 0.25e-9}]
    }
    unset i
    # Coil first cut: TopMetal2 width and spacing, m; thickness from the
    # process specification (2.16 TTM2)
    variable coil_width 20e-6
    variable coil_spacing 2e-6
    variable tm2_thickness 3.0e-6
    # Plan's first cuts that this script does not derive (see doc/sizing.md)
    variable l2 2e-9
    variable l3 6e-9
    variable r3 150.0
    variable cout 2e-12
    # R3 in rppd, w and l in um: 260 ohm/sq on 4.006 um, plus 17.5 ohm
    # of heads
    variable r3_w 4.0
    variable r3_l 2.04
}

# PMOS finger count of a candidate
proc ::bsnim::setting::pmos_fingers {nfn} {
    if {![string is entier -strict $nfn] || $nfn < 2 || $nfn % 2} {
        error "candidate NMOS finger count must be an even whole number, got '$nfn'"
    }
    expr {$nfn * 3 / 2}
}
