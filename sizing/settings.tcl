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
    # Source impedance and the Re{Zopt*} that the width pick aims at, ohm,
    # at the lower band edge. Picked at the centre (the method's step 3),
    # the pair's Re{Zopt*} is 75 ohm at 2.4 GHz, and NF - NFmin there
    # stays over 0.5 dB at slow_hot for every ladder that matches the
    # input; at the lower edge the wider pair keeps it under (doc/lna.md,
    # the closure study)
    variable z0 50.0
    variable target 50.0
    variable pick_frequency 2.4e9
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
    # The pair's current over mpr_units ibias1 nfn / md1_units in the
    # deck's run at typical (3.084 mA at 13 units, 10 fingers and 2 of
    # MD1): MD1 sits at a VDS of its own, so the ratio is not 1
    variable loop_ratio 0.949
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
    # Ld tunes out CL here (eq. 28), above the upper band edge, where the
    # inductive path carries the match and Ld's peaking holds the gain.
    # At eq. 27's f0,IF of the fitted ladder (7.5 GHz) Ld came to 0.95 nH
    # and S21 to 10.4 dB at slow_hot. At 5.4 and 5.8 GHz (1.84 and 1.60
    # nH) the inverter's load turns inductive just above the band, where
    # Cgd makes Re{Zin} negative: |S11| passed 1 near 6.5 to 6.9 GHz at
    # fast_cold (doc/lna.md, the closure study).
    variable ld_frequency 6.2e9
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
    # LC products of eq. 22's ladder, the fit's start, within this
    # fraction of 1/(2 pi fc)^2
    variable lc_tolerance 0.05
    # Fit of the ladder on the simulated input (fit_input): L1, C1 and Lg
    # between these bounds (H, F) on a grid of fit_points a side, then
    # fit_passes finer grids around the best; the drain side follows and
    # the input is run again, at most fit_rounds times. The ladder keeps
    # NF - NFmin under gap_bound and NF under nf_bound (the project's goal) at every corner
    # and frequency, and has the least worst S11. gap_bound leaves the
    # row's 0.5 dB 0.3 dB: the schematic read 0.19 dB over the deck's
    # figure with the bound at 0.3 dB (the bias block, the vcas replica and
    # the other RF MIMs are not in the deck), and the layout will take more.
    variable fit_l1 {1.5e-9 8e-9}
    variable fit_c1 {0.2e-12 1.5e-12}
    variable fit_lg {1.5e-9 6e-9}
    variable fit_points 9
    variable fit_passes 2
    variable fit_rounds 4
    variable gap_bound 0.2
    variable nf_bound 4.0
    # Coil first cut: TopMetal2 width and spacing, m; thickness from the
    # process specification (2.16 TTM2)
    variable coil_width 20e-6
    variable coil_spacing 2e-6
    variable tm2_thickness 3.0e-6
    # Plan's first cuts that this script does not derive (see doc/sizing.md)
    variable l2 2e-9
    variable l3 6e-9
    variable cout 2e-12
    # R3 across L3: twice the plan's 150 ohm, which left S21 at 11.9 dB at
    # slow_hot with Ld at 6.2 GHz; 300 ohm reads 13.0 dB (doc/lna.md, the
    # closure study). In rppd, w and l in um: 260 ohm/sq on 4.006 um, plus
    # 17.5 ohm of heads
    variable r3 300.0
    variable r3_w 4.0
    variable r3_l 4.35
}

# PMOS finger count of a candidate
proc ::bsnim::setting::pmos_fingers {nfn} {
    if {![string is entier -strict $nfn] || $nfn < 2 || $nfn % 2} {
        error "candidate NMOS finger count must be an even whole number, got '$nfn'"
    }
    expr {$nfn * 3 / 2}
}
