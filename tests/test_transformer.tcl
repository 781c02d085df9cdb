# mandrel::transformer: sign, coupling, transformer_for and arguments

set here [file dirname [file normalize [info script]]]
source [file join $here lib check.tcl]
source [file join $here lib maxwell.tcl]
lappend auto_path [file dirname $here]
package require mandrel
mandrel::kit::use ihp-sg13g2

set primary {-w 20 -s 2 -dout 335.42 -turns 4}
set secondary {-w 20 -s 2 -dout 428.86 -turns 4}

# Closed regular octagon of apothem radius around (cx, 0), counter-clockwise
# from the middle of its bottom flat
proc octagon {radius cx} {
    set corner [expr {(sqrt(2.0) - 1) * $radius}]
    set points {}
    foreach {x y} [list 0 -$radius $corner -$radius $radius -$corner $radius $corner \
            $corner $radius -$corner $radius -$radius $corner -$radius -$corner \
            -$corner -$radius 0 -$radius] {
        lappend points [expr {$cx + $x}] [expr {double($y)}]
    }
    return $points
}

# Sign side by side

# Both wound counter-clockwise, the facing sides carry opposite currents
puts "Sign side by side, gap 10 um"
if {[expect_value side_ccw [list mandrel::transformer -primary $primary -secondary $secondary] same]
        && [expect_value side_cw [list mandrel::transformer -primary $primary -secondary [concat $secondary -sense cw]] mirrored]} {
    set m1 [dict get $same m]
    set m2 [dict get $mirrored m]
    puts [format "  both ccw: M %.4e H, k %.5f; secondary cw: M %.4e H, k %.5f; |M| %+.2f%%" \
        $m1 [dict get $same k] $m2 [dict get $mirrored k] [expr {100.0 * (abs($m2) - abs($m1)) / abs($m1)}]]
    report side_ccw [expr {$m1 < 0}] "M $m1 H with both ccw"
    report side_cw [expr {$m2 > 0}] "M $m2 H with the secondary cw"
    report side_mirror_size [near [expr {abs($m1)}] [expr {abs($m2)}] 0.10] "|M| $m1 H against $m2 H"
}

# Coupling against the gap

# Sanity bound, not a hand value: each coil is taken as a single closed
# octagon loop at its mean diameter, (dout + din) / 2 across flats, at the
# coil's centre, and the loops' Neumann M is scaled by turns1 * turns2. The
# closed forms of Maxwell and Grover are held against the Neumann integral
# in test_mutual.tcl. A loop per turn is printed beside it.
proc loops {gap} {
    set radius1 [expr {(335.42 + (335.42 - 2 * 4 * 20 - 2 * 3 * 2)) / 4.0}]
    set radius2 [expr {(428.86 + (428.86 - 2 * 4 * 20 - 2 * 3 * 2)) / 4.0}]
    set cx [expr {335.42 / 2 + $gap + 428.86 / 2}]
    set single [expr {4 * 4 * [mandrel::mutual::neumann [octagon $radius1 0] [octagon $radius2 $cx]]}]
    set each 0.0
    for {set i 0} {$i < 4} {incr i} {
        for {set j 0} {$j < 4} {incr j} {
            set a [expr {(335.42 - 20) / 2 - $i * 22}]
            set b [expr {(428.86 - 20) / 2 - $j * 22}]
            set each [expr {$each + [mandrel::mutual::neumann [octagon $a 0] [octagon $b $cx]]}]
        }
    }
    list $single $each
}

