# mandrel::mutual: Neumann integral against closed forms

set here [file dirname [file normalize [info script]]]
source [file join $here lib check.tcl]
source [file join $here lib maxwell.tcl]
lappend auto_path [file dirname $here]
package require mandrel

set pi [expr {acos(-1)}]
set mu0 [expr {4 * $pi * 1e-7}]

proc asinh {x} {
    set magnitude [expr {abs($x)}]
    set value [expr {log($magnitude + sqrt($magnitude * $magnitude + 1.0))}]
    expr {$x < 0 ? -$value : $value}
}

# Closed regular polygon, counter-clockwise
proc polygon {radius sides {cx 0} {cy 0}} {
    set points {}
    for {set i 0} {$i <= $sides} {incr i} {
        set angle [expr {2 * $::pi * ($i % $sides) / $sides}]
        lappend points [expr {$cx + $radius * cos($angle)}] [expr {$cy + $radius * sin($angle)}]
    }
    return $points
}

# Closed square, counter-clockwise from its lower left corner
proc square {x y side} {
    list $x $y [expr {$x + $side}] $y [expr {$x + $side}] [expr {$y + $side}] \
        $x [expr {$y + $side}] $x $y
}

# Open square spiral walked inward from its lower left corner
proc spiral {cx cy radius pitch sides} {
    set x [expr {$cx - $radius}]
    set y [expr {$cy - $radius}]
    set points [list $x $y]
    for {set k 0} {$k < $sides} {incr k} {
        set run [expr {2 * $radius - ($k == 0 ? 0 : $pitch * (($k - 1) / 2))}]
        switch [expr {$k % 4}] {
            0 { set x [expr {$x + $run}] }
            1 { set y [expr {$y + $run}] }
            2 { set x [expr {$x - $run}] }
            3 { set y [expr {$y - $run}] }
        }
        lappend points $x $y
    }
    return $points
}

proc mirror {path} {
    set points {}
    foreach {x y} $path {
        lappend points [expr {-$x}] $y
    }
    return $points
}

proc reverse {path} {
    set points {}
    foreach {x y} $path {
        set points [linsert $points 0 $x $y]
    }
    return $points
}

puts "Maxwell's formula for coaxial circles, d = 0, against two 256-gons"
foreach {a b} {100 90 100 75 100 50} {
    set hand [maxwell $a $b 0]
    if {![expect_value maxwell_gap[expr {$a - $b}] [list mandrel::mutual::neumann [polygon $a 256] [polygon $b 256]] value]} {
        continue
    }
    puts [format "  a %g um, b %g um: neumann %.5e H, maxwell %.5e H (%+.3f%%)" \
        $a $b $value $hand [expr {100.0 * ($value - $hand) / $hand}]]
    report maxwell_gap[expr {$a - $b}] [near $value $hand 0.02] "neumann $value H against maxwell $hand H"
}

# Grover, Inductance Calculations, parallel filaments

# Equal filaments of length l directly opposite at distance d, in um
proc grover_opposite {l d} {
    expr {1e-13 * 2.0 * ($l * [asinh [expr {double($l) / $d}]] - sqrt($l * $l + $d * $d) + $d)}
}

# Unequal filaments l and m at distance d, the near end of m at delta
# past the far end of l
proc grover_offset {l m d delta} {
    set alpha [expr {$l + $m + $delta}]
    set beta [expr {$l + $delta}]
    set gamma [expr {$m + $delta}]
    set sum 0.0
    foreach x [list $alpha $beta $gamma $delta] sign {1 -1 -1 1} {
        set sum [expr {$sum + $sign * ($x * [asinh [expr {double($x) / $d}]] - sqrt($x * $x + $d * $d))}]
    }
    expr {1e-13 * $sum}
}

# Filaments l and m in line, their near ends delta apart
proc grover_in_line {l m delta} {
    set alpha [expr {$l + $m + $delta}]
    set beta [expr {$l + $delta}]
    set gamma [expr {$m + $delta}]
    expr {1e-13 * ($alpha * log($alpha) - $beta * log($beta) - $gamma * log($gamma) + $delta * log($delta))}
}

# Two counter-clockwise squares of side a, the second g to the right
# of the first. Sides whose currents run the same way add, opposite
# ones subtract; perpendicular sides add nothing.
proc grover_squares {a g} {
    set near_sides [expr {-[grover_opposite $a $g]}]
    set middle_sides [expr {2 * [grover_opposite $a [expr {$a + $g}]]}]
    set far_sides [expr {-[grover_opposite $a [expr {2 * $a + $g}]]}]
    set in_line [expr {2 * [grover_in_line $a $a $g]}]
    set across [expr {-2 * [grover_offset $a $a $a $g]}]
    expr {$near_sides + $middle_sides + $far_sides + $in_line + $across}
}

