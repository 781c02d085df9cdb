# mandrel::spiral: hand model, drawing, arguments and spiral_for

set here [file dirname [file normalize [info script]]]
source [file join $here lib check.tcl]
lappend auto_path [file dirname $here]
package require mandrel
mandrel::kit::use ihp-sg13g2

set pi [expr {acos(-1)}]
set mu0 [expr {4e-7 * $pi}]
set eps0 8.8541878128e-12
set root2 [expr {sqrt(2.0)}]

# Percentage by which value stands off hand
proc off {value hand} {
    expr {100.0 * ($value - $hand) / $hand}
}

# Hand constants

# Skin factor t / (delta (1 - exp(-t / delta))) at 5.4 GHz with
# delta = sqrt(rho / (pi f mu0)) and rho = sheet * t. Sheets from the
# SG13G2 Process Specification, 2.13 Resistances (RSTM2 0.011, RSTM1
# 0.018 ohm/sq), thicknesses from 2.16 Layer Thickness Values (TTM2 3,
# TTM1 2 um).
#   TopMetal2: rho 3.3e-8 ohm m, delta 1.244 um, t / delta 2.411, factor 2.649
#   TopMetal1: rho 3.6e-8 ohm m, delta 1.299 um, t / delta 1.539, factor 1.960
proc skin {sheet thickness} {
    set rho [expr {$sheet * $thickness}]
    set delta [expr {sqrt($rho / ($::pi * 5.4e9 * $::mu0))}]
    expr {$thickness / ($delta * (1 - exp(-$thickness / $delta)))}
}
set skin2 [skin 0.011 3e-6]
set skin1 [skin 0.018 2e-6]

# Oxide from the substrate to TopMetal2 at a relative permittivity of 4.1:
# the field oxide, 0.40 um at 3.95, counts as 0.40 * 4.1 / 3.95 = 0.4152 um;
# then ILD0 0.62, Metal1 0.42, ILD1 to ILD4 at 0.54, Metal2 to Metal5 at
# 0.49, TILDTM1 0.85, TopMetal1 2.00 and TILTM2 2.80 um, 11.225 um in all
# (SG13G2 Process Specification, 1.1 Main Processing Sequence and
# Cross-Section Schematic, Fig. 1.1.2, and 2.16 Layer Thickness Values)
set oxide [expr {0.40 * 4.1 / 3.95 + 0.62 + 0.42 + 4 * 0.54 + 4 * 0.49 + 0.85 + 2.00 + 2.80}]
puts [format "Hand constants: skin factor %.4f on TopMetal2 and %.4f on TopMetal1, oxide %.4f um" \
    $skin2 $skin1 $oxide]

