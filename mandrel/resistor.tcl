# Poly resistor bar

namespace eval mandrel {}

proc mandrel::resistor {args} {
    set me mandrel::resistor
    set o [geom::options $me {
        -type rppd -w "\0required" -l "\0required" -name R1 -nets {A B BN} -along y -at {0 0}
    } $args]

    # Check arguments
    set type [dict get $o -type]
    if {$type ne "rppd"} {
        error "$me: -type must be rppd, got '$type'"
    }
    set nets [dict get $o -nets]
    if {[llength $nets] != 3} {
        error "$me: -nets must name the lower end, the upper end and the body, got '$nets'"
    }
    set w [geom::grid_nm [dict get $o -w] "$me: -w"]
    set l [geom::grid_nm [dict get $o -l] "$me: -l"]
    set wmin [kit::nm Rppd.a]
    set lmin [kit::nm Rppd.e]
    if {$w < $wmin} {
        error "$me: -w [dict get $o -w] um is under the kit's minimum rppd width [geom::um $wmin] um"
    }
    if {$l < $lmin} {
        error "$me: -l [dict get $o -l] um is under the kit's minimum rppd length [geom::um $lmin] um"
    }
    set along [dict get $o -along]
    if {$along ni {x y}} {
        error "$me: -along must be x or y, the direction of the body, got '$along'"
    }
    lassign [geom::offset $me [dict get $o -at]] ox oy

    # Rules in nm
    set cont [kit::nm Cnt.a]
    set space [kit::nm Cnt.b]
    set poly_cont [kit::nm Cnt.d]
    set block_cont [kit::nm Rppd.c]
    set m1_end [kit::nm M1.c1]

    # Body along y, a contacted head of poly at each end. Rppd.c fixes the
    # contacts at exactly 0.2 um from the salicide block, which Magic
    # draws over the body alone.
    set head [expr {$block_cont + $cont + $poly_cont}]
    set shapes [list [list res.$type 0 0 $w $l]]
    set ends {}
    foreach {y0 sign} [list 0 -1 $l 1] {
        set near [expr {$y0 + $sign * $block_cont}]
        set far [expr {$y0 + $sign * ($block_cont + $cont)}]
        set c0 [expr {min($near, $far)}]
        set c1 [expr {max($near, $far)}]
        set outer [expr {$y0 + $sign * $head}]
        lappend shapes [list poly 0 [expr {min($y0, $outer)}] $w [expr {max($y0, $outer)}]]
        foreach x [Spread $poly_cont [expr {$w - $poly_cont - $cont}] $cont $space] {
            lappend shapes [list pcont $x $c0 [expr {$x + $cont}] $c1]
        }
        set inset [expr {$poly_cont - $m1_end}]
        set end [list metal1 $inset [expr {$c0 - $m1_end}] [expr {$w - $inset}] [expr {$c1 + $m1_end}]]
        lappend shapes $end
        lappend ends [lrange $end 1 end]
    }

    # Implant and halo block over the bar and its heads. Magic draws none
    # for rppd, so it goes into the GDS as a mask hint.
    set extblock [kit::nm Rppd.d]
    set block [list [expr {-$extblock}] [expr {-$head - $extblock}] [expr {$w + $extblock}] [expr {$l + $head + $extblock}]]

    # Value as the kit's model gives it, from the sheet, both width offsets
    # and the heads
    set sheet [kit::sheet $type]
    set width [expr {$w / 1000.0 + [kit::card $type.dw] + [kit::card $type.xw]}]
    set ohms [expr {$sheet * $l / 1000.0 / $width + 2 * [kit::card $type.rhead] / ($w / 1000.0)}]

    # Turn the body along x, the lower end to the left, then place it
    set turn [expr {$along eq "x"}]
    set place [list {box turn ox oy} {
        lassign $box x0 y0 x1 y1
        if {$turn} {
            set box [list $y0 $x0 $y1 $x1]
        }
        mandrel::geom::move_box $box $ox $oy
    }]
    set shapes [lmap shape $shapes {
        list [lindex $shape 0] {*}[apply $place [lrange $shape 1 end] $turn $ox $oy]
    }]
    set ends [lmap box $ends {apply $place $box $turn $ox $oy}]
    set hints [dict create extblock [list [apply $place $block $turn $ox $oy]]]
    lassign $nets a b body
    set line [format "X%s %s %s %s %s w=%su l=%su m=1 b=0" [dict get $o -name] $a $b $body \
        [kit::device $type] [geom::spice $w] [geom::spice $l]]
    return [dict create instance $line r $ohms type $type w $w l $l \
        shapes $shapes bbox [geom::bbox $shapes] ends $ends hints $hints]
}