puts "Grover's parallel filaments, two 200 um squares side by side"
set side 200
foreach gap {5 20 60} {
    set hand [grover_squares $side $gap]
    set left [square 0 0 $side]
    set right [square [expr {$side + $gap}] 0 $side]
    if {![expect_value grover_gap$gap [list mandrel::mutual::neumann $left $right] value]} {
        continue
    }
    puts [format "  gap %g um: neumann %.8e H, grover %.8e H (%+.3f%%)" \
        $gap $value $hand [expr {100.0 * ($value - $hand) / $hand}]]
    report grover_gap$gap [near $value $hand 0.02] "neumann $value H against grover $hand H"
    report grover_sign_gap$gap [expr {$value < 0 && $hand < 0}] "neumann $value H, grover $hand H, both should be negative"
}

# Angled and nearly parallel filaments

# Midpoint sum of the Neumann integral over two straight filaments
proc midpoint {first second pieces} {
    lassign $first x0 y0 x1 y1
    lassign $second p0 q0 p1 q1
    set dot [expr {($x1 - $x0) * ($p1 - $p0) + ($y1 - $y0) * ($q1 - $q0)}]
    set sum 0.0
    for {set i 0} {$i < $pieces} {incr i} {
        set f [expr {($i + 0.5) / $pieces}]
        set x [expr {$x0 + $f * ($x1 - $x0)}]
        set y [expr {$y0 + $f * ($y1 - $y0)}]
        for {set j 0} {$j < $pieces} {incr j} {
            set g [expr {($j + 0.5) / $pieces}]
            set sum [expr {$sum + 1.0 / hypot($x - $p0 - $g * ($p1 - $p0), $y - $q0 - $g * ($q1 - $q0))}]
        }
    }
    expr {1e-13 * $dot * $sum / ($pieces * $pieces)}
}

puts "Angled filaments against a midpoint sum of 400 by 400 pieces"
foreach {name second} {
    angled_45 {20 10 80 60}
    angled_obtuse {150 10 110 90}
    angled_beyond {50 -5 -30 -90}
} {
    set hand [midpoint {0 0 100 0} $second 400]
    if {![expect_value $name [list mandrel::mutual::neumann {0 0 100 0} $second] value]} {
        continue
    }
    puts [format "  %s: neumann %.7e H, midpoint %.7e H" $second $value $hand]
    report $name [near $value $hand 1e-5] "neumann $value H against midpoint $hand H"
}

# Take one side of the parallel cut-off at sine 1e-9 each; both must meet
# Grover's formula for 100 um filaments 5 um apart overlapping by 70 um.
set hand [grover_offset 100 100 5 -70]
foreach {name rise} {nearly_parallel_angled 1e-6 nearly_parallel_flat 1e-8} {
    set second [list 30 5 130 [expr {5 + $rise}]]
    if {[expect_value $name [list mandrel::mutual::neumann {0 0 100 0} $second] value]} {
        report $name [near $value $hand 1e-6] "neumann $value H against grover $hand H"
    }
}

# Symmetry

puts "Mirrored, reversed and swapped paths"
# The octagon is symmetric about x = 0 and starts on it, so its mirror
# image is the same loop walked the other way.
set octagon {}
for {set i 0} {$i <= 8} {incr i} {
    set angle [expr {$pi * (-0.5 + 0.25 * ($i % 8))}]
    lappend octagon [expr {60 * cos($angle)}] [expr {60 * sin($angle)}]
}
set coil [spiral 0 0 90 8 7]
set base [mandrel::mutual::neumann $octagon $coil]
puts [format "  octagon in spiral: %.6e H" $base]
report symmetry_nonzero [expr {abs($base) > 1e-12}] "M $base H is too small to test signs on"
set value [mandrel::mutual::neumann [mirror $octagon] $coil]
report mirror_flips [near $value [expr {-$base}] 1e-9] "mirrored $value H against $base H"
set value [mandrel::mutual::neumann [mirror $octagon] [mirror $coil]]
report mirror_both_keeps [near $value $base 1e-9] "both mirrored $value H against $base H"
set value [mandrel::mutual::neumann [reverse $octagon] $coil]
report reverse_first_flips [near $value [expr {-$base}] 1e-9] "reversed $value H against $base H"
set value [mandrel::mutual::neumann $octagon [reverse $coil]]
report reverse_second_flips [near $value [expr {-$base}] 1e-9] "reversed $value H against $base H"
set value [mandrel::mutual::neumann $coil $octagon]
report order_swapped [near $value $base 1e-9] "swapped $value H against $base H"
set forward [mandrel::mutual::neumann $octagon $coil -width1 2 -width2 5 -filaments 3]
set backward [mandrel::mutual::neumann $coil $octagon -width1 5 -width2 2 -filaments 3]
report order_swapped_wide [near $forward $backward 1e-9] "forward $forward H, backward $backward H"

