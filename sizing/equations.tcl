# BSNIM noise and ladder equations

namespace eval ::bsnim {
    variable boltzmann 1.380649e-23
    # reference temperature of the noise figure
    variable t0 290.0
    variable pi [expr {acos(-1)}]
}

# A finite number, or an error naming what it is
proc ::bsnim::number {value what} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "$what is not a number: '$value'"
    }
    return $value
}

# Complex numbers as two-element lists {re im}
proc ::bsnim::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc ::bsnim::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}
proc ::bsnim::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc ::bsnim::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "division by a zero complex number"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc ::bsnim::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# Impedance from a reflection coefficient at reference z0
proc ::bsnim::impedance {gamma z0} {
    cmul [list $z0 0] [cdiv [cadd {1 0} $gamma] [csub {1 0} $gamma]]
}

# Small-signal values of one device from its operating point and its Y
# parameters at frequency f. Cgd = -Im{Y12}/w; Cgs = Im{Y11 + Y12}/w, so
# Cgs holds the gate-bulk part too.
proc ::bsnim::device {op y f} {
    variable pi
    set w [expr {2 * $pi * $f}]
    foreach key {gm gds gmb rg} {
        if {![dict exists $op $key]} {
            error "device: operating point has no $key"
        }
        number [dict get $op $key] "device $key"
    }
    foreach key {y11_im y12_im} {
        if {![dict exists $y $key]} {
            error "device: Y parameters have no $key"
        }
    }
    set cgd [expr {-[dict get $y y12_im] / $w}]
    set cgs [expr {([dict get $y y11_im] + [dict get $y y12_im]) / $w}]
    dict create gm [dict get $op gm] gds [dict get $op gds] gmb [dict get $op gmb] \
        rg [dict get $op rg] cgs $cgs cgd $cgd
}

# Noise currents of one device at frequency f from its noise list, one
# {f sid sig cigid} for each frequency where a .noise run measured them:
# the drain noise, the induced gate noise and the imaginary part of their
# correlation. Between two points sid, cigid and sig/f^2 are taken as
# linear in f; outside the measured points nothing is returned.
proc ::bsnim::noise_at {points f} {
    set below ""
    set above ""
    foreach point $points {
        if {[llength $point] != 4} {
            error "noise_at: noise point '$point' is not {f sid sig cigid}"
        }
        foreach value $point {
            number $value "noise_at: noise point"
        }
        lassign $point at sid sig cigid
        if {abs($at - $f) < 1.0} {
            return [dict create sid $sid sig $sig cigid $cigid]
        }
        if {$at < $f && ($below eq "" || $at > [lindex $below 0])} {
            set below $point
        }
        if {$at > $f && ($above eq "" || $at < [lindex $above 0])} {
            set above $point
        }
    }
    if {$below eq "" || $above eq ""} {
        error [format "noise_at: no noise figures on both sides of %.4g Hz" $f]
    }
    lassign $below f1 sid1 sig1 c1
    lassign $above f2 sid2 sig2 c2
    set x [expr {($f - $f1) / ($f2 - $f1)}]
    set law [expr {$sig1 / $f1 ** 2 + $x * ($sig2 / $f2 ** 2 - $sig1 / $f1 ** 2)}]
    dict create sid [expr {$sid1 + $x * ($sid2 - $sid1)}] sig [expr {$law * $f ** 2}] \
        cigid [expr {$c1 + $x * ($c2 - $c1)}]
}

# One device with its noise currents at frequency f
proc ::bsnim::at_frequency {dev f} {
    if {![dict exists $dev noise]} {
        error "at_frequency: device has no noise list"
    }
    dict merge [dict remove $dev noise] [noise_at [dict get $dev noise] $f]
}

# One equivalent device at frequency f for the inverter pair, whose gates
# and drains are tied for the signal. Transconductances, capacitances and
# noise currents add; the gate noise correlation is weighted by each
# device's noise; the gate resistances are weighted by gm^2, the share of
# each gate's noise voltage in the output.
proc ::bsnim::combine {n p f} {
    set n [at_frequency $n $f]
    set p [at_frequency $p $f]
    set gm [expr {[dict get $n gm] + [dict get $p gm]}]
    set sid [expr {[dict get $n sid] + [dict get $p sid]}]
    set sig [expr {[dict get $n sig] + [dict get $p sig]}]
    set cross [expr {[dict get $n cigid] * sqrt([dict get $n sig] * [dict get $n sid]) \
        + [dict get $p cigid] * sqrt([dict get $p sig] * [dict get $p sid])}]
    set rg [expr {([dict get $n rg] * [dict get $n gm] ** 2 + [dict get $p rg] * [dict get $p gm] ** 2) / $gm ** 2}]
    dict create gm $gm gds [expr {[dict get $n gds] + [dict get $p gds]}] rg $rg \
        cgs [expr {[dict get $n cgs] + [dict get $p cgs]}] \
        cgd [expr {[dict get $n cgd] + [dict get $p cgd]}] \
        sid $sid sig $sig cigid [expr {$sig > 0 && $sid > 0 ? $cross / sqrt($sig * $sid) : 0.0}]
}

