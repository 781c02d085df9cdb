# Common-centroid pairs and mirrors

namespace eval mandrel {}

proc mandrel::centroid {args} {
    set me mandrel::centroid
    set o [geom::options $me {
        -type "\0required" -w "\0required" -l "" -nf 1 -rows "\0required" -devices "\0required"
        -bulk "\0required" -ring "" -name M -at {0 0} -gap 0.5 -ties 0
    } $args]

    # Check arguments
    set type [dict get $o -type]
    if {$type ni {nmos pmos}} {
        error "$me: -type must be nmos or pmos, got '$type'"
    }
    set ring_kind [dict get $o -ring]
    if {$ring_kind eq ""} {
        set ring_kind [expr {$type eq "nmos" ? "sub" : "well"}]
    }
    if {$ring_kind ni {sub well}} {
        error "$me: -ring must be sub or well, got '$ring_kind'"
    }
    set ties [dict get $o -ties]
    if {$ties ni {0 1}} {
        error "$me: -ties must be 0 or 1, got '$ties'"
    }
    if {$type eq "nmos" && $ring_kind eq "well"} {
        error "$me: -ring well would put the nmos units in the ring's NWell; an nmos array takes a sub ring"
    }
    set bulk [dict get $o -bulk]
    if {![PlainName $bulk]} {
        error "$me: -bulk must be a plain net name, got '$bulk'"
    }
    set name [dict get $o -name]
    if {![PlainName $name]} {
        error "$me: -name must be a plain name, got '$name'"
    }
    lassign [geom::offset $me [dict get $o -at]] ox oy

    # Devices and their nets
    set devices [dict get $o -devices]
    if {[catch {dict size $devices} count] || $count == 0} {
        error "$me: -devices must map each device to its drain, gate and source nets, got '$devices'"
    }
    set nets [dict create]
    dict for {device terminals} $devices {
        if {![regexp {^[A-CE-Z]$} $device]} {
            error "$me: device '$device' must be named by one capital letter other than D, which marks a dummy"
        }
        if {[catch {dict size $terminals}] || [lsort [dict keys $terminals]] ne {drain gate source}} {
            error "$me: device $device must give exactly its drain, gate and source nets, got '$terminals'"
        }
        dict for {terminal net} $terminals {
            if {![PlainName $net]} {
                error "$me: device $device: $terminal net must be a plain net name, got '$net'"
            }
        }
        dict set nets $device $terminals
    }
    dict set nets D [dict create drain $bulk gate $bulk source $bulk]

    # Unit order
    set rows [dict get $o -rows]
    if {[llength $rows] == 0} {
        error "$me: -rows holds no row"
    }
    set columns [llength [lindex $rows 0]]
    set units [dict create]
    dict for {device terminals} $devices {
        dict set units $device 0
    }
    set row_index 0
    foreach row $rows {
        incr row_index
        if {[llength $row] != $columns} {
            error "$me: row $row_index has [llength $row] units and row 1 has $columns; every row must be as long"
        }
        if {$columns < 3} {
            error "$me: row $row_index has $columns units; a row needs a dummy at both ends and a unit between"
        }
        foreach unit $row {
            if {$unit ne "D" && ![dict exists $devices $unit]} {
                error "$me: row $row_index holds unit '$unit', which names no device"
            }
        }
        foreach {end unit} [list left [lindex $row 0] right [lindex $row end]] {
            if {$unit ne "D"} {
                error "$me: row $row_index has device $unit at its $end end, where a dummy D must stand"
            }
        }
        foreach unit $row {
            if {$unit ne "D"} {
                dict incr units $unit
            }
        }
    }
    dict for {device count} $units {
        if {$count == 0} {
            error "$me: device $device has no unit in -rows"
        }
    }

    # Common centroid, in unit pitches along and across the rows
    set centre_column [expr {($columns - 1) / 2.0}]
    set centre_row [expr {([llength $rows] - 1) / 2.0}]
    set offsets [dict create]
    dict for {device count} $units {
        set sum_column 0.0
        set sum_row 0.0
        for {set r 0} {$r < [llength $rows]} {incr r} {
            for {set c 0} {$c < $columns} {incr c} {
                if {[lindex $rows $r $c] eq $device} {
                    set sum_column [expr {$sum_column + $c}]
                    set sum_row [expr {$sum_row + $r}]
                }
            }
        }
        set along [expr {$sum_column / $count - $centre_column}]
        set across [expr {$centre_row - $sum_row / $count}]
        dict set offsets $device [list $along $across]
        foreach {what offset} [list "along the rows" $along "across the rows" $across] {
            if {abs($offset) > 0.5 + 1e-9} {
                error [format "%s: device %s is not common-centroid: its units' centre lies %.3g unit pitches %s off the array's centre (at most 0.5)" \
                    $me $device $offset $what]
            }
        }
    }

    # One unit at the origin, its well left to the array
    set unit [mos -type $type -w [dict get $o -w] -l [dict get $o -l] -nf [dict get $o -nf] -gate one \
        -name U -nets {D G S B}]
    set unit_shapes [lsearch -all -inline -not -index 0 [dict get $unit shapes] nwell]
    lassign [geom::bbox $unit_shapes] ux0 uy0 ux1 uy1

    # Rules in nm
    set via [kit::nm Vn.a]
    set border [kit::nm via.border]
    set end [kit::nm Mn.c1]
    set wide_space [kit::nm Mn.e]
    set area_min [expr {round([kit::rule Mn.d] * 1e6)}]
    set tile [expr {$via + 2 * $border}]
    set tile_end [expr {$end - $border}]
    set wire [expr {$tile + 2 * $tile_end}]
    set pitch [expr {$wire + $wide_space}]
    set unit_gap [geom::ceil_grid [expr {2 * max([kit::nm Act.b], [kit::nm Gat.b], $wide_space)}]]
    set margin [geom::ceil_grid [expr {$wide_space + $tile_end}]]

    # Riser slots of source, drain and gate across the straps
    lassign [dict get $unit source] sx0 sy0 sx1 sy1
    set xc [expr {$sx0 + [geom::floor_grid [expr {($sx1 - $sx0) / 2}]]}]
    if {$xc - $pitch - $tile / 2 < $sx0 + $tile_end || $xc + $pitch + $tile / 2 > $sx1 - $tile_end} {
        error "$me: a unit of [dict get $o -nf] finger(s) of [geom::um [dict get $unit l]] um is too narrow for its three risers; its straps need [geom::um [expr {2 * ($pitch + $tile / 2 + $tile_end)}]] um"
    }
    set slots [dict create source [expr {$xc - $pitch}] drain $xc gate [expr {$xc + $pitch}]]
    set straps [dict create source [dict get $unit source] drain [dict get $unit drain] \
        gate [lindex [dict get $unit gates] 0]]
    dict for {terminal box} $straps {
        lassign $box x0 y0 x1 y1
        if {$y1 - $y0 < $tile + 2 * $tile_end} {
            error "$me: the $terminal strap of a unit is [geom::um [expr {$y1 - $y0}]] um high, under the [geom::um [expr {$tile + 2 * $tile_end}]] um that a Via2 needs"
        }
    }

    # Tracks of each channel: channel r above row r, the last one below all
    set row_count [llength $rows]
    set channels [lrepeat [expr {$row_count + 1}] {}]
    for {set r 0} {$r < $row_count} {incr r} {
        foreach device [lindex $rows $r] {
            set terminals [dict get $nets $device]
            foreach terminal {drain gate} {
                lset channels $r [lsort -unique [concat [lindex $channels $r] [dict get $terminals $terminal]]]
            }
            set below [expr {$r + 1}]
            lset channels $below [lsort -unique [concat [lindex $channels $below] [dict get $terminals source]]]
        }
    }

    # Place channels and rows from the bottom up
    set column_pitch [expr {$ux1 - $ux0 + $unit_gap}]
    set y 0
    set row_y [lrepeat $row_count 0]
    set tracks [dict create]
    for {set c $row_count} {$c >= 0} {incr c -1} {
        set y [expr {$y + $margin}]
        foreach net [lindex $channels $c] {
            dict set tracks $c $net [list $y [expr {$y + $wire}]]
            set y [expr {$y + $pitch}]
        }
        set y [expr {$y - $wide_space + $margin}]
        if {$c > 0} {
            lset row_y [expr {$c - 1}] [expr {$y - $uy0}]
            set y [expr {$y + $uy1 - $uy0}]
        }
    }
    set array_x1 [expr {$columns * $column_pitch - $unit_gap}]

    # Units and their risers
    set shapes {}
    set lines {}
    set numbers [dict create]
    set places {}
    for {set r 0} {$r < $row_count} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set device [lindex $rows $r $c]
            set dx [expr {$c * $column_pitch - $ux0}]
            set dy [lindex $row_y $r]
            lappend shapes {*}[geom::move $unit_shapes $dx $dy]
            lappend places [list $device $r $c [geom::move_box [list $ux0 $uy0 $ux1 $uy1] $dx $dy]]
            set terminals [dict get $nets $device]
            foreach terminal {source drain gate} {
                set net [dict get $terminals $terminal]
                set x [expr {[dict get $slots $terminal] + $dx}]
                lassign [dict get $straps $terminal] x0 y0 x1 y1
                set yv [expr {$y0 + [geom::floor_grid [expr {($y1 - $y0) / 2}]] + $dy}]
                set via_box [list [expr {$x - $tile / 2}] [expr {$yv - $tile / 2}] [expr {$x + $tile / 2}] [expr {$yv + $tile / 2}]]
                lappend shapes [list via2 {*}$via_box]
                if {$terminal eq "source"} {
                    lassign [dict get $tracks [expr {$r + 1}] $net] t0 t1
                    set riser [list [expr {$x - $wire / 2}] $t0 [expr {$x + $wire / 2}] [expr {[lindex $via_box 3] + $tile_end}]]
                } else {
                    lassign [dict get $tracks $r $net] t0 t1
                    set riser [list [expr {$x - $wire / 2}] [expr {[lindex $via_box 1] - $tile_end}] [expr {$x + $wire / 2}] $t1]
                }
                lappend shapes [list metal3 {*}$riser]
                set yt [expr {($t0 + $t1) / 2}]
                lappend shapes [list via3 [expr {$x - $tile / 2}] [expr {$yt - $tile / 2}] [expr {$x + $tile / 2}] [expr {$yt + $tile / 2}]]
            }

            # SPICE line of the unit
            dict incr numbers $device
            lappend lines [format "X%s%s%d %s %s %s %s %s w=%su l=%su ng=1 m=%d" $name $device [dict get $numbers $device] \
                [dict get $terminals drain] [dict get $terminals gate] [dict get $terminals source] $bulk \
                [kit::device $type] [geom::spice [dict get $unit wf]] [geom::spice [dict get $unit l]] [dict get $unit nf]]
        }
    }

    # Spines at the left, the bulk outermost, joined to their tracks
    set spine_nets [list $bulk]
    foreach net [lsort -unique [concat {*}$channels]] {
        if {$net ne $bulk} {
            lappend spine_nets $net
        }
    }
    set spines [dict create]
    set index 0
    set length_min [expr {$area_min / $wire + 1}]
    foreach net [lreverse $spine_nets] {
        set x [expr {-$unit_gap - $wire / 2 - $index * $pitch}]
        set low {}
        set high {}
        dict for {c channel} $tracks {
            if {[dict exists $channel $net]} {
                lassign [dict get $channel $net] t0 t1
                lappend low $t0
                lappend high $t1
                set yt [expr {($t0 + $t1) / 2}]
                lappend shapes [list via3 [expr {$x - $tile / 2}] [expr {$yt - $tile / 2}] [expr {$x + $tile / 2}] [expr {$yt + $tile / 2}]]
            }
        }
        set y0 [tcl::mathfunc::min {*}$low]
        set y1 [tcl::mathfunc::max {*}$high]
        if {$y1 - $y0 < $length_min} {
            set grow [geom::ceil_grid [expr {($length_min - ($y1 - $y0) + 1) / 2}]]
            set y0 [expr {$y0 - $grow}]
            set y1 [expr {$y1 + $grow}]
        }
        dict set spines $net [list [expr {$x - $wire / 2}] $y0 [expr {$x + $wire / 2}] $y1]
        incr index
    }
    set tracks_x0 [expr {[lindex [dict get $spines $bulk] 0]}]
    dict for {c channel} $tracks {
        dict for {net span} $channel {
            lappend shapes [list metal4 $tracks_x0 [lindex $span 0] $array_x1 [lindex $span 1]]
        }
    }

    # Ring around everything, the bulk spine dropped onto its lower side
    set inner [geom::bbox [concat $shapes [lmap {net box} $spines {list metal3 {*}$box}]]]
    set ring [ring -kind $ring_kind -around $inner -gap [dict get $o -gap] -net $bulk]
    lassign [dict get $ring inner] ix0 iy0 ix1 iy1
    lassign [dict get $ring outer] rx0 ry0 rx1 ry1
    lassign [dict get $spines $bulk] bx0 by0 bx1 by1
    set x [expr {($bx0 + $bx1) / 2}]
    set yv [expr {($ry0 + $iy0) / 2}]
    set pad [geom::ceil_grid [expr {sqrt($area_min)}]]
    set pad [expr {max($pad, $tile + 2 * $tile_end)}]
    lappend shapes [list via1 [expr {$x - $tile / 2}] [expr {$yv - $tile / 2}] [expr {$x + $tile / 2}] [expr {$yv + $tile / 2}]]
    lappend shapes [list metal2 [expr {$x - $pad / 2}] [expr {$yv - $pad / 2}] [expr {$x + $pad / 2}] [expr {$yv + $pad / 2}]]
    lappend shapes [list via2 [expr {$x - $tile / 2}] [expr {$yv - $tile / 2}] [expr {$x + $tile / 2}] [expr {$yv + $tile / 2}]]
    dict set spines $bulk [list $bx0 [expr {$yv - $tile / 2 - $tile_end}] $bx1 $by1]
    dict for {net box} $spines {
        lappend shapes [list metal3 {*}$box]
    }
    set shapes [concat [dict get $ring shapes] $shapes]

    # Tie strips across the channels between rows, their Metal1 run onto
    # the ring at both ends; the tap stays clear of the ring's own
    if {$ties} {
        set cont [kit::nm Cnt.a]
        set enclosure [kit::nm Cnt.c]
        set height [expr {$cont + 2 * $enclosure}]
        set clear [geom::grid_nm [dict get $o -gap] "$me: -gap"]
        for {set c 1} {$c < $row_count} {incr c} {
            set low [expr {[lindex $row_y $c] + $uy1}]
            set high [expr {[lindex $row_y [expr {$c - 1}]] + $uy0}]
            set y0 [geom::floor_grid [expr {($low + $high - $height) / 2}]]
            set y1 [expr {$y0 + $height}]
            set x0 [expr {$ix0 + $clear}]
            set x1 [expr {$ix1 - $clear}]
            lappend shapes [list tap.$ring_kind $x0 $y0 $x1 $y1]
            foreach xc [Spread [expr {$x0 + $enclosure}] [expr {$x1 - $enclosure - $cont}] $cont [kit::nm Cnt.b]] {
                lappend shapes [list tapcont.$ring_kind $xc [expr {$y0 + $enclosure}] [expr {$xc + $cont}] [expr {$y1 - $enclosure}]]
            }
            lappend shapes [list metal1 $ix0 $y0 $ix1 $y1]
        }
    }
    if {$type eq "pmos" && $ring_kind eq "sub"} {
        set well [kit::nm NW.c]
        lassign $inner x0 y0 x1 y1
        set shapes [linsert $shapes 0 [list nwell [expr {$x0 - $well}] [expr {$y0 - $well}] [expr {$x1 + $well}] [expr {$y1 + $well}]]]
    }

    # Place at -at
    set shapes [geom::move $shapes $ox $oy]
    set places [lmap place $places {
        lassign $place device r c box
        list $device $r $c [geom::move_box $box $ox $oy]
    }]
    set spines [dict map {net box} $spines {geom::move_box $box $ox $oy}]
    set pins [dict create]
    dict for {net box} $spines {
        if {$net ne $bulk} {
            dict set pins $net [list metal3 {*}$box]
        }
    }
    lassign [dict get $ring pin] layer x0 y0 x1 y1
    dict set pins $bulk [list $layer {*}[geom::move_box [list $x0 $y0 $x1 $y1] $ox $oy]]

    set dummies [expr {$row_count * $columns - [tcl::mathop::+ {*}[dict values $units]]}]
    return [dict create order $rows units $units dummies $dummies offsets $offsets lines $lines places $places spines $spines \
        type $type wf [dict get $unit wf] l [dict get $unit l] nf [dict get $unit nf] \
        shapes $shapes bbox [geom::bbox $shapes] pins $pins ring_kind $ring_kind bulk $bulk]
}

proc mandrel::PlainName {name} {
    regexp {^[A-Za-z][A-Za-z0-9_]*$} $name
}