# Filament spread

puts "Filaments across the trace width"
set left [square 0 0 200]
set right [square 250 0 200]
set single [mandrel::mutual::neumann $left $right -width1 1 -width2 1]
set spread [mandrel::mutual::neumann $left $right -width1 1 -width2 1 -filaments 3]
puts [format "  1 um traces 50 um apart: one filament %.6e H, three %.6e H" $single $spread]
report filaments_narrow [near $single $spread 0.005] "one filament $single H, three $spread H"
report filaments_used [expr {$single != $spread}] "three filaments gave the single filament's $single H"

# Run time of two 40-segment coils at three filaments
set first [spiral 0 0 100 8 40]
set second [spiral 230 0 100 8 40]
set started [clock microseconds]
set value [mandrel::mutual::neumann $first $second -width1 4 -width2 4 -filaments 3]
set seconds [expr {([clock microseconds] - $started) / 1e6}]
puts [format "  two 40-segment spirals at 3 filaments: %.4e H in %.3f s" $value $seconds]
report run_time [expr {$seconds < 2.0}] "took $seconds s"

# Arguments

puts "Arguments"
set line {0 0 100 0}
set neumann mandrel::mutual::neumann
expect_error path_odd "*path2 must hold x y pairs*odd*" [list $neumann $line {0 5 100}]
expect_error path_one_point "*path1 needs at least two points, got 1*" [list $neumann {0 0} $line]
expect_error path_empty "*path2 needs at least two points, got 0*" [list $neumann $line {}]
expect_error path_missing "*path2*" [list $neumann $line]
expect_error path_word "*path2 holds 'abc'*" [list $neumann $line {0 5 abc 5}]
expect_error path_nan "*path1 holds 'NaN'*" [list $neumann {0 0 NaN 0} {0 5 100 5}]
expect_error path_garbled "*path1 must be a list*" [list $neumann "\{0 0 100 0" {0 5 100 5}]
expect_error segment_zero "*path2 segment 2 from (100, 5) to (100, 5) has zero length*" \
    [list $neumann $line {0 5 100 5 100 5 100 50}]
expect_error filaments_zero "*-filaments must be a whole number*got '0'*" [list $neumann $line {0 5 100 5} -filaments 0]
expect_error filaments_fraction "*-filaments must be a whole number*got '1.5'*" [list $neumann $line {0 5 100 5} -filaments 1.5]
expect_error width_negative "*-width2 must be a width*got '-0.001'*" [list $neumann $line {0 5 100 5} -width2 -0.001]
expect_error width_word "*-width1 must be a width*got 'wide'*" [list $neumann $line {0 5 100 5} -width1 wide]
expect_error option_unknown "*unknown option -width3*" [list $neumann $line {0 5 100 5} -width3 1]
expect_error option_alone "*options come in pairs*-filaments*" [list $neumann $line {0 5 100 5} -filaments]
expect_error touch_end "*path1 segment 1 and path2 segment 1 touch or cross*" [list $neumann $line {50 0 50 50}]
expect_error touch_cross "*path1 segment 1 and path2 segment 3 touch or cross*" [list $neumann $line {-20 -20 -20 20 50 20 50 -20}]
expect_error touch_in_line "*path1 segment 1 and path2 segment 1 touch or cross*" [list $neumann $line {100 0 200 0}]
expect_error touch_corner "*path1 segment 1 and path2 segment 1 touch or cross*" [list $neumann $line {100 0 150 50}]
expect_error length_odd "*mandrel::mutual::length: path must hold x y pairs*" {mandrel::mutual::length {0 0 1}}

# Take each limit from the side that must pass
foreach {name command} [list \
    path_two_points [list $neumann $line {0 5 100 5}] \
    segment_short [list $neumann $line {0 5 100 5 100 5.001 100 50}] \
    filaments_one [list $neumann $line {0 5 100 5} -filaments 1] \
    width_zero [list $neumann $line {0 5 100 5} -width1 0 -width2 0] \
    touch_near [list $neumann $line {50 0.001 80 50}] \
    touch_near_in_line [list $neumann $line {100.001 0 200 0}]] {
    if {[expect_value $name $command value]} {
        report $name [expr {[mandrel::mutual::finite $value] && $value != 0}] "returned '$value'"
    }
}

# Length of a 3-4-5 path
set value [mandrel::mutual::length {0 0 3 4 3 10}]
report length_path [near $value 11.0 1e-12] "length $value um"

finish
