# Bias block layout

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root mandrel]
package require mandrel
mandrel::kit::use ihp-sg13g2
source [file join $root blocks bias array.tcl]

set out [file join $root build gds]
file mkdir $out

# Read the sizes from the schematic's netlist
set netlist [dict get [mandrel::netlist::read [file join $root blocks bias bias.spice]] bias]
set instances [dict get $netlist instances]

proc size {name key} {
    set value [dict get $::instances X$name params $key]
    format %g [expr {[mandrel::netlist::value $value] * 1e6}]
}

proc nets {name} {
    dict get $::instances X$name nets
}

# Routing sizes in nm: a via tile, its metal beyond it, a wire over one
# tile, and the pitch of the bus lines on Metal3
set tile [expr {[mandrel::kit::nm Vn.a] + 2 * [mandrel::kit::nm via.border]}]
set tile_end [expr {[mandrel::kit::nm Mn.c1] - [mandrel::kit::nm via.border]}]
set wire [expr {$tile + 2 * $tile_end}]
set pitch [expr {$wire + [mandrel::kit::nm Mn.e]}]
set pad [mandrel::geom::ceil_grid [expr {max($wire, sqrt([mandrel::kit::rule Mn.d]) * 1000)}]]
set ring_gap 0.5
set resistor_gap 1.0
set resistor_space 1000
set device_gap 1000
set group_gap 2000