# Work the model of one spiral by hand, printing each step
proc hand {w s dout turns} {
    global mu0 eps0 root2 skin2 skin1 oxide
    set pitch [expr {$w + $s}]
    set tan [expr {$root2 - 1}]

    # Take the inductance by the current sheet (Mohan et al., Simple
    # accurate expressions for planar spiral inductances, 1999: octagon
    # c1 1.07, c2 2.29, c3 0, c4 0.19), diameters across flats
    set din [expr {$dout - 2 * $turns * $w - 2 * ($turns - 1) * $s}]
    set mean [expr {($dout + $din) / 2.0}]
    set fill [expr {($dout - $din) / double($dout + $din)}]
    set l [expr {$mu0 * $turns ** 2 * $mean * 1e-6 * 1.07 / 2 * (log(2.29 / $fill) + 0.19 * $fill ** 2)}]
    puts [format "  din = %g - 2 * %d * %g - 2 * %d * %g = %g um, mean %g um, fill %.5f" \
        $dout $turns $w [expr {$turns - 1}] $s $din $mean $fill]
    puts [format "  L = mu0 * %d^2 * %g um * 1.07 / 2 * (ln(2.29 / %.5f) + 0.19 * %.5f^2) = %.5f nH" \
        $turns $mean $fill $fill [expr {$l * 1e9}]]

    # Walk the TopMetal2 centre line. The LA lead runs 10 um from its pin
    # to the coil's outer edge and w / 2 on to the outer turn. Turn k, of
    # centre-line apothem R = (dout - w) / 2 - k (w + s), counts a whole
    # octagon 16 (sqrt 2 - 1) R: stepping in to the next turn shortens the
    # last diagonal by as much as it lengthens the next bottom side. The
    # winding starts half a pitch left of the axis, short of the outer
    # turn's lower-left corner by (sqrt 2 - 1) R0 - pitch / 2, and ends half
    # a pitch right of the axis on the bottom side one turn further in,
    # past that turn's corner by (sqrt 2 - 1) Rn + pitch / 2.
    set outer [expr {($dout - $w) / 2.0}]
    set inner [expr {$outer - $turns * $pitch}]
    set octagons 0.0
    set terms {}
    for {set k 0} {$k < $turns} {incr k} {
        set radius [expr {$outer - $k * $pitch}]
        set octagons [expr {$octagons + 16 * $tan * $radius}]
        lappend terms [format %g $radius]
    }
    set lead [expr {10.0 + $w / 2.0}]
    set start [expr {$tan * $outer - $pitch / 2.0}]
    set finish [expr {$tan * $inner + $pitch / 2.0}]
    set winding [expr {$lead + $octagons - $start + $finish}]
    puts [format "  TopMetal2 walk = %g lead + 16 (sqrt 2 - 1) (%s) - %.3f + %.3f = %.3f um" \
        $lead [join $terms " + "] $start $finish $winding]

    # Take the bridges off. Each of the turns - 1 cuts is s wide, and its
    # TopMetal1 bridge runs between the middles of two TopVia2 arrays of
    # 2 * 0.5 + 0.9 + 2 * 1.06 = 4.02 um along the trace (SG13G2 Layout
    # Rules, 5.24 TopVia2: TV2.c, TV2.a and TV2.b)
    set bridged [expr {($turns - 1) * ($s + 2 * 0.5 + 0.9 + 2 * 1.06)}]
    set length2 [expr {$winding - $bridged}]
    set length1 [expr {$dout / 2.0 + 10.0 - $inner + $bridged}]
    puts [format "  TopMetal2 = %.3f - %d * (%g + 4.02) = %.3f um; TopMetal1 = %g / 2 + 10 - %g + %.2f = %.3f um" \
        $winding [expr {$turns - 1}] $s $length2 $dout $inner $bridged $length1]

    # Add the sheets over the squares, each with its skin factor
    set r2 [expr {0.011 * $length2 / $w * $skin2}]
    set r1 [expr {0.018 * $length1 / $w * $skin1}]
    set r [expr {$r2 + $r1}]
    puts [format "  R = 0.011 * %.3f / %g * %.4f + 0.018 * %.3f / %g * %.4f = %.4f + %.4f = %.4f ohm" \
        $length2 $w $skin2 $length1 $w $skin1 $r2 $r1 $r]

    # Split the oxide and the epi under the TopMetal2 trace over both
    # terminals: epi 3.75 um, 20 ohm cm, relative permittivity 11.9
    # (SG13G2 Process Specification, 1.1, Fig. 1.1.2)
    set area [expr {$length2 * $w}]
    set cox [expr {$eps0 * 4.1 / ($oxide * 1e-6) * $area * 1e-12 / 2}]
    set csub [expr {$eps0 * 11.9 / 3.75e-6 * $area * 1e-12 / 2}]
    set rsub [expr {2 * 0.20 * 3.75e-6 / ($area * 1e-12)}]
    puts [format "  area %.1f um2: Cox = eps0 * 4.1 / %.4f um * area / 2 = %.4e F, Csub = eps0 * 11.9 / 3.75 um * area / 2 = %.4e F, Rsub = 2 * 0.2 ohm m * 3.75 um / area = %.3f ohm" \
        $area $oxide $cox $csub $rsub]

    # Count one underpass crossing of w by w per turn at 13 aF/um2
    # (SG13G2 Process Specification, 2.17 Parasitic Capacitances, CATOPMET2)
    set cs [expr {$turns * $w ** 2 * 13e-18}]
    puts [format "  Cs = %d * %g^2 * 13 aF/um2 = %.4e F" $turns $w $cs]

    dict create l $l r $r cox $cox csub $csub rsub $rsub cs $cs length2 $length2 bridged $bridged
}

# Hand model of three spirals

# The third was first tried at -dout 240, which mandrel::spiral refuses:
# the inner end has no room for its via pad
set geometries {
    w20_s2_d335.42_n4 {20 2 335.42 4}
    w10_s2_d110_n2 {10 2 110 2}
    w20_s3_d250_n3 {20 3 250 3}
}

