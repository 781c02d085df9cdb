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
    # Stage 2: M2 and M3 of 30 fingers of 1.35 um (40.5 um, the plan's
    # first cut), a mirror of 1:30 from one finger at iref, gate feed rfeed
    variable wf2 1.35
    variable nf2 30
    variable wf3 1.35
    variable nf3 30
    variable iref 100e-6
    variable rfeed 20e3
    variable ratio 30
    # Self-bias resistor of the inverter, ohm (the paper's section IV)
    variable rf 10e3
    # Cc at least this many times M2's gate capacitance
    variable cc_factor 10.0
    # Headroom and current limits: VDS - VDSsat at least 50 mV; total
    # supply current under 8 mA at every corner
    variable headroom 0.050
    variable current_limit 8e-3
    # Bias block current: the plan's budget, until the block is built
    variable bias_current 0.4e-3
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
}

# PMOS finger count of a candidate
proc ::bsnim::setting::pmos_fingers {nfn} {
    if {![string is entier -strict $nfn] || $nfn < 2 || $nfn % 2} {
        error "candidate NMOS finger count must be an even whole number, got '$nfn'"
    }
    expr {$nfn * 3 / 2}
}