proc box_at {layer x y half} {
    list $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias at a point from one metal to another, with a pad on each
# metal between
proc stack {x y from to} {
    set shapes {}
    for {set level $from} {$level < $to} {incr level} {
        lappend shapes [box_at via$level $x $y [expr {$::tile / 2}]]
        if {$level > $from} {
            lappend shapes [box_at metal$level $x $y [expr {$::pad / 2}]]
        }
    }
    return $shapes
}

# Mirror array of PMOS units in its own cell, for the centroid check
set unit [dict get $array unit]
set mirror [mandrel::centroid -type [dict get $unit type] -w [dict get $unit w] -l [dict get $unit l] \
    -nf [dict get $unit nf] -rows [dict get $array rows] -devices $mirror_devices -bulk vdd -ring well -ties 1]

puts "bias: drawing bias_mirror"
cellname create bias_mirror
load bias_mirror
select top cell
mandrel::paint [dict get $mirror shapes]
dict for {net shape} [dict get $mirror pins] {
    mandrel::pin $net $shape
}
gds write [file join $out bias_mirror.gds]
puts "bias: wrote bias_mirror.gds"

# Devices beside the mirror, in two groups of one column each
set groups {
    nmos {MS MT MI1 MI2 MS2 MS1 MV}
    pmos {ML1 ML2 MS3}
}
set spines [dict get $mirror spines]
lassign [dict get $mirror bbox] mx0 my0 mx1 my1

# Bus lines of the nets that stay beside the mirror, left of its well
set locals {t m st y vss}
set bus [dict create]
set x [expr {$mx0 - 1000 - $wire / 2 - ([llength $locals] - 1) * $pitch}]
foreach net $locals {
    dict set bus $net $x
    incr x $pitch
}
dict for {net box} $spines {
    lassign $box x0 y0 x1 y1
    dict set bus $net [expr {($x0 + $x1) / 2}]
}
set bus_x0 [expr {[dict get $bus t] - $wire / 2}]

# Stack the devices from the top down, right-aligned against the bus
set right [expr {$bus_x0 - 1000 - 2 * 340 - 1000}]
set top $my1
set drawn [dict create]
set rings [dict create]
foreach {type names} $groups {
    set y [expr {$top - 1500}]
    set boxes {}
    foreach name $names {
        lassign [nets $name] drain gate source body
        set probe [mandrel::mos -type $type -w [size $name w] -l [size $name l] -nf 1 -gate one -name $name]
        lassign [dict get $probe bbox] bx0 by0 bx1 by1
        set at [list [mandrel::geom::um [expr {$right - $bx1}]] [mandrel::geom::um [expr {$y - $by1}]]]
        set device [mandrel::mos -type $type -w [size $name w] -l [size $name l] -nf 1 -gate one \
            -name $name -nets [list $drain $gate $source $body] -at $at]
        dict set drawn $name $device
        lappend boxes [list $type {*}[dict get $device bbox]]
        set y [expr {[lindex [dict get $device bbox] 1] - $device_gap}]
    }
    set kind [expr {$type eq "nmos" ? "sub" : "well"}]
    set net [expr {$type eq "nmos" ? "vss" : "vdd"}]
    set ring [mandrel::ring -kind $kind -around [mandrel::geom::bbox $boxes] -gap $ring_gap -net $net]
    dict set rings $type $ring
    set top [expr {[lindex [dict get $ring bbox] 1] - $group_gap}]
}

# Resistors along y left of the device columns, in one substrate ring.
# Both run their wires on Metal2 under the columns from their lower ends:
# the reference resistor's r end to the r spine, the replica's load,
# right of it, from its y end 1.5 um higher to the y bus line. The load's
# vss end is at its top, onto the ring, and rref at the top of the
# reference resistor. A resistor's ends are alike, so r is taken as the
# lower end.
set columns_x0 [tcl::mathfunc::min {*}[lmap {type ring} $rings {lindex [dict get $ring bbox] 0}]]
set columns_y0 [tcl::mathfunc::min {*}[lmap {type ring} $rings {lindex [dict get $ring bbox] 1}]]
set y_y [expr {$columns_y0 - 1500}]
set r_y [expr {$y_y - 1500}]

# Draw a resistor with its right edge at x and the centre of one end at y
proc resistor {name nets end x y} {
    set probe [mandrel::resistor -w [size $name w] -l [size $name l] -name $name -nets $nets -along y]
    lassign [lindex [dict get $probe ends] $end] x0 y0 x1 y1
    lassign [dict get $probe bbox] bx0 by0 bx1 by1
    set at [list [mandrel::geom::um [expr {$x - $bx1}]] [mandrel::geom::um [expr {$y - ($y0 + $y1) / 2}]]]
    mandrel::resistor -w [size $name w] -l [size $name l] -name $name -nets $nets -along y -at $at
}
proc resistors {right} {
    set r2 [resistor R2 [nets R2] 0 $right $::y_y]
    set r2_x0 [lindex [dict get $r2 bbox] 0]
    lassign [nets R1] r rref body
    set r1 [resistor R1 [list $r $rref $body] 0 [expr {$r2_x0 - $::resistor_space}] $::r_y]
    set ring [mandrel::ring -kind sub -around [mandrel::geom::bbox [concat [dict get $r1 shapes] [dict get $r2 shapes]]] \
        -gap $::resistor_gap -net vss]
    list $r1 $r2 $ring
}

# Draw them once to find the ring's width, then against the columns
lassign [resistors 0] r1 r2 rring
set resistors_x [expr {$columns_x0 - $group_gap - [lindex [dict get $rring bbox] 2]}]
lassign [resistors $resistors_x] r1 r2 rring

puts "bias: drawing bias"
cellname create bias
load bias
select top cell
box 0 0 0 0
getcell bias_mirror child 0 0 parent 0 0

foreach {type ring} $rings {
    mandrel::paint [dict get $ring shapes]
}
mandrel::paint [dict get $rring shapes]
dict for {name device} $drawn {
    mandrel::paint [dict get $device shapes]
}
set hints [dict create]
foreach resistor [list $r1 $r2] {
    mandrel::paint [dict get $resistor shapes]
    dict for {layer boxes} [dict get $resistor hints] {
        dict lappend hints $layer {*}$boxes
    }
}
mandrel::hints $hints

# Wire every strap to its bus line on Metal2, noting the span of each line
set span [dict create]
proc reach {net y} {
    if {[dict exists $::span $net]} {
        lassign [dict get $::span $net] y0 y1
        dict set ::span $net [list [expr {min($y0, $y)}] [expr {max($y1, $y)}]]
    } else {
        dict set ::span $net [list $y $y]
    }
}

# Metal2 from x to the bus line of net at height y, half high, with a
# Via2 onto the line; every bus line stands right of what it joins
proc to_bus {x y net {half ""}} {
    if {$half eq ""} {
        set half [expr {$::wire / 2}]
    }
    set xb [dict get $::bus $net]
    mandrel::paint [list [list metal2 $x [expr {$y - $half}] [expr {$xb + $::tile / 2 + $::tile_end}] [expr {$y + $half}]] \
        [box_at via2 $xb $y [expr {$::tile / 2}]]]
    reach $net $y
}
proc strap {box net} {
    lassign $box x0 y0 x1 y1
    to_bus $x1 [expr {($y0 + $y1) / 2}] $net [expr {min(($y1 - $y0) / 2, 250)}]
}
dict for {name device} $drawn {
    lassign [nets $name] drain gate source
    strap [dict get $device drain] $drain
    strap [lindex [dict get $device gates] 0] $gate
    strap [dict get $device source] $source
}

# Join each ring to its supply at its lower right corner
foreach ring [concat [dict values $rings] [list $rring]] {
    lassign [dict get $ring outer] ox0 oy0 ox1 oy1
    lassign [dict get $ring inner] ix0 iy0 ix1 iy1
    set xv [expr {($ix1 + $ox1) / 2}]
    set yv [expr {($oy0 + $iy0) / 2}]
    mandrel::paint [list [box_at via1 $xv $yv [expr {$tile / 2}]]]
    to_bus [expr {$xv - $tile / 2 - $tile_end}] $yv [dict get $ring net]
}

# Resistor ends: r and y on Metal2 to their bus lines, rref to its pin,
# and the replica load's vss end onto the ring
proc head {box} {
    lassign $box x0 y0 x1 y1
    list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]
}
lassign [dict get $r1 ends] r_end rref_end
lassign [dict get $r2 ends] y_end vss_end
foreach {end net} [list $r_end r $y_end y] {
    lassign [head $end] xh yh
    mandrel::paint [stack $xh $yh 1 2]
    to_bus [expr {$xh - $tile / 2 - $tile_end}] $yh $net
}
lassign [head $rref_end] xh yh
set rref_pad [box_at metal3 $xh $yh [expr {$pad / 2}]]
mandrel::paint [concat [stack $xh $yh 1 3] [list $rref_pad]]
lassign [dict get $rring inner] ix0 iy0 ix1 iy1
lassign $vss_end x0 y0 x1 y1
mandrel::paint [list [list metal1 $x1 $y0 $ix1 $y1]]