# Coils of the sample cells: Lg of spiral_lg and of the transformer, Ld,
# and the outer coil of the concentric pair (its inner coil is the second
# geometry above)
lappend geometries \
    w20_s2_d335.41_n4 {20 2 335.41 4} \
    w20_s2_d428.85_n4 {20 2 428.85 4} \
    w20_s2_d300_n2 {20 2 300 2}
set coils [dict create]
foreach {label geometry} $geometries {
    lassign $geometry w s dout turns
    puts "Spiral w $w s $s dout $dout turns $turns"
    if {![expect_value accepted_$label [list mandrel::spiral -w $w -s $s -dout $dout -turns $turns] coil]} {
        continue
    }
    report accepted_$label 1 ""
    dict set coils $label $coil
    set expected [hand $w $s $dout $turns]
    foreach key {l r cox csub rsub cs} {
        set value [dict get $coil $key]
        set figure [dict get $expected $key]
        puts [format "  %s: hand %.5e, library %.5e (%+.3f%%)" $key $figure $value [off $value $figure]]
        report hand_${key}_$label [near $value $figure 0.01] "library $value against hand $figure"
    }

    # Hold the analytic TopMetal2 length, bridges put back, against the
    # centre line as drawn
    set analytic [expr {[dict get $coil tm2_length] + ($turns - 1) * ($s + 4.02)}]
    set drawn [dict get $coil drawn]
    puts [format "  TopMetal2 with bridges: hand %.3f um, library %.3f um, drawn %.3f um (%+.3f%%)" \
        [expr {[dict get $expected length2] + [dict get $expected bridged]}] $analytic $drawn [off $analytic $drawn]]
    report drawn_length_$label [near $analytic $drawn 0.005] "analytic $analytic um against drawn $drawn um"
}

# Kit estimate

# The kit's inductor2 cell in its KLayout library states 33.303 pH for
# w 2 um, s 2.1 um, inner diameter 15.48 um and one turn. mandrel::spiral
# refuses that coil (its inner via pad has no room), so the model's
# formula is taken at dout 15.48 + 2 * 2 = 19.48 um.
set kit 33.303e-12
set value [mandrel::coil::mohan 1 19.48e-6 15.48e-6]
puts [format "Kit estimate of a 2 um one-turn coil: kit %.3f pH, model %.3f pH (%+.2f%%)" \
    [expr {$kit * 1e12}] [expr {$value * 1e12}] [off $value $kit]]
report kit_estimate [near $value $kit 0.10] "model $value H against the kit's $kit H"

# Resistance at 85 C and the high sheet

# Scale by the kit models' TC1 3.53e-3 /K over 85 - 27 = 58 K and by the
# high to typical TopMetal2 sheet, 14.5 / 11 = 1.318 (SG13G2 Process
# Specification, 2.13 Resistances, RSTM2 maximum and target). The model
# takes the high sheet at 85 C, the typical at 27 C and the low at -40 C,
# or the high sheet at every temperature for the crossings.
set coil [dict get $coils w20_s2_d335.42_n4]
set heat [expr {1 + 3.53e-3 * 58}]
set ratio [expr {[dict get $coil r_high] * $heat / [dict get $coil r]}]
set factor [mandrel::coil::factor 85]
set warm [expr {[mandrel::coil::factor 85 high] / [mandrel::coil::factor 27 high]}]
set high [mandrel::coil::factor 27 high]
report typical_at_27 [near [mandrel::coil::factor 27] 1.0 1e-12] "factor 27 is [mandrel::coil::factor 27]"
puts [format "Resistance at 85 C: r_high * %.5f / r = %.4f, factor 85 = %.4f, heat alone %.4f (library %.4f), high sheet %.4f" \
    $heat $ratio $factor $heat $warm $high]
report hot_high_ratio [near $ratio 1.59 0.005] "r_high * $heat / r is $ratio"
report factor_85 [near $factor 1.59 0.005] "mandrel::coil::factor 85 is $factor"
report heat_alone [expr {[near $heat 1.20 0.005] && [near $warm $heat 1e-9]}] "hand $heat, library $warm"
report high_sheet [expr {[near $high [expr {14.5 / 11}] 1e-9] && [near $high 1.318 0.0005]}] "factor 27 high is $high"

# Arguments