puts "Coupling against the gap, both ccw"
set gaps {6 20 60}
set runs [dict create]
foreach order [list $gaps [lreverse $gaps]] name {near_first far_first} {
    foreach gap $order {
        if {[expect_value build_${name}_gap$gap [list mandrel::transformer -primary $primary -secondary $secondary -gap $gap] pair]} {
            dict set runs $name $gap $pair
        }
    }
}
foreach gap $gaps {
    if {![dict exists $runs near_first $gap]} {
        continue
    }
    set pair [dict get $runs near_first $gap]
    set m [dict get $pair m]
    set k [dict get $pair k]
    lassign [loops $gap] single each
    puts [format "  gap %g um: M %.4e H, k %.5f; loops at the mean diameters %.4e H (%+.2f%%), a loop per turn %.4e H (%+.2f%%)" \
        $gap $m $k $single [expr {100.0 * ($m - $single) / $single}] $each [expr {100.0 * ($m - $each) / $each}]]
    report sign_gap$gap [expr {$m < 0 && $single < 0}] "M $m H, loops $single H"
    report loop_bound_gap$gap [near $m $single 0.05] "M $m H against the loops' $single H"
    set l1 [dict get $pair primary l]
    set l2 [dict get $pair secondary l]
    report k_gap$gap [near $k [expr {$m / sqrt($l1 * $l2)}] 1e-12] "k $k against M / sqrt($l1 * $l2)"
    report gap_kept_gap$gap [expr {[dict get $pair gap] == $gap * 1000}] "gap [dict get $pair gap] nm"
}
foreach name {near_first far_first} {
    if {[dict size [dict get $runs $name]] != [llength $gaps]} {
        report k_falls_$name 0 "only gaps [dict keys [dict get $runs $name]] were built"
        continue
    }
    set values [lmap gap $gaps {expr {abs([dict get $runs $name $gap k])}}]
    set falls 1
    foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
        if {!($a > $b)} {
            set falls 0
        }
    }
    report k_falls_$name $falls "|k| at gaps $gaps um: $values"
}
if {[dict size [dict get $runs far_first]] == [llength $gaps] && [dict size [dict get $runs near_first]] == [llength $gaps]} {
    set first [lmap gap $gaps {dict get $runs near_first $gap m}]
    set second [lmap gap $gaps {dict get $runs far_first $gap m}]
    report build_order [expr {$first eq $second}] "near first $first, far first $second"
}

# transformer_for

puts "transformer_for"
foreach target {0.02965 -0.02965} sense {cw ccw} {
    set started [clock milliseconds]
    if {![expect_value transformer_for_$target [list mandrel::transformer_for -k $target -primary $primary -secondary $secondary] pair]} {
        continue
    }
    set k [dict get $pair k]
    set gap [expr {[dict get $pair gap] / 1000.0}]
    puts [format "  -k %s: k %.6f (%+.3f%%) at gap %.2f um, M %.4e H, secondary %s, %.1f s" \
        $target $k [expr {100.0 * ($k - $target) / $target}] $gap [dict get $pair m] \
        [dict get $pair secondary sense] [expr {([clock milliseconds] - $started) / 1000.0}]]
    report transformer_for_$target [near $k $target 0.01] "k $k against $target"
    report transformer_for_sense_$target [expr {[dict get $pair secondary sense] eq $sense}] \
        "secondary [dict get $pair secondary sense], expected $sense"

    # Take the gaps 0.01 um either side, which must not come nearer
    set nearer {}
    foreach step {-0.01 0.01} {
        set next [format %.2f [expr {$gap + $step}]]
        set other [dict get [mandrel::transformer -primary $primary -secondary [concat $secondary -sense $sense] -gap $next] k]
        puts [format "    gap %s um: k %.6f" $next $other]
        if {abs($other - $target) < abs($k - $target)} {
            lappend nearer $next
        }
    }
    report transformer_for_nearest_$target [expr {[llength $nearer] == 0}] \
        "gap [join $nearer { and }] um comes nearer $target than the chosen [format %.2f $gap] um"
}
expect_error transformer_for_too_strong "*at the least gap is weaker than 0.5*" \
    [list mandrel::transformer_for -k 0.5 -primary $primary -secondary $secondary]
expect_error transformer_for_too_weak "*at a gap of 400.0 um is still stronger than 1e-5*" \
    [list mandrel::transformer_for -k 1e-5 -primary $primary -secondary $secondary]
expect_error transformer_for_k_zero "*-k must be a number between -1 and 1 other than 0, got '0'*" \
    [list mandrel::transformer_for -k 0 -primary $primary -secondary $secondary]
expect_error transformer_for_k_one "*-k must be a number between -1 and 1*got '1'*" \
    [list mandrel::transformer_for -k 1 -primary $primary -secondary $secondary]
expect_error transformer_for_k_word "*-k must be a number*got 'strong'*" \
    [list mandrel::transformer_for -k strong -primary $primary -secondary $secondary]
expect_error transformer_for_concentric "*the width of a concentric secondary is searched; leave -w out*" \
    [list mandrel::transformer_for -k 0.1 -form concentric -primary $primary -secondary $secondary]
