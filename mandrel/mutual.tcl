# Mutual inductance

namespace eval mandrel::mutual {
    namespace export neumann length

    # mu0 / 4 pi in H per um
    variable scale 1e-13

    # Filaments closer than this in um count as touching
    variable touch 1e-6

    # Filaments whose angle has a smaller sine go to the parallel formula,
    # because the intersection point of the angled formula runs off to
    # infinity and its terms cancel.
    variable parallel 1e-9
}

# Finite number test
proc mandrel::mutual::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < Inf}} finite]} {
        return 0
    }
    return $finite
}

# Split a path into segments x0 y0 x1 y1 ux uy length
proc mandrel::mutual::segments {command name path} {
    if {[catch {llength $path} count]} {
        error "$command: $name must be a list x0 y0 x1 y1 ... in um, got '$path'"
    }
    if {$count % 2 != 0} {
        error "$command: $name must hold x y pairs, got an odd count of $count numbers"
    }
    if {$count < 4} {
        error "$command: $name needs at least two points, got [expr {$count / 2}]"
    }
    foreach value $path {
        if {![finite $value]} {
            error "$command: $name holds '$value', which is not a finite number"
        }
    }

    variable touch
    set segments {}
    set index 0
    foreach {x1 y1} [lrange $path 2 end] {x0 y0} [lrange $path 0 end-2] {
        incr index
        set length [expr {hypot($x1 - $x0, $y1 - $y0)}]
        if {$length < $touch} {
            error "$command: $name segment $index from ($x0, $y0) to ($x1, $y1) has zero length"
        }
        lappend segments [list [expr {double($x0)}] [expr {double($y0)}] \
            [expr {double($x1)}] [expr {double($y1)}] \
            [expr {($x1 - $x0) / $length}] [expr {($y1 - $y0) / $length}] $length]
    }
    return $segments
}

# Spread each segment into filaments across the trace width
proc mandrel::mutual::filaments {segments width count} {
    set filaments {}
    set index 0
    foreach segment $segments {
        incr index
        lassign $segment x0 y0 x1 y1 ux uy length
        for {set i 0} {$i < $count} {incr i} {
            set offset [expr {(($i + 0.5) / $count - 0.5) * $width}]
            set dx [expr {-$uy * $offset}]
            set dy [expr {$ux * $offset}]
            lappend filaments [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] \
                [expr {$x1 + $dx}] [expr {$y1 + $dy}] $ux $uy $length \
                [expr {($x0 + $x1) / 2.0 + $dx}] [expr {($y0 + $y1) / 2.0 + $dy}] $index]
        }
    }
    return $filaments
}

# Shortest distance between two segments
proc mandrel::mutual::apart {x0 y0 x1 y1 p0 q0 p1 q1} {
    # Report a proper crossing as zero
    set a [expr {($x1 - $x0) * ($q0 - $y0) - ($y1 - $y0) * ($p0 - $x0)}]
    set b [expr {($x1 - $x0) * ($q1 - $y0) - ($y1 - $y0) * ($p1 - $x0)}]
    set c [expr {($p1 - $p0) * ($y0 - $q0) - ($q1 - $q0) * ($x0 - $p0)}]
    set d [expr {($p1 - $p0) * ($y1 - $q0) - ($q1 - $q0) * ($x1 - $p0)}]
    if {$a * $b < 0 && $c * $d < 0} {
        return 0.0
    }

    # Take the nearest endpoint to the other segment
    set shortest Inf
    foreach {px py ax ay bx by} [list \
            $x0 $y0 $p0 $q0 $p1 $q1  $x1 $y1 $p0 $q0 $p1 $q1 \
            $p0 $q0 $x0 $y0 $x1 $y1  $p1 $q1 $x0 $y0 $x1 $y1] {
        set ex [expr {$bx - $ax}]
        set ey [expr {$by - $ay}]
        set along [expr {(($px - $ax) * $ex + ($py - $ay) * $ey) / ($ex * $ex + $ey * $ey)}]
        set along [expr {min(1.0, max(0.0, $along))}]
        set distance [expr {hypot($px - $ax - $along * $ex, $py - $ay - $along * $ey)}]
        set shortest [expr {min($shortest, $distance)}]
    }
    return $shortest
}

# Corner term of the angled formula, s and t measured from the
# intersection of the two lines
proc mandrel::mutual::corner {s t px py qx qy ux uy vx vy} {
    set rx [expr {$qx - $px}]
    set ry [expr {$qy - $py}]
    set r [expr {hypot($rx, $ry)}]
    set term 0.0

    # Take s ln(r + t - s cos) in a form that keeps its digits when the
    # sum cancels; the term goes to zero with s.
    if {$s != 0.0} {
        set w [expr {$rx * $vx + $ry * $vy}]
        if {$w >= 0} {
            set argument [expr {$r + $w}]
        } else {
            set argument [expr {($rx * $vy - $ry * $vx) ** 2 / ($r - $w)}]
        }
        if {$argument > 0} {
            set term [expr {$term + $s * log($argument)}]
        }
    }

    # Take t ln(r + s - t cos) the same way
    if {$t != 0.0} {
        set z [expr {-$rx * $ux - $ry * $uy}]
        if {$z >= 0} {
            set argument [expr {$r + $z}]
        } else {
            set argument [expr {($rx * $uy - $ry * $ux) ** 2 / ($r - $z)}]
        }
        if {$argument > 0} {
            set term [expr {$term + $t * log($argument)}]
        }
    }
    return $term
}