puts "Arguments"
set base {-w 20 -s 2 -dout 335.42}
foreach {name command} [list \
    turns_one [list mandrel::spiral {*}$base -turns 1] \
    space_least [list mandrel::spiral -w 20 -s 2.0 -dout 335.42 -turns 4] \
    width_least [list mandrel::spiral -w 2.0 -s 2 -dout 60 -turns 2]] {
    if {[expect_value $name $command value]} {
        report $name 1 ""
    }
}
expect_error turns_zero "*-turns must be a whole number of at least 1, got '0'*" [list mandrel::spiral {*}$base -turns 0]
expect_error turns_fraction "*-turns must be a whole number*got '1.5'*" [list mandrel::spiral {*}$base -turns 1.5]
expect_error space_under "*-s 1.995 um is under 2 um*" {mandrel::spiral -w 20 -s 1.995 -dout 335.42 -turns 4}
expect_error space_off_grid "*-s 2.001 um is off the 0.005 um grid*" {mandrel::spiral -w 20 -s 2.001 -dout 335.42 -turns 4}
expect_error width_under "*-w 1.99 um is under 2 um*" {mandrel::spiral -w 1.99 -s 2 -dout 335.42 -turns 4}
expect_error width_off_grid "*-w 20.005 um is off the 0.01 um grid*" {mandrel::spiral -w 20.005 -s 2 -dout 335.42 -turns 4}
expect_error dout_off_grid "*-dout 335.415 um is off the 0.01 um grid*" {mandrel::spiral -w 20 -s 2 -dout 335.415 -turns 4}
expect_error width_word "*-w must be a number, got 'wide'*" {mandrel::spiral -w wide -s 2 -dout 335.42 -turns 4}
expect_error space_word "*-s must be a number, got 'wide'*" {mandrel::spiral -w 20 -s wide -dout 335.42 -turns 4}
expect_error dout_word "*-dout must be a number, got 'wide'*" {mandrel::spiral -w 20 -s 2 -dout wide -turns 4}
expect_error turns_word "*-turns must be a whole number*got 'many'*" {mandrel::spiral -w 20 -s 2 -dout 335.42 -turns many}
expect_error dout_missing "*-dout is required*" {mandrel::spiral -w 20 -s 2 -turns 4}
expect_error option_unknown "*unknown option -depth*" {mandrel::spiral -w 20 -s 2 -dout 335.42 -turns 4 -depth 3}
expect_error option_alone "*options come in pairs*" {mandrel::spiral -w 20 -s 2 -dout 335.42 -turns}
expect_error sense_bad "*-sense must be ccw or cw, got 'left'*" {mandrel::spiral -w 20 -s 2 -dout 335.42 -turns 4 -sense left}
expect_error frequency_zero "*-frequency must be a positive number*got '0'*" {mandrel::spiral -w 20 -s 2 -dout 335.42 -turns 4 -frequency 0}
expect_error name_bad "*-name must be a plain name*" {mandrel::spiral -w 20 -s 2 -dout 335.42 -turns 4 -name {L 1}}

# Scan up from the first diameter with an opening, 2 * 3 * 20 + 2 * 2 * 3
# = 132 um, for the smallest one accepted
set least ""
for {set steps 13201} {$steps <= 30000} {incr steps} {
    set dout [format %.2f [expr {$steps / 100.0}]]
    if {![catch {mandrel::spiral -w 20 -s 3 -dout $dout -turns 3}]} {
        set least $dout
        break
    }
}
puts "  smallest dout accepted for w 20 s 3 turns 3: $least um"
report dout_least_found [expr {$least ne ""}] "no dout up to 300 um accepted"
if {$least ne ""} {
    set below [format %.2f [expr {$least - 0.01}]]
    expect_error dout_under_least "*-dout $below um *" [list mandrel::spiral -w 20 -s 3 -dout $below -turns 3]
}
expect_error dout_closed "*-dout 132 um closes up the inner diameter*" {mandrel::spiral -w 20 -s 3 -dout 132 -turns 3}

# Take a diameter whose inner opening, 18 um, is under w + 2 s: the
# centre line a turn inside the last has a negative apothem
expect_error dout_opening_narrow "*-dout 150 um *" {mandrel::spiral -w 20 -s 3 -dout 150 -turns 3}

# Kit

puts "Kit"
expect_error kit_nokit "*unknown kit 'nokit'*" {mandrel::kit::use nokit}
mandrel::kit::use ihp-sg13g2
set fresh [interp create]
$fresh eval [list lappend auto_path [file dirname $here]]
$fresh eval {package require mandrel}
expect_error kit_none "*no kit loaded*" [list $fresh eval {mandrel::spiral -w 20 -s 2 -dout 335.42 -turns 4}]
interp delete $fresh

# Sense