expect_error transformer_for_form_bad "*-form must be side, offset or concentric, got 'stacked'*" \
    [list mandrel::transformer_for -k 0.1 -form stacked -primary $primary -secondary $secondary]
expect_error transformer_for_sense "*-secondary takes its sense from the sign of -k*" \
    [list mandrel::transformer_for -k 0.1 -primary $primary -secondary [concat $secondary -sense cw]]

# Concentric

puts "Concentric"
set outer {-w 20 -s 2 -dout 300 -turns 2}
set inner {-w 10 -s 2 -dout 110 -turns 2}

# Wound the same way, concentric coils couple positively: the inner coil
# is turned upside down, which keeps its sense
if {[expect_value concentric_ccw [list mandrel::transformer -form concentric -primary $outer -secondary $inner] same]
        && [expect_value concentric_cw [list mandrel::transformer -form concentric -primary $outer -secondary [concat $inner -sense cw]] mirrored]} {
    set m1 [dict get $same m]
    set m2 [dict get $mirrored m]
    puts [format "  both ccw: M %.4e H, k %.5f; secondary cw: M %.4e H, k %.5f" \
        $m1 [dict get $same k] $m2 [dict get $mirrored k]]
    report concentric_ccw [expr {$m1 > 0}] "M $m1 H with both ccw"
    puts "  found: concentric coils wound the same way couple positively"
    report concentric_cw [expr {$m2 < 0}] "M $m2 H with the secondary cw, against $m1 H"
}

# Take the largest inner coil by hand: the primary's din is
# 300 - 2 * 2 * 20 - 2 * 2 = 216 um, its marker's hole has an apothem of
# 216 / 2 - 20 - 2 - 2 = 84 um, and the inner coil's leads, 10 um lead,
# 4 um stub and a w = 10 um drop, must stay 2 um inside the hole:
# dout / 2 + 24 <= 82, dout <= 116 um
if {[expect_value concentric_largest [list mandrel::transformer -form concentric -primary $outer -secondary {-w 10 -s 2 -dout 116 -turns 2}] pair]} {
    report concentric_largest 1 ""
}
expect_error concentric_leads "*the inner coil's leads need 0.005 um more room*" \
    [list mandrel::transformer -form concentric -primary $outer -secondary {-w 10 -s 2 -dout 116.01 -turns 2}]

# Take a secondary wider than the primary's inner diameter of 216 um
expect_error concentric_too_large "*secondary of 220.000 um does not fit inside the primary's inner diameter*" \
    [list mandrel::transformer -form concentric -primary $outer -secondary {-w 10 -s 2 -dout 220 -turns 2}]

# transformer_for, concentric

# Hand value of a concentric pair's |M|: every turn taken as a circle of
# the area of the octagon on its centre line, Maxwell summed over all
# pairs of turns
proc turn_circles {coil} {
    set scale [expr {sqrt(8 * (sqrt(2.0) - 1) / acos(-1))}]
    set w [expr {[dict get $coil w] / 1000.0}]
    set pitch [expr {$w + [dict get $coil s] / 1000.0}]
    set outer [expr {([dict get $coil dout] / 1000.0 - $w) / 2}]
    lmap turn [lsearch -all [lrepeat [dict get $coil turns] 0] 0] {
        expr {$scale * ($outer - $turn * $pitch)}
    }
}

# Concentric pair with its secondary built by spiral_for at width w
proc concentric_at {primary secondary w sense} {
    set coil [mandrel::spiral_for {*}$secondary -w $w -sense $sense]
    mandrel::transformer -form concentric -primary $primary -secondary [list \
        -w $w -s [mandrel::geom::um [dict get $coil s]] -dout [mandrel::geom::um [dict get $coil dout]] \
        -turns [dict get $coil turns] -sense $sense]
}