# Thermal noise in the drain current of the RF card's bulk network at
# frequency f: each finger has RBULKO from the channel to the inner bulk
# node and RWELLO on to the bulk pin, both scaled by ng/w, and the nf
# fingers stand in parallel. Both noise voltages reach the channel and
# the drain through gmb; the well's also reaches the drain through the
# drain junction capacitance cjd. wf is in um, t in kelvin.
proc ::bsnim::bulk_noise {type wf nf gmb cjd f t} {
    variable boltzmann
    variable pi
    foreach {name value} [list "finger width" $wf "finger count" $nf gmb $gmb \
            "junction capacitance" $cjd frequency $f temperature $t] {
        if {[number $value "bulk_noise $name"] <= 0} {
            error "bulk_noise: $name must be positive"
        }
    }
    set scale [expr {1.0 / ($wf * 1e-6) / $nf}]
    set rbulk [expr {[mandrel::kit::card $type.rbulko] * $scale}]
    set rwell [expr {[mandrel::kit::card $type.rwello] * $scale}]
    expr {4 * $boltzmann * $t * (($rbulk + $rwell) * $gmb ** 2 + $rwell * (2 * $pi * $f * $cjd) ** 2)}
}

# Noise parameters of one device at frequency f and temperature t (eqs.
# 11 and 13 to 15, and 19). The drain noise sid is 4kT gamma gm/alpha; the
# induced gate noise sig and its correlation cigid give kappa Cgsi =
# gm sqrt(sig/sid)/w. Noise resistances are referred to 290 K, so the
# gate resistance counts with t/290. Gn is the current noise of eq. 18
# with C_N of eq. 14 in place of Cgs + Cgd, as eq. 13 has it.
proc ::bsnim::noise_parameters {dev f t} {
    variable boltzmann
    variable t0
    variable pi
    foreach key {gm rg cgs cgd sid sig cigid} {
        number [dict get $dev $key] "noise_parameters $key"
    }
    number $f "noise_parameters frequency"
    number $t "noise_parameters temperature"
    if {$f <= 0 || $t <= 0} {
        error "noise_parameters: frequency and temperature must be positive, got $f Hz and $t K"
    }
    set gm [dict get $dev gm]
    set rg [dict get $dev rg]
    set c [expr {[dict get $dev cgs] + [dict get $dev cgd]}]
    if {$gm <= 0 || $c <= 0 || [dict get $dev sid] <= 0 || $rg < 0} {
        error "noise_parameters: gm, Cgs + Cgd and the drain noise must be positive"
    }
    set w [expr {2 * $pi * $f}]
    set ci [dict get $dev cigid]

    # Drain noise as a voltage at the gate, in ohm at 290 K
    set rnd [expr {[dict get $dev sid] / (4 * $boltzmann * $t0 * $gm ** 2)}]
    set kcgsi [expr {$gm * sqrt([dict get $dev sig] / [dict get $dev sid]) / $w}]
    set cn [expr {sqrt($c ** 2 - 2 * $ci * $kcgsi * $c + $kcgsi ** 2)}]
    set mc [expr {sqrt(max(0.0, 1 - (1 - $ci ** 2) * $kcgsi ** 2 / $cn ** 2))}]

    # Eq. 13 with alpha gm Rg / gamma written as the gate resistance's
    # noise over the drain noise resistance
    set rgn [expr {$rg * $t / $t0}]
    set ropt [expr {sqrt($rg ** 2 + ($rgn / $rnd + 1 - $mc ** 2) / ($w * $cn) ** 2)}]
    set xopt [expr {-$mc / ($w * $cn)}]
    set gn [expr {$rnd * ($w * $cn) ** 2}]
    set fmin [expr {1 + 2 * $gn * ($ropt + $rg)}]
    dict create zopt_conj [list $ropt $xopt] gn $gn rn [expr {$gn * ($ropt ** 2 + $xopt ** 2)}] \
        fmin $fmin nfmin_db [expr {10 * log10($fmin)}] \
        cn $cn mc $mc rnd $rnd kcgsi $kcgsi
}

