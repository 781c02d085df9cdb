# Multi-finger MOS array

namespace eval mandrel {}

proc mandrel::mos {args} {
    set o [geom::options mandrel::mos {
        -type "\0required" -w "\0required" -l "" -nf 1 -gate both -column left
        -name M1 -nets {D G S B} -at {0 0} -gate_strap 1.0
    } $args]

    # Check arguments
    set type [dict get $o -type]
    if {$type ni {nmos pmos}} {
        error "mandrel::mos: -type must be nmos or pmos, got '$type'"
    }
    set nf [dict get $o -nf]
    if {![string is integer -strict $nf] || $nf < 1} {
        error "mandrel::mos: -nf must be a whole number of fingers of at least 1, got '$nf'"
    }
    set gate [dict get $o -gate]
    if {$gate ni {one both}} {
        error "mandrel::mos: -gate must be one or both, got '$gate'"
    }
    set column [dict get $o -column]
    if {$column ni {left right}} {
        error "mandrel::mos: -column must be left or right, got '$column'"
    }
    set nets [dict get $o -nets]
    if {[llength $nets] != 4} {
        error "mandrel::mos: -nets must name drain, gate, source and bulk, got '$nets'"
    }
    lassign [geom::offset mandrel::mos [dict get $o -at]] ox oy

    set w [geom::grid_nm [dict get $o -w] "mandrel::mos: -w"]
    set lmin [kit::nm [expr {$type eq "nmos" ? "Gat.a1" : "Gat.a2"}]]
    if {[dict get $o -l] eq ""} {
        dict set o -l [geom::um $lmin]
    }
    set l [geom::grid_nm [dict get $o -l] "mandrel::mos: -l"]
    if {$l < $lmin} {
        error "mandrel::mos: -l [dict get $o -l] um is under the kit's minimum gate length [geom::um $lmin] um"
    }
    set strap [geom::grid_nm [dict get $o -gate_strap] "mandrel::mos: -gate_strap"]

    # Rules in nm
    set cont [kit::nm Cnt.a]
    set act_cont [kit::nm Cnt.c]
    set poly_cont [kit::nm Cnt.d]
    set pcont_act [kit::nm Cnt.e]
    set dcont_gate [kit::nm Cnt.f]
    set poly_act [kit::nm Gat.d]
    set m1_space [kit::nm M1.b]
    set m1_end [kit::nm M1.c1]
    set m1_wide [kit::nm M1.wide]
    set via [kit::nm V1.a]
    set via_m1 [kit::nm V1.c]
    set via_m1_end [kit::nm V1.c1]
    set m2_min [kit::nm Mn.a]
    set m2_end [kit::nm Mn.c1]
    set m2_wide_space [kit::nm Mn.e]
    set border [kit::nm via.border]

    # Derived sizes
    set pitch [expr {$l + 2 * $dcont_gate + $cont}]
    set via_half [expr {$via / 2 + $border}]
    set strip_half [expr {$via / 2 + $via_m1}]
    set tile_m1_end [expr {$via_m1_end - $border}]
    set tile_m2_end [expr {$m2_end - $border}]
    set cont_inset [expr {max($act_cont, $m1_space + $m1_end - $pcont_act)}]
    set m1_inset [expr {$cont_inset - $m1_end}]
    set strap_inset [geom::ceil_grid [expr {max($m1_inset + $tile_m1_end, $m2_wide_space - $pcont_act - $border)}]]
    set strap_min [expr {max($m2_min, 2 * $via_half)}]
    set wmin [expr {2 * $strap_inset + $m2_wide_space + 2 * $strap_min}]
    if {$w < $wmin} {
        error "mandrel::mos: -w [dict get $o -w] um is under the strapped minimum finger width [geom::um $wmin] um"
    }
    if {$strap < 2 * $via_half} {
        error "mandrel::mos: -gate_strap [dict get $o -gate_strap] um is under the via tile width [geom::um [expr {2 * $via_half}]] um"
    }
    set strap_height [geom::floor_grid [expr {($w - 2 * $strap_inset - $m2_wide_space) / 2}]]

    set shapes {}

    # Diffusion strips and gate fingers
    set width [expr {2 * $act_cont + $cont + $nf * $pitch}]
    lappend shapes [list diff.$type 0 0 $width $w]
    set centres {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend centres [expr {$act_cont + $cont / 2 + $i * $pitch}]
    }
    set gates {}
    for {set j 0} {$j < $nf} {incr j} {
        set x0 [expr {[lindex $centres $j] + $cont / 2 + $dcont_gate}]
        lappend gates [list $x0 [expr {$x0 + $l}]]
        lappend shapes [list gate.$type $x0 0 [expr {$x0 + $l}] $w]
    }

    # Source and drain contacts with their Metal1 strips
    set strips {}
    foreach xc $centres {
        lappend shapes [list dcont.$type [expr {$xc - $cont / 2}] $cont_inset [expr {$xc + $cont / 2}] [expr {$w - $cont_inset}]]
        lappend shapes [list metal1 [expr {$xc - $strip_half}] $m1_inset [expr {$xc + $strip_half}] [expr {$w - $m1_inset}]]
    }

    # Source and drain straps on Metal2
    set sx0 [expr {[lindex $centres 0] - $via_half - $tile_m2_end}]
    set sx1 [expr {[lindex $centres end] + $via_half + $tile_m2_end}]
    set source_box [list $sx0 $strap_inset $sx1 [expr {$strap_inset + $strap_height}]]
    set drain_box [list $sx0 [expr {$w - $strap_inset - $strap_height}] $sx1 [expr {$w - $strap_inset}]]
    lappend shapes [list metal2 {*}$source_box] [list metal2 {*}$drain_box]
    set i 0
    foreach xc $centres {
        set box [expr {$i % 2 == 0 ? $source_box : $drain_box}]
        lappend shapes [list via1 [expr {$xc - $via_half}] [lindex $box 1] [expr {$xc + $via_half}] [lindex $box 3]]
        incr i
    }

    # Gate buses at the top, and at the bottom for both ends
    set bus_height [expr {$cont + 2 * $poly_cont}]
    set ends [expr {$gate eq "both" ? {top bottom} : {top}}]
    set gate_boxes {}
    foreach end $ends {
        set sign [expr {$end eq "top" ? 1 : -1}]
        set base [expr {$end eq "top" ? $w : 0}]
        set y [list apply {{base sign a b} {
            set y0 [expr {$base + $sign * $a}]
            set y1 [expr {$base + $sign * $b}]
            list [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]
        }} $base $sign]

        lassign [{*}$y 0 $poly_act] n0 n1
        foreach g $gates {
            lassign $g x0 x1
            lappend shapes [list poly $x0 $n0 $x1 $n1]
        }
        set bx0 [expr {min([lindex $gates 0 0], ([lindex $gates 0 0] + [lindex $gates 0 1]) / 2 - $cont / 2 - $poly_cont)}]
        set bx1 [expr {max([lindex $gates end 1], ([lindex $gates end 0] + [lindex $gates end 1]) / 2 + $cont / 2 + $poly_cont)}]
        lassign [{*}$y $poly_act [expr {$poly_act + $bus_height}]] b0 b1
        lappend shapes [list poly $bx0 $b0 $bx1 $b1]
        lassign [{*}$y $pcont_act [expr {$pcont_act + $cont}]] c0 c1
        foreach g $gates {
            set gc [expr {([lindex $g 0] + [lindex $g 1]) / 2}]
            lappend shapes [list pcont [expr {$gc - $cont / 2}] $c0 [expr {$gc + $cont / 2}] $c1]
        }
        lassign [{*}$y $pcont_act [expr {$pcont_act + $m1_wide}]] m0 m1
        lappend shapes [list metal1 $sx0 $m0 $sx1 $m1]
        lassign [{*}$y [expr {$pcont_act + $border}] [expr {$pcont_act + $m1_wide - $border}]] v0 v1
        lappend shapes [list via1 [expr {$sx0 + $tile_m1_end}] $v0 [expr {$sx1 - $tile_m1_end}] $v1]
        lassign [{*}$y [expr {$pcont_act + $border}] [expr {$pcont_act + $border + $strap}]] s0 s1
        lappend gate_boxes [list $sx0 $s0 $sx1 $s1]
    }
    if {$gate eq "one"} {
        set endcap [kit::nm Gat.c]
        foreach g $gates {
            lappend shapes [list poly [lindex $g 0] [expr {-$endcap}] [lindex $g 1] 0]
        }
    }

    # Gate straps on Metal2, joined by a side column for both ends
    if {$gate eq "both"} {
        if {$column eq "left"} {
            set cx1 [expr {$sx0 - $m2_wide_space}]
            set cx0 [expr {$cx1 - $strap}]
        } else {
            set cx0 [expr {$sx1 + $m2_wide_space}]
            set cx1 [expr {$cx0 + $strap}]
        }
        set gate_boxes [lmap box $gate_boxes {
            lassign $box x0 y0 x1 y1
            list [expr {min($x0, $cx0)}] $y0 [expr {max($x1, $cx1)}] $y1
        }]
        set top [lindex $gate_boxes 0]
        set bottom [lindex $gate_boxes 1]
        lappend shapes [list metal2 $cx0 [lindex $bottom 1] $cx1 [lindex $top 3]]
    }
    foreach box $gate_boxes {
        lappend shapes [list metal2 {*}$box]
    }

    # Well for the pmos
    if {$type eq "pmos"} {
        set well [kit::nm NW.c]
        set shapes [linsert $shapes 0 [list nwell [expr {-$well}] [expr {-$well}] [expr {$width + $well}] [expr {$w + $well}]]]
    }

    # Gate resistance of the RF card, one instance a finger as extracted
    set card [card_gate $type [geom::um $w] [geom::um $l] [expr {$gate eq "both" ? 2 : 1}]]
    set rg [expr {[dict get $card instance] / $nf}]

    # Gate resistance from the drawn poly and contacts
    set rsh [kit::sheet rsil]
    set rcont [kit::contact gatpoly]
    set access [expr {$rsh * (double($poly_act) / $l + double($pcont_act - $poly_act) / max($cont, $l))}]
    set end_term [expr {$rcont + $access}]
    set channel [expr {$rsh * double($w) / $l}]
    if {$gate eq "one"} {
        set finger [expr {$end_term + $channel / 3.0}]
    } else {
        set finger [expr {$end_term / 2.0 + $channel / 12.0}]
    }
    set rg_drawn [expr {$finger / $nf}]

    # Place at -at
    set shapes [geom::move $shapes $ox $oy]
    set source_box [geom::move_box $source_box $ox $oy]
    set drain_box [geom::move_box $drain_box $ox $oy]
    set gate_boxes [lmap box $gate_boxes {geom::move_box $box $ox $oy}]

    lassign $nets dnet gnet snet bnet
    set line [format "X%s %s %s %s %s %s w=%su l=%su ng=1 m=%d rfmode=1" [dict get $o -name] $dnet $gnet $snet $bnet \
        [kit::device $type] [geom::spice $w] [geom::spice $l] $nf]

    return [dict create \
        instance $line rg $rg rg_drawn $rg_drawn type $type wf $w l $l nf $nf gate $gate \
        shapes $shapes bbox [geom::bbox $shapes] \
        source $source_box drain $drain_box gates $gate_boxes \
        rg_terms $card \
        rg_drawn_terms [dict create contact $rcont access $access channel $channel finger $finger]]
}

# Gate resistance that the kit's PSP RF card gives one instance of finger
# width w and length l (um) with the given number of gate contacts. The
# card scales its length and width offsets by a reference length of 1 um.
proc mandrel::card_gate {type w l contacts} {
    foreach key {rshg rint rvpoly rgo lvaro lvarl lvarw wvaro wvarl wvarw dlsil xgw} {
        set $key [kit::card $type.$key]
    }
    set dl [expr {$lvaro * (1 + $lvarl / $l) * (1 + $lvarw / $w)}]
    set dw [expr {$wvaro * (1 + $wvarl / $l) * (1 + $wvarw / $w)}]
    set length [expr {$l + $dl}]
    set width [expr {$w + $dw}]
    set silicided [expr {$length + $dlsil}]
    set sheet [expr {$rshg * ($width / (3.0 * $contacts) + $xgw - 0.5 * $dw) / ($contacts * $silicided)}]
    set interface [expr {($rint + $rvpoly) / ($width * $length)}]
    return [dict create sheet $sheet interface $interface offset $rgo length $length width $width \
        contacts $contacts instance [expr {$sheet + $interface + $rgo}]]
}