# Take the LNA's pair: the primary of 5.14 nH with 3 turns, whose inner
# diameter holds the secondary, and a secondary of 1.63 nH with 4 turns
puts "transformer_for, concentric"
set lna_primary_coil [mandrel::spiral_for -l 5.14e-9 -w 20 -s 2 -turns 3]
set lna_primary [list -w 20 -s 2 -dout [mandrel::geom::um [dict get $lna_primary_coil dout]] -turns 3]
set lna_secondary {-l 1.63e-9 -s 2 -turns 4}
puts "  primary $lna_primary, din [mandrel::geom::um [dict get $lna_primary_coil din]] um"
set senses {}
foreach target {0.06566 -0.06566} {
    set started [clock milliseconds]
    if {![expect_value concentric_for_$target [list mandrel::transformer_for -form concentric -k $target \
            -primary $lna_primary -secondary $lna_secondary] pair]} {
        continue
    }
    set k [dict get $pair k]
    set a [dict get $pair primary]
    set b [dict get $pair secondary]
    set w [mandrel::geom::um [dict get $b w]]
    lappend senses [dict get $b sense]
    puts [format "  -k %s: k %.6f (%+.3f%%), M %.4e H, %.1f s" $target $k [expr {100.0 * ($k - $target) / $target}] \
        [dict get $pair m] [expr {([clock milliseconds] - $started) / 1000.0}]]
    foreach name {primary secondary} coil [list $a $b] {
        puts [format "    %s: w %s um, dout %s um, din %s um, %d turns, %s, L %.4f nH, r %.3f ohm" $name \
            [mandrel::geom::um [dict get $coil w]] [mandrel::geom::um [dict get $coil dout]] \
            [mandrel::geom::um [dict get $coil din]] [dict get $coil turns] [dict get $coil sense] \
            [expr {[dict get $coil l] * 1e9}] [dict get $coil r]]
    }
    report concentric_for_$target [near $k $target 0.005] "k $k against $target"
    report concentric_for_sign_$target [expr {$k * $target > 0 && [dict get $pair m] * $target > 0}] \
        "k $k and M [dict get $pair m] H for -k $target"
    report concentric_for_lg_$target [near [dict get $a l] 5.14e-9 0.01] "primary L [dict get $a l] H against 5.14 nH"
    report concentric_for_ld_$target [near [dict get $b l] 1.63e-9 0.01] "secondary L [dict get $b l] H against 1.63 nH"

    # Take the widths 0.01 um either side, which must not come nearer
    set nearer {}
    foreach step {-0.01 0.01} {
        set next [format %.2f [expr {$w + $step}]]
        set other [dict get [concentric_at $lna_primary $lna_secondary $next [dict get $b sense]] k]
        puts [format "    w %s um: k %.6f" $next $other]
        if {abs($other - $target) < abs($k - $target)} {
            lappend nearer $next
        }
    }
    report concentric_for_nearest_$target [expr {[llength $nearer] == 0}] \
        "width [join $nearer { and }] um comes nearer $target than the chosen $w um"

    # Hold M against circles of the turns' areas
    set hand 0.0
    foreach radius1 [turn_circles $a] {
        foreach radius2 [turn_circles $b] {
            set hand [expr {$hand + [maxwell $radius1 $radius2 0]}]
        }
    }
    puts [format "    |M| %.4e H, circles of the turns' areas %.4e H (%+.2f%%)" [expr {abs([dict get $pair m])}] $hand \
        [expr {100.0 * (abs([dict get $pair m]) - $hand) / $hand}]]
    report concentric_for_maxwell_$target [near [expr {abs([dict get $pair m])}] $hand 0.05] \
        "|M| [dict get $pair m] H against $hand H from Maxwell's formula"
}
report concentric_for_senses [expr {[llength $senses] == 2 && [lindex $senses 0] ne [lindex $senses 1]}] \
    "secondary senses $senses for k +0.06566 and -0.06566"

# Take the least width, the kit's TopMetal2 minimum: a target just under
# its coupling fails, one just over it is found there
set least [format %.2f [mandrel::kit::rule TM2.a]]
set k_least [dict get [concentric_at $lna_primary $lna_secondary $least ccw] k]
puts [format "  least width %s um: k %.6f" $least $k_least]
expect_error concentric_for_under_least "*k [format %.4g $k_least] at the least width of $least* um is still stronger*" \
    [list mandrel::transformer_for -form concentric -k [expr {0.999 * $k_least}] -primary $lna_primary -secondary $lna_secondary]
if {[expect_value concentric_for_over_least [list mandrel::transformer_for -form concentric -k [expr {1.001 * $k_least}] \
        -primary $lna_primary -secondary $lna_secondary] pair]} {
    set width [dict get $pair secondary w]
    report concentric_for_over_least [expr {$width <= $least * 1000 + 10}] "width $width nm"
}