# Noise factor at source impedance zs from noise parameters np (Fmin,
# Gn and Zopt*, as noise_parameters and from_sp return them):
# F = Fmin + Gn/Rs |Zs - Zopt|^2 (eq. 17)
proc ::bsnim::noise_factor {np zs} {
    set rs [lindex $zs 0]
    if {$rs <= 0} {
        error "noise_factor: source resistance must be positive, got $rs"
    }
    lassign [dict get $np zopt_conj] ropt xconj
    set dr [expr {[lindex $zs 0] - $ropt}]
    set dx [expr {[lindex $zs 1] + $xconj}]
    expr {[dict get $np fmin] + [dict get $np gn] / $rs * ($dr ** 2 + $dx ** 2)}
}

# Noise factor f, which ngspice gives for a source at the circuit's
# temperature temp (C), for a source at 290 K: f - 1 scales by T/290
proc ::bsnim::at_290 {f temp} {
    variable t0
    expr {1 + ($f - 1) * ($temp + 273.15) / $t0}
}

# Noise parameters in the Z form from ngspice's .sp figures (NFmin in dB,
# Rn in ohm, SOpt at z0), referred to 290 K: ngspice refers them to the
# circuit temperature t (a 50 ohm series resistor between 50 ohm ports
# reads 3.01 dB at -40, 27 and 85 C), so Rn and Fmin - 1 are scaled by
# t/290. Returns Zopt*, Gn = Rn / |Zopt|^2, Rn, Fmin and NFmin in dB.
proc ::bsnim::from_sp {nfmin_db rn sopt z0 {t 290.0}} {
    variable t0
    set scale [expr {$t / $t0}]
    set zopt [impedance $sopt $z0]
    set mag2 [expr {[lindex $zopt 0] ** 2 + [lindex $zopt 1] ** 2}]
    set rn [expr {$rn * $scale}]
    set fmin [expr {1 + (10 ** ($nfmin_db / 10.0) - 1) * $scale}]
    dict create zopt_conj [list [lindex $zopt 0] [expr {-[lindex $zopt 1]}]] \
        gn [expr {$rn / $mag2}] rn $rn fmin $fmin nfmin_db [expr {10 * log10($fmin)}]
}

# Pick the candidate whose Re{Zopt*} is nearest the target. Candidates
# are dicts with name, width and re; a tie goes to the narrower one, then
# to the name, so that the order of the list does not matter.
proc ::bsnim::pick {candidates target} {
    if {[llength $candidates] == 0} {
        error "pick: no candidates"
    }
    set best ""
    foreach c $candidates {
        foreach key {name width re} {
            if {![dict exists $c $key]} {
                error "pick: candidate '$c' has no $key"
            }
        }
        number [dict get $c re] "pick: Re{Zopt*} of [dict get $c name]"
        number [dict get $c width] "pick: width of [dict get $c name]"
        set key [list [expr {abs([dict get $c re] - $target)}] [dict get $c width] [dict get $c name]]
        if {$best eq "" || [lesser $key $bestkey]} {
            set best $c
            set bestkey $key
        }
    }
    return $best
}

proc ::bsnim::lesser {a b} {
    lassign $a a1 a2 a3
    lassign $b b1 b2 b3
    if {$a1 != $b1} { return [expr {$a1 < $b1}] }
    if {$a2 != $b2} { return [expr {$a2 < $b2}] }
    expr {[string compare $a3 $b3] < 0}
}