# Double integral of dl1.dl2 / r over two straight filaments, in um
proc mandrel::mutual::pair {x0 y0 x1 y1 ux uy l1 p0 q0 p1 q1 vx vy l2} {
    variable parallel
    set sine [expr {$ux * $vy - $uy * $vx}]
    set cosine [expr {$ux * $vx + $uy * $vy}]

    # Take parallel filaments by Grover's formula, with positions along
    # segment 1 and a signed run along segment 2
    if {abs($sine) < $parallel} {
        set b0 [expr {($p0 - $x0) * $ux + ($q0 - $y0) * $uy}]
        set b1 [expr {($p1 - $x0) * $ux + ($q1 - $y0) * $uy}]
        set d [expr {abs((($p0 + $p1) / 2.0 - $x0) * $uy - (($q0 + $q1) / 2.0 - $y0) * $ux)}]
        set sum 0.0
        set outer 0.0
        foreach x [list [expr {$l1 - $b0}] [expr {-$b0}] [expr {$l1 - $b1}] [expr {-$b1}]] \
                sign {1 -1 -1 1} {
            set x [expr {abs($x)}]
            set root [expr {hypot($x, $d)}]
            if {$x > 0} {
                set sum [expr {$sum + $sign * ($x * log($x + $root) - $root)}]
            } else {
                set sum [expr {$sum - $sign * $root}]
            }
            set outer [expr {$outer + $sign * $x}]
        }

        # Drop the ln d part for collinear filaments, where it cancels
        if {$d > 0} {
            set sum [expr {$sum - $outer * log($d)}]
        }
        return $sum
    }

    # Measure both from the intersection of their lines
    set dx [expr {$p0 - $x0}]
    set dy [expr {$q0 - $y0}]
    set s0 [expr {-($dx * $vy - $dy * $vx) / $sine}]
    set t0 [expr {-($dx * $uy - $dy * $ux) / $sine}]
    set s1 [expr {$s0 + $l1}]
    set t1 [expr {$t0 + $l2}]
    set sum [expr {[corner $s1 $t1 $x1 $y1 $p1 $q1 $ux $uy $vx $vy] \
        - [corner $s0 $t1 $x0 $y0 $p1 $q1 $ux $uy $vx $vy] \
        - [corner $s1 $t0 $x1 $y1 $p0 $q0 $ux $uy $vx $vy] \
        + [corner $s0 $t0 $x0 $y0 $p0 $q0 $ux $uy $vx $vy]}]
    return [expr {$cosine * $sum}]
}

proc mandrel::mutual::neumann {path1 path2 args} {
    variable scale
    variable touch
    set command mandrel::mutual::neumann
    set o [mandrel::geom::options $command {-width1 0 -width2 0 -filaments 1} $args]

    foreach key {-width1 -width2} {
        set width [dict get $o $key]
        if {![finite $width] || $width < 0} {
            error "$command: $key must be a width of 0 um or more, got '$width'"
        }
    }
    set count [dict get $o -filaments]
    if {![string is integer -strict $count] || $count < 1} {
        error "$command: -filaments must be a whole number of 1 or more, got '$count'"
    }
    set first [filaments [segments $command path1 $path1] [dict get $o -width1] $count]
    set second [filaments [segments $command path2 $path2] [dict get $o -width2] $count]

    # Sum over filament pairs
    set sum 0.0
    foreach a $first {
        lassign $a x0 y0 x1 y1 ux uy l1 mx my i
        foreach b $second {
            lassign $b p0 q0 p1 q1 vx vy l2 nx ny j

            # Refuse touching filaments; only pairs whose midpoints are
            # within half their summed lengths can touch
            set reach [expr {($l1 + $l2) / 2.0 + $touch}]
            if {($mx - $nx) ** 2 + ($my - $ny) ** 2 <= $reach ** 2
                    && [apart $x0 $y0 $x1 $y1 $p0 $q0 $p1 $q1] < $touch} {
                set where ""
                if {$count > 1 && [dict get $o -width1] + [dict get $o -width2] > 0} {
                    set where " within -width1 [dict get $o -width1] and -width2 [dict get $o -width2]"
                }
                error "$command: path1 segment $i and path2 segment $j touch or cross$where"
            }
            set sum [expr {$sum + [pair $x0 $y0 $x1 $y1 $ux $uy $l1 $p0 $q0 $p1 $q1 $vx $vy $l2]}]
        }
    }
    return [expr {$scale * $sum / ($count * $count)}]
}

proc mandrel::mutual::length {path} {
    set total 0.0
    foreach segment [segments mandrel::mutual::length path $path] {
        set total [expr {$total + [lindex $segment 6]}]
    }
    return $total
}