# Take the widest secondary of 4 turns: past 8.56 um no 1.63 nH spiral of
# 4 turns has room for its inner via pad, long before the primary's hole
# limits it. A target just over its coupling fails.
set widest ""
for {set step 850} {$step <= 860} {incr step} {
    set w [format %.2f [expr {$step / 100.0}]]
    if {[catch {mandrel::spiral_for {*}$lna_secondary -w $w}]} {
        break
    }
    set widest $w
}
if {$widest eq "" || $widest eq "8.60"} {
    report concentric_for_over_own 0 "widest secondary of 4 turns '$widest' um is outside 8.50 to 8.59 um"
} else {
    set k_widest [dict get [concentric_at $lna_primary $lna_secondary $widest ccw] k]
    puts [format "  widest secondary of 4 turns %s um: k %.6f" $widest $k_widest]
    expect_error concentric_for_over_own "*k [format %.4g $k_widest] of the widest secondary that fits, $widest* um, is weaker*" \
        [list mandrel::transformer_for -form concentric -k [expr {1.001 * $k_widest}] -primary $lna_primary -secondary $lna_secondary]
}

# Take the widest secondary of 3 turns that fits by hand: the primary's
# din is 275.33 um, its marker's hole has an apothem of
# 275.33 / 2 - 20 - 2 - 2 = 113.665 um, and the secondary's leads, 10 um
# lead, 4 um stub and a drop as wide as the trace, stay 2 um inside it:
# dout / 2 + w <= 97.665 um, with dout from spiral_for
set three {-l 1.63e-9 -s 2 -turns 3}
set hole [expr {[dict get $lna_primary_coil din] / 2000.0 - 20 - 2 - 2}]
set fits ""
for {set step 1180} {$step <= 1200} {incr step} {
    set w [format %.2f [expr {$step / 100.0}]]
    set coil [mandrel::spiral_for {*}$three -w $w]
    if {[dict get $coil dout] / 2000.0 + $w > $hole - 10 - 4 - 2 + 1e-9} {
        break
    }
    set fits $w
}
if {$fits eq "" || $fits eq "12.00"} {
    report concentric_for_widest_fits 0 "widest fitting secondary of 3 turns '$fits' um is outside 11.80 to 11.99 um"
} else {
    set past [format %.2f [expr {$fits + 0.01}]]
    puts "  widest secondary of 3 turns that fits by hand: $fits um"
    if {[expect_value concentric_for_widest_fits [list concentric_at $lna_primary $three $fits ccw] pair]} {
        report concentric_for_widest_fits 1 ""
        set k_fits [dict get $pair k]
        puts [format "    k %.6f" $k_fits]
        expect_error concentric_for_over_fit "*k [format %.4g $k_fits] of the widest secondary that fits, $fits* um, is weaker*leads need*" \
            [list mandrel::transformer_for -form concentric -k [expr {1.001 * $k_fits}] -primary $lna_primary -secondary $three]
        if {[expect_value concentric_for_under_fit [list mandrel::transformer_for -form concentric -k [expr {0.999 * $k_fits}] \
                -primary $lna_primary -secondary $three] pair]} {
            set width [dict get $pair secondary w]
            puts [format "    -k %.6f: k %.6f at %s um" [expr {0.999 * $k_fits}] [dict get $pair k] [mandrel::geom::um $width]]
            report concentric_for_under_fit [expr {$width <= $fits * 1000 && [near [dict get $pair k] [expr {0.999 * $k_fits}] 0.001]}] \
                "k [dict get $pair k] at $width nm against [expr {0.999 * $k_fits}] within $fits um"
        }
    }
    expect_error concentric_for_past_fit "*the inner coil's leads need*" [list concentric_at $lna_primary $three $past ccw]
}

# Take garbled and missing inputs
expect_error concentric_for_k_garbled "*-k must be a number*got '0.0657x'*" \
    [list mandrel::transformer_for -form concentric -k 0.0657x -primary $lna_primary -secondary $lna_secondary]
expect_error concentric_for_turns_missing "*needs one whole -turns count*" \
    [list mandrel::transformer_for -form concentric -k 0.06566 -primary $lna_primary -secondary {-l 1.63e-9 -s 2}]