# Bus lines, each spine of the mirror stretched down to its lowest wire
set pins [dict create]
dict for {net x} $bus {
    if {![dict exists $span $net]} {
        continue
    }
    lassign [dict get $span $net] y0 y1
    set y0 [expr {$y0 - $tile / 2 - $tile_end}]
    set y1 [expr {$y1 + $tile / 2 + $tile_end}]
    if {[dict exists $spines $net]} {
        set y1 [expr {max($y1, [lindex [dict get $spines $net] 1] + $wire)}]
    }
    set line [list metal3 [expr {$x - $wire / 2}] $y0 [expr {$x + $wire / 2}] $y1]
    mandrel::paint [list $line]
    dict set pins $net $line
}

# Outputs below the mirror
foreach net {ibias1 ibias2 vcas} {
    lassign [dict get $spines $net] x0 y0 x1 y1
    set line [list metal3 $x0 [expr {$my0 - 2000}] $x1 $y0]
    mandrel::paint [list $line]
    dict set pins $net $line
}

# Ports, as the schematic orders them
foreach port [dict get $netlist ports] {
    if {$port eq "rref"} {
        mandrel::pin rref $rref_pad
    } else {
        mandrel::pin $port [dict get $pins $port]
    }
}
gds write [file join $out bias.gds]
puts "bias: wrote bias.gds"