# The ladder of eq. 22: L1 with C1 across it, shunt at the input, and Lg
# in series with the gate. Both products must lie within tolerance of
# 1/(2 pi fc)^2; C1 in series with L1 fails.
proc ::bsnim::check_ladder {ladder fc {tolerance 0.05}} {
    variable pi
    foreach key {l1 c1 c1_across lg cgs cgd} {
        if {![dict exists $ladder $key]} {
            error "ladder: no $key"
        }
    }
    foreach key {l1 c1 lg cgs cgd} {
        if {[number [dict get $ladder $key] "ladder $key"] <= 0} {
            error "ladder: $key must be positive"
        }
    }
    if {[dict get $ladder c1_across] ne "L1"} {
        error "ladder: C1 must be placed across L1 (shunt resonator), not '[dict get $ladder c1_across]'"
    }
    set target [expr {1.0 / (2 * $pi * $fc) ** 2}]
    set p1 [expr {[dict get $ladder l1] * [dict get $ladder c1]}]
    set pg [expr {[dict get $ladder lg] * ([dict get $ladder cgs] + [dict get $ladder cgd])}]
    set e1 [expr {$p1 / $target - 1}]
    set eg [expr {$pg / $target - 1}]
    if {abs($e1) > $tolerance} {
        error [format "ladder: L1 C1 = %.4g s^2 is %+.1f%% off 1/(2 pi fc)^2 = %.4g s^2" $p1 [expr {100 * $e1}] $target]
    }
    if {abs($eg) > $tolerance} {
        error [format "ladder: Lg (Cgs + Cgd) = %.4g s^2 is %+.1f%% off 1/(2 pi fc)^2 = %.4g s^2" $pg [expr {100 * $eg}] $target]
    }
    dict create target $target l1c1 $p1 lgc $pg error_l1c1 $e1 error_lgc $eg
}

# Chain (ABCD) matrices of a series impedance and a shunt admittance
proc ::bsnim::series {z} {
    list {1 0} $z {0 0} {1 0}
}
proc ::bsnim::shunt {y} {
    list {1 0} {0 0} $y {1 0}
}
proc ::bsnim::chain {m1 m2} {
    lassign $m1 a1 b1 c1 d1
    lassign $m2 a2 b2 c2 d2
    list [cadd [cmul $a1 $a2] [cmul $b1 $c2]] [cadd [cmul $a1 $b2] [cmul $b1 $d2]] \
        [cadd [cmul $c1 $a2] [cmul $d1 $c2]] [cadd [cmul $c1 $b2] [cmul $d1 $d2]]
}

# Available gain and output impedance of a two-port driven from rs
proc ::bsnim::available {abcd rs} {
    lassign $abcd a b c d
    set den [cadd $a [cmul $c [list $rs 0]]]
    set zout [cdiv [cadd [cmul $d [list $rs 0]] $b] $den]
    if {[lindex $zout 0] <= 0} {
        error "available: output resistance is not positive"
    }
    # Voc = Vs / den; Ga = |Voc|^2 / Re{Zout} * rs / |Vs|^2
    set ga [expr {$rs / ([cabs $den] ** 2 * [lindex $zout 0])}]
    dict create ga $ga zout $zout
}

# The ladder with its coil resistances at frequency f: L1 (series r1)
# across C1 to ground, then Lg (series rg) in series
proc ::bsnim::ladder_network {ladder r1 rlg f} {
    variable pi
    set w [expr {2 * $pi * $f}]
    set zl1 [list $r1 [expr {$w * [dict get $ladder l1]}]]
    set y [cadd [cdiv {1 0} $zl1] [list 0 [expr {$w * [dict get $ladder c1]}]]]
    chain [shunt $y] [series [list $rlg [expr {$w * [dict get $ladder lg]}]]]
}

# Noise factor of a lossy passive two-port at physical temperature t
proc ::bsnim::passive_noise_factor {ga t} {
    variable t0
    expr {1 + ($t / $t0) * (1.0 / $ga - 1)}
}

# Coil first cut: the octagonal spiral on TopMetal2 that gives inductance
# l with the least series resistance, from the current-sheet expression
# (Mohan et al., Simple accurate expressions for planar spiral
# inductances, 1999: c1 1.07, c2 2.29, c3 0, c4 0.19 for octagons). The
# resistance is the trace length over width times the sheet, with a skin
# term for a strip of thickness t at frequency f. Half turns leave the
# leads on opposite sides; mandrel::spiral_for draws whole turns with
# both leads on one side.
proc ::bsnim::coil {l width spacing sheet thickness f {dmax 400e-6}} {
    variable pi
    foreach {name value} [list inductance $l width $width spacing $spacing sheet $sheet thickness $thickness frequency $f] {
        if {[number $value "coil $name"] <= 0} {
            error "coil: $name must be positive"
        }
    }
    set best ""
    foreach turns {1.5 2.5 3.5 4.5 5.5} {
        set span [expr {2 * $turns * $width + 2 * ($turns - 1) * $spacing}]
        # Bisect the outer diameter: L grows with it
        set lo [expr {$span + 10e-6}]
        set hi $dmax
        if {[mohan $turns $hi $span] < $l || [mohan $turns $lo $span] > $l} {
            continue
        }
        for {set i 0} {$i < 60} {incr i} {
            set mid [expr {($lo + $hi) / 2}]
            if {[mohan $turns $mid $span] < $l} {
                set lo $mid
            } else {
                set hi $mid
            }
        }
        set dout [expr {($lo + $hi) / 2}]
        set davg [expr {$dout - $span / 2}]
        # Octagon perimeter across flats d is 8 d tan(pi/8)
        set length [expr {$turns * 8 * $davg * tan($pi / 8)}]
        set rdc [expr {$sheet * $length / $width}]
        set skin [mandrel::coil::skin $sheet $thickness $f]
        set r [expr {$rdc * $skin}]
        if {$best eq "" || $r < [dict get $best r]} {
            set best [dict create turns $turns dout $dout length $length rdc $rdc skin $skin r $r]
        }
    }
    if {$best eq ""} {
        error [format "coil: no octagonal spiral under %.0f um gives %.3g nH" [expr {$dmax * 1e6}] [expr {$l * 1e9}]]
    }
    return $best
}