expect_error concentric_for_turns_list "*needs one whole -turns count*" \
    [list mandrel::transformer_for -form concentric -k 0.06566 -primary $lna_primary -secondary {-l 1.63e-9 -s 2 -turns {3 4}}]
expect_error concentric_for_sense "*-secondary takes its sense from the sign of -k*" \
    [list mandrel::transformer_for -form concentric -k 0.06566 -primary $lna_primary -secondary [concat $lna_secondary -sense cw]]
expect_error concentric_for_secondary_odd "*-secondary must be a list of mandrel::spiral_for options*" \
    [list mandrel::transformer_for -form concentric -k 0.06566 -primary $lna_primary -secondary {-l 1.63e-9 -s}]
expect_error concentric_for_l_word "*-l must be a positive inductance*got 'big'*" \
    [list mandrel::transformer_for -form concentric -k 0.06566 -primary $lna_primary -secondary {-l big -s 2 -turns 4}]
expect_error concentric_for_gmax "*-gmax applies to side and offset pairs*" \
    [list mandrel::transformer_for -form concentric -k 0.06566 -gmax 100 -primary $lna_primary -secondary $lna_secondary]

# Arguments

puts "Arguments"

# Take the least gap by hand: 2 um marker margin on each coil and the
# 2 um TopMetal2 space, 2 * 2 + 2 = 6 um
if {[expect_value gap_least [list mandrel::transformer -primary $primary -secondary $secondary -gap 6] pair]} {
    report gap_least [expr {[dict get $pair gap] == 6000}] "gap [dict get $pair gap] nm"
}
expect_error gap_under "*-gap 5.995 um is under 6 um*" \
    [list mandrel::transformer -primary $primary -secondary $secondary -gap 5.995]
expect_error gap_off_grid "*-gap 6.001 um is off the 0.005 um grid*" \
    [list mandrel::transformer -primary $primary -secondary $secondary -gap 6.001]
expect_error gap_word "*-gap must be a number, got 'wide'*" \
    [list mandrel::transformer -primary $primary -secondary $secondary -gap wide]
expect_error form_bad "*-form must be side, offset or concentric, got 'stacked'*" \
    [list mandrel::transformer -primary $primary -secondary $secondary -form stacked]
expect_error primary_odd "*-primary must be a list of mandrel::spiral options*" \
    [list mandrel::transformer -primary {-w 20 -s 2 -dout 335.42 -turns} -secondary $secondary]
expect_error primary_garbled "*-primary must be a list of mandrel::spiral options*" \
    [list mandrel::transformer -primary "\{-w 20 -s 2" -secondary $secondary]
expect_error primary_name "*-primary names its coil itself*" \
    [list mandrel::transformer -primary [concat $primary -name LP] -secondary $secondary]
expect_error secondary_missing "*-secondary is required*" [list mandrel::transformer -primary $primary]
expect_error secondary_bad "*mandrel::spiral: -w must be a number, got 'wide'*" \
    [list mandrel::transformer -primary $primary -secondary {-w wide -s 2 -dout 428.86 -turns 4}]
# Offset form: the secondary moves up by -dy, and a shift of half a
# diameter weakens the coupling of the facing sides
puts "Offset"
set side [mandrel::transformer -primary $primary -secondary $secondary -gap 20]
if {[expect_value offset_moves [list mandrel::transformer -primary $primary -secondary $secondary -form offset -gap 20 -dy 200] shifted]} {
    set lift [expr {[lindex [dict get $shifted secondary origin] 1] - [lindex [dict get $side secondary origin] 1]}]
    puts [format "  dy 200 um: M %.4e H against %.4e H side by side, secondary raised by %d nm" \
        [dict get $shifted m] [dict get $side m] $lift]
    report offset_moves [expr {$lift == 200000}] "secondary raised by $lift nm"
    report offset_weaker [expr {abs([dict get $shifted m]) < abs([dict get $side m])}] \
        "M [dict get $shifted m] H offset, [dict get $side m] H side by side"
}
expect_error offset_off_grid "*-dy 0.001 um is off*" \
    [list mandrel::transformer -primary $primary -secondary $secondary -form offset -gap 20 -dy 0.001]

finish
