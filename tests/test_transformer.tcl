# mandrel::transformer: sign, coupling, transformer_for and arguments

set here [file dirname [file normalize [info script]]]
source [file join $here lib check.tcl]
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
expect_error transformer_for_concentric "*-form must be side or offset, got 'concentric'*" \
    [list mandrel::transformer_for -k 0.1 -form concentric -primary $primary -secondary $secondary]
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