puts "Sense"
set ccw [dict get $coils w20_s2_d335.42_n4]
if {[expect_value sense_cw {mandrel::spiral -w 20 -s 2 -dout 335.42 -turns 4 -sense cw} cw]} {
    set mirrored [lmap {x y} [dict get $ccw centre] {list [expr {-$x}] $y}]
    set mirrored [concat {*}$mirrored]
    set same [expr {[llength $mirrored] == [llength [dict get $cw centre]]}]
    foreach a $mirrored b [dict get $cw centre] {
        if {$same && abs($a - $b) > 1e-9} {
            set same 0
        }
    }
    puts "  ccw centre starts [lrange [dict get $ccw centre] 0 5], cw [lrange [dict get $cw centre] 0 5]"
    report cw_centre_mirrored $same "cw centre [lrange [dict get $cw centre] 0 7] against [lrange $mirrored 0 7]"
    report cw_sense [expr {[dict get $cw sense] eq "cw" && [dict get $ccw sense] eq "ccw"}] \
        "senses [dict get $ccw sense] and [dict get $cw sense]"
    set differing {}
    foreach key {l r r_high skin skin1 tm2_length tm1_length cs cox csub rsub drawn} {
        if {[dict get $cw $key] != [dict get $ccw $key]} {
            lappend differing "$key [dict get $ccw $key] [dict get $cw $key]"
        }
    }
    report cw_model_equal [expr {[llength $differing] == 0}] [join $differing ", "]
}

# spiral_for

puts "spiral_for"
foreach target {5.14e-9 8.2e-9} {
    set name [format %gnH [expr {$target * 1e9}]]
    if {![expect_value spiral_for_$name [list mandrel::spiral_for -l $target -w 20 -s 2] coil]} {
        continue
    }
    set l [dict get $coil l]
    set dout [expr {[dict get $coil dout] / 1000.0}]
    set turns [dict get $coil turns]
    puts [format "  %s: dout %.2f um, %d turns, l %.5f nH (%+.4f%%), r %.4f ohm" \
        $name $dout $turns [expr {$l * 1e9}] [off $l $target] [dict get $coil r]]
    report spiral_for_$name [near $l $target 0.001] "l $l H against $target H"

    # Take the neighbours on the 0.01 um grid, which must not be nearer
    set nearer {}
    foreach step {-0.01 0.01} {
        set next [format %.2f [expr {$dout + $step}]]
        set other [dict get [mandrel::spiral -w 20 -s 2 -dout $next -turns $turns] l]
        puts [format "    dout %s um: l %.6f nH, off by %.3e H against %.3e H" \
            $next [expr {$other * 1e9}] [expr {abs($other - $target)}] [expr {abs($l - $target)}]]
        if {abs($other - $target) < abs($l - $target)} {
            lappend nearer $next
        }
    }
    report spiral_for_nearest_$name [expr {[llength $nearer] == 0}] \
        "dout [join $nearer { and }] um lies nearer $target H than the chosen [format %.2f $dout] um"

    # Take each count of turns alone; the least resistance must win,
    # with the counts given in either order
    set least ""
    foreach count {1 2 3 4 5 6 7 8} {
        if {![catch {mandrel::spiral_for -l $target -w 20 -s 2 -turns $count} single]} {
            puts [format "    %d turns: dout %.2f um, r %.5f ohm" $count [expr {[dict get $single dout] / 1000.0}] [dict get $single r]]
            if {$least eq "" || [dict get $single r] < $least} {
                set least [dict get $single r]
            }
        }
    }
    report spiral_for_least_r_$name [expr {$least ne "" && [dict get $coil r] == $least}] \
        "returned r [dict get $coil r] ohm, least $least ohm"
    set reversed [mandrel::spiral_for -l $target -w 20 -s 2 -turns {8 7 6 5 4 3 2 1}]
    report spiral_for_order_$name [expr {[dict get $reversed dout] == [dict get $coil dout] \
        && [dict get $reversed turns] == $turns}] \
        "reversed counts gave [dict get $reversed turns] turns at [dict get $reversed dout] nm"
}
expect_error spiral_for_unreachable "*no spiral of 20 um at 2 um under 200 um gives 100 nH*" \
    {mandrel::spiral_for -l 100e-9 -w 20 -s 2 -dmax 200}
expect_error spiral_for_l_word "*-l must be a positive inductance*got 'big'*" {mandrel::spiral_for -l big -w 20 -s 2}

finish