# Current-sheet inductance of an octagonal spiral: outer diameter dout,
# radial span of the winding span (so din = dout - span)
proc ::bsnim::mohan {turns dout span} {
    set din [expr {$dout - $span}]
    if {$din <= 0} {
        return 0.0
    }
    mandrel::coil::mohan $turns $dout $din
}

# Noise of a two-port as the correlation of its input noise sources in
# the chain form (a shunt current in on the source side of a series
# voltage vn), in units of 2kT at the temperature that the parameters
# are given for: {c11 c12re c12im c22} with c11 = <vn vn*>, c12 =
# <vn in*> and c22 = <in in*>. A series resistor R alone is {R 0 0 0}.
proc ::bsnim::correlation {fmin rn yopt} {
    lassign $yopt gopt bopt
    foreach {name value} [list Fmin $fmin Rn $rn Gopt $gopt Bopt $bopt] {
        number $value "correlation: $name"
    }
    if {$rn < 0 || $gopt < 0 || $fmin < 1} {
        error "correlation: Fmin $fmin, Rn $rn and Gopt $gopt are not those of a passive or active two-port"
    }
    list $rn [expr {($fmin - 1) / 2.0 - $rn * $gopt}] [expr {$rn * $bopt}] \
        [expr {$rn * ($gopt * $gopt + $bopt * $bopt)}]
}

# Noise parameters of a correlation: Fmin, Rn and Yopt {G B}, at the
# temperature of the correlation's units
proc ::bsnim::uncorrelate {c} {
    lassign $c c11 c12re c12im c22
    if {$c11 <= 0} {
        error "uncorrelate: Rn $c11 is not positive"
    }
    set bopt [expr {$c12im / $c11}]
    set g2 [expr {$c22 / $c11 - $bopt * $bopt}]
    if {$g2 < 0} {
        error "uncorrelate: the correlation is not that of a two-port (Gopt^2 = $g2)"
    }
    set gopt [expr {sqrt($g2)}]
    dict create fmin [expr {1 + 2 * ($c12re + $c11 * $gopt)}] rn $c11 yopt [list $gopt $bopt]
}

# Correlation with a series impedance z = {r x} on the source side, its
# resistance noisy at the temperature of the units:
# vn' = vn + z in + v_r, in' = in
proc ::bsnim::behind_series {c z} {
    lassign $c c11 c12re c12im c22
    lassign $z r x
    list [expr {$c11 + 2 * ($r * $c12re + $x * $c12im) + ($r * $r + $x * $x) * $c22 + $r}] \
        [expr {$c12re + $r * $c22}] [expr {$c12im + $x * $c22}] $c22
}

# Correlation with a shunt admittance y = {g b} on the source side, its
# conductance noisy at the temperature of the units:
# vn' = vn, in' = in + y vn + i_g
proc ::bsnim::behind_shunt {c y} {
    lassign $c c11 c12re c12im c22
    lassign $y g b
    list $c11 [expr {$c12re + $g * $c11}] [expr {$c12im - $b * $c11}] \
        [expr {$c22 + 2 * ($g * $c12re - $b * $c12im) + ($g * $g + $b * $b) * $c11 + $g}]
}

# Noise factor of a correlation at source admittance ys = {g b}:
# F = 1 + <|in + ys vn|^2> / Gs
proc ::bsnim::correlated_factor {c ys} {
    lassign $c c11 c12re c12im c22
    lassign $ys g b
    if {$g <= 0} {
        error "correlated_factor: source conductance must be positive, got $g"
    }
    expr {1 + ($c22 + ($g * $g + $b * $b) * $c11 + 2 * ($g * $c12re - $b * $c12im)) / $g}
}
