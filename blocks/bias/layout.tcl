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

proc count {name key} {
    dict get $::instances X$name params $key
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

# Sort the devices beside the mirror by kind, in the netlist's order:
# the transistors in two columns (the nmos next to the bus lines, the
# pmos left of them with bus lines of their own), the pnps and the
# resistor strips. A mirror unit, named by its role and a count, stays
# in the mirror cell.
set kinds [dict create [mandrel::kit::device nmos] nmos [mandrel::kit::device pmos] pmos \
    [mandrel::kit::device pnp] pnp [mandrel::kit::device rppd] rppd]
set roles [join [dict keys [dict get $array drains]] ""]
set columns [dict create nmos {} pmos {}]
set pnps {}
set resistors {}
dict for {instance item} $instances {
    set name [string range $instance 1 end]
    set model [dict get $item model]
    if {![dict exists $kinds $model]} {
        error "bias: $instance is a $model, which the layout has no generator for"
    }
    if {[dict exists $item params m] && [dict get $item params m] != 1} {
        error "bias: $instance has m=[dict get $item params m], but the layout draws one device of each instance"
    }
    set kind [dict get $kinds $model]
    if {$kind eq "pmos" && [regexp "^M\[$roles\]\[0-9\]+\$" $name]} {
        continue
    }
    switch $kind {
        pnp {lappend pnps $name}
        rppd {lappend resistors $name}
        default {dict lappend columns $kind $name}
    }
}
dict for {type names} $columns {
    puts "bias: $type column [join $names { }]"
}
puts "bias: pnps [join $pnps { }], strips [join $resistors { }]"
set spines [dict get $mirror spines]
lassign [dict get $mirror bbox] mx0 my0 mx1 my1

# Count the users of each net, to know a joint that leaves its string
set users [dict create]
dict for {instance item} $instances {
    foreach net [lsort -unique [dict get $item nets]] {
        dict lappend users $net [string range $instance 1 end]
    }
}

# Find whether a net only joins two strips
proc joint {net} {
    set names [dict get $::users $net]
    expr {[llength $names] == 2 && [lindex $names 0] in $::resistors && [lindex $names 1] in $::resistors}
}

# Bus lines of the nets that stay beside the mirror, left of its well:
# every net of the devices beside it but a spine and a joint of strips
set locals {}
foreach name [concat {*}[dict values $columns] $pnps $resistors] {
    foreach net [nets $name] {
        if {$net ni $locals && ![dict exists $spines $net] && ![joint $net]} {
            lappend locals $net
        }
    }
}
puts "bias: bus lines of [join $locals { }]"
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
set bus_x0 [expr {[dict get $bus [lindex $locals 0]] - $wire / 2}]

# Bus line of a column's net: the pmos column has its own lines, named
# pmos.NET, which Metal4 ties join to the main ones
proc line {type net} {
    expr {$type eq "nmos" ? $net : "pmos.$net"}
}

# Stack each column's devices from the top down, right-aligned against
# its bus lines
set right [expr {$bus_x0 - 1000 - 2 * 340 - 1000}]
set drawn [dict create]
set rings [dict create]
foreach {type names} $columns {
    set y [expr {$my1 - 1500}]
    set boxes {}
    foreach name $names {
        lassign [nets $name] drain gate source body
        set probe [mandrel::mos -type $type -w [size $name w] -l [size $name l] -nf [count $name ng] -gate one -name $name]
        lassign [dict get $probe bbox] bx0 by0 bx1 by1
        set at [list [mandrel::geom::um [expr {$right - $bx1}]] [mandrel::geom::um [expr {$y - $by1}]]]
        set device [mandrel::mos -type $type -w [size $name w] -l [size $name l] -nf [count $name ng] -gate one \
            -name $name -nets [list $drain $gate $source $body] -at $at]
        dict set drawn $name [list $type $device]
        lappend boxes [list $type {*}[dict get $device bbox]]
        set y [expr {[lindex [dict get $device bbox] 1] - $device_gap}]
    }
    set kind [expr {$type eq "nmos" ? "sub" : "well"}]
    set net [expr {$type eq "nmos" ? "vss" : "vdd"}]
    set ring [mandrel::ring -kind $kind -around [mandrel::geom::bbox $boxes] -gap $ring_gap -net $net]
    dict set rings $type $ring

    # Lines of the pmos column's nets, left of this ring
    if {$type eq "nmos"} {
        set pmos_nets [list vdd]
        foreach name [dict get $columns pmos] {
            lappend pmos_nets {*}[lrange [nets $name] 0 2]
        }
        set pmos_nets [lsort -unique $pmos_nets]
        set x [expr {[lindex [dict get $ring bbox] 0] - 1000 - $wire / 2 - ([llength $pmos_nets] - 1) * $pitch}]
        foreach net $pmos_nets {
            dict set bus [line pmos $net] $x
            incr x $pitch
        }
        set right [expr {[dict get $bus [line pmos [lindex $pmos_nets 0]]] - $wire / 2 - 1000 - 2 * 340 - 1000}]
    }
}

set columns_x0 [tcl::mathfunc::min {*}[lmap {type ring} $rings {lindex [dict get $ring bbox] 0}]]
set columns_y0 [tcl::mathfunc::min {*}[lmap {type ring} $rings {lindex [dict get $ring bbox] 1}]]

# Draw a resistor with its left edge at x and its body's lower end at y
proc resistor {name nets x y} {
    set probe [mandrel::resistor -w [size $name w] -l [size $name l] -name $name -nets $nets -along y]
    lassign [dict get $probe bbox] bx0 by0 bx1 by1
    set at [list [mandrel::geom::um [expr {$x - $bx0}]] [mandrel::geom::um $y]]
    mandrel::resistor -w [size $name w] -l [size $name l] -name $name -nets $nets -along y -at $at
}

# Centre of a box
proc head {box} {
    lassign $box x0 y0 x1 y1
    list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]
}

# Net that two resistors share at their ends, or none
proc shared {name other} {
    foreach net [lrange [nets $name] 0 1] {
        if {$net in [lrange [nets $other] 0 1]} {
            return $net
        }
    }
    return ""
}

# Split a name into its stem and its last index, R1A into R1 and A, RA4
# into RA and 4
proc stem {name} {
    if {[regexp {^(.+?)([0-9]+|[A-Z])$} $name -> stem index]} {
        return [list $stem $index]
    }
    list $name ""
}

# Resistors as one array of upright strips left of the columns, their
# lower ends level. A string is the strips named alike but for their
# last index that join end to end, in the order of the index; its strips
# stand side by side, its joints alternately at the top and the bottom.
# The strings stand in the netlist's order, but the two strings of the
# bandgap core mirror each other about their middle, so that XRAk and
# XRCk stand at equal distance from it.
set matched {RA RC}

# Group the strips by stem, then split a stem where two strips in turn
# share no end
set stems [dict create]
foreach name $resistors {
    lassign [stem $name] base index
    dict lappend stems $base [list $index $name]
}
set strings {}
dict for {base members} $stems {
    set string {}
    foreach member [lsort -dictionary -index 0 $members] {
        set name [lindex $member 1]
        if {[llength $string] > 0 && [shared [lindex $string end] $name] eq ""} {
            lappend strings $string
            set string {}
        }
        lappend string $name
    }
    lappend strings $string
}

# Draw the first matched string from its last strip, the second right
# after it
set heads [lmap string $strings {lindex [stem [lindex $string 0]] 0}]
set places [lmap base $matched {lsearch -exact $heads $base}]
if {-1 in $places} {
    error "bias: the netlist has no strings [join $matched { and }] to match, only [join $heads {, }]"
}
lassign $places first second
set pair [list [lreverse [lindex $strings $first]] [lindex $strings $second]]
foreach place [lsort -integer -decreasing $places] {
    set strings [lreplace $strings $place $place]
}
set strings [linsert $strings [expr {min($first, $second)}] {*}$pair]
puts "bias: strings [join [lmap string $strings {join $string -}] {, }]"

# Draw the strips from x left, their lower ends at strips_y. Returns the
# strips, the Metal1 joints and the routes to the bus lines, each route
# as its x, its end (0 lower, 1 upper), its net and the end's box.
proc strips {left} {
    set placed {}
    set x $left
    foreach string $::strings {
        set count [llength $string]
        for {set i 0} {$i < $count} {incr i} {
            set name [lindex $string $i]
            lassign [nets $name] lower upper body
            # Take the joint with the next strip to the top from an even
            # place, to the bottom from an odd one
            if {$i + 1 < $count} {
                set joint [shared $name [lindex $string [expr {$i + 1}]]]
                set top [expr {$i % 2 == 0}]
            } elseif {$i > 0} {
                set joint [shared $name [lindex $string [expr {$i - 1}]]]
                set top [expr {$i % 2 == 1}]
            } else {
                set joint $upper
                set top 1
            }
            set other [expr {$joint eq $lower ? $upper : $lower}]
            set ends [expr {$top ? [list $other $joint] : [list $joint $other]}]
            set strip [resistor $name [concat $ends $body] $x $::strips_y]
            lappend placed [list $name $ends $strip]
            set x [expr {[lindex [dict get $strip bbox] 2] + $::resistor_space}]
        }
    }

    # Join neighbours of a string at their shared end, and route every
    # other end, and a joint that another device uses, to its bus line
    set joints {}
    set routes {}
    set first 0
    foreach string $::strings {
        set last [expr {$first + [llength $string] - 1}]
        for {set index $first} {$index <= $last} {incr index} {
            lassign [lindex $placed $index] name ends strip
            foreach end {0 1} {
                set net [lindex $ends $end]
                set box [lindex [dict get $strip ends] $end]
                set partner ""
                foreach other [list [expr {$index - 1}] [expr {$index + 1}]] {
                    if {$other >= $first && $other <= $last && [lindex $placed $other 1 $end] eq $net} {
                        set partner $other
                    }
                }
                if {$partner eq "" || ($partner > $index && [llength [dict get $::users $net]] > 2)} {
                    lappend routes [list [lindex [head $box] 0] $end $net $box]
                }
                if {$partner ne "" && $partner > $index} {
                    set far [lindex [dict get [lindex $placed $partner 2] ends] $end]
                    lappend joints [list metal1 {*}[mandrel::geom::bbox [list [list metal1 {*}$box] [list metal1 {*}$far]]]]
                }
            }
        }
        set first [expr {$last + 1}]
    }
    set routes [lsort -integer -index 0 [lsort -integer -index 1 $routes]]
    list [lmap item $placed {lindex $item 2}] $joints $routes
}

# Tracks of the routes under the strips, the leftmost lowest, so that no
# track crosses a route further right; a route from an upper end runs
# down on Metal2 over its own strip, one from a lower end on Metal1
set strips_y $columns_y0
proc resistor_array {left} {
    lassign [strips $left] placed joints routes
    set tracks {}
    set high [expr {$::strips_y - 1500 - 1000}]
    set count [llength $routes]
    set index 0
    foreach route $routes {
        lappend tracks [expr {$high - ($count - 1 - $index) * $::pitch}]
        incr index
    }
    set shapes $joints
    foreach strip $placed {
        lappend shapes {*}[dict get $strip shapes]
    }
    set low [expr {[lindex $tracks 0] - $::wire}]
    lassign [mandrel::geom::bbox $shapes] x0 y0 x1 y1
    set ring [mandrel::ring -kind sub -around [list $x0 $low $x1 $y1] -gap $::resistor_gap -net vss]
    list $placed $joints $routes $tracks $ring
}

# Draw it once to find the ring's width, then against the columns
lassign [resistor_array 0] placed joints routes tracks rring
set array_x [expr {$columns_x0 - $group_gap - [lindex [dict get $rring bbox] 2]}]
lassign [resistor_array $array_x] placed joints routes tracks rring

# The pnpMPA devices below the mirror, right of its spines, under the
# Metal4 tracks that tie the pmos lines to the main ones. NBL.c keeps
# their nBuLay clear of the nBuLay that the mirror's wide NWell gets.
set pmos_ties [llength $pmos_nets]
set tracks4_top [expr {$my0 - 3000}]
set tracks4_count [expr {$pmos_ties + 3 * [llength $pnps]}]
set pnp_top [expr {min($tracks4_top - $tracks4_count * $pitch - $group_gap, $my0 - [mandrel::kit::nm NBL.c])}]
set pnp_x [expr {[tcl::mathfunc::max {*}[lmap {net box} $spines {lindex $box 2}]] + $group_gap}]
set bipolars [dict create]
foreach name $pnps {
    lassign [nets $name] collector base emitter
    set params [dict get $instances X$name params]
    set area [expr {[mandrel::netlist::value [dict get $params a]] * 1e12}]
    set perimeter [expr {[mandrel::netlist::value [dict get $params p]] * 1e6}]
    set probe [mandrel::pnp -a $area -p $perimeter -name $name -nets [list $collector $base $emitter]]
    lassign [dict get $probe bbox] bx0 by0 bx1 by1
    set at [list [mandrel::geom::um [expr {$pnp_x - $bx0}]] [mandrel::geom::um [expr {$pnp_top - $by1}]]]
    set pnp [mandrel::pnp -a $area -p $perimeter -name $name -nets [list $collector $base $emitter] -at $at]
    dict set bipolars $name $pnp
    set pnp_x [expr {[lindex [dict get $pnp bbox] 2] + $group_gap}]
}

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
dict for {name item} $drawn {
    mandrel::paint [dict get [lindex $item 1] shapes]
}
dict for {name pnp} $bipolars {
    mandrel::paint [dict get $pnp shapes]
}
set hints [dict create]
foreach resistor $placed {
    mandrel::paint [dict get $resistor shapes]
    dict for {layer boxes} [dict get $resistor hints] {
        dict lappend hints $layer {*}$boxes
    }
}
mandrel::paint $joints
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
dict for {name item} $drawn {
    lassign $item type device
    lassign [nets $name] drain gate source
    strap [dict get $device drain] [line $type $drain]
    strap [lindex [dict get $device gates] 0] [line $type $gate]
    strap [dict get $device source] [line $type $source]
}

# Join each ring to its supply at its lower right corner
foreach {line ring} [list vss [dict get $rings nmos] [line pmos vdd] [dict get $rings pmos] vss $rring] {
    lassign [dict get $ring outer] ox0 oy0 ox1 oy1
    lassign [dict get $ring inner] ix0 iy0 ix1 iy1
    set xv [expr {($ix1 + $ox1) / 2}]
    set yv [expr {($oy0 + $iy0) / 2}]
    mandrel::paint [list [box_at via1 $xv $yv [expr {$tile / 2}]]]
    to_bus [expr {$xv - $tile / 2 - $tile_end}] $yv $line
}

# Resistor ends down to their tracks and along them to the bus lines
foreach route $routes y $tracks {
    lassign $route x end net box
    lassign [head $box] xh yh
    if {$end == 0} {
        mandrel::paint [list [list metal1 [expr {$x - $wire / 2}] [expr {$y - $wire / 2}] [expr {$x + $wire / 2}] $yh] \
            [box_at via1 $x $y [expr {$tile / 2}]]]
    } else {
        mandrel::paint [concat [stack $xh $yh 1 2] \
            [list [list metal2 [expr {$x - $wire / 2}] [expr {$y - $wire / 2}] [expr {$x + $wire / 2}] [expr {$yh + $tile / 2 + $tile_end}]]]]
    }
    to_bus [expr {$x - $tile / 2 - $tile_end}] $y $net
}

# Metal4 from a point at height y to the bus line of net, with a Via3
# at each end; the point stands right or left of the line
proc tie4 {x y net} {
    set xb [dict get $::bus $net]
    set reach [expr {$::tile / 2 + $::tile_end}]
    mandrel::paint [list [list metal4 [expr {min($x, $xb) - $reach}] [expr {$y - $::wire / 2}] [expr {max($x, $xb) + $reach}] [expr {$y + $::wire / 2}]] \
        [box_at via3 $x $y [expr {$::tile / 2}]] [box_at via3 $xb $y [expr {$::tile / 2}]]]
    reach $net $y
}

# Tie each line of the pmos column to the main line of its net
set track4 $tracks4_top
foreach net $pmos_nets {
    set from [line pmos $net]
    tie4 [dict get $bus $from] $track4 $net
    reach $from $track4
    set track4 [expr {$track4 - $pitch}]
}

# Raise each terminal of a pnp on Metal3 to a Metal4 track of its own:
# the emitter from its middle, the base and the collector from the top
# sides of their rings, one pitch either side
dict for {name pnp} $bipolars {
    lassign [nets $name] collector base emitter
    lassign [head [dict get $pnp emitter]] xe ye
    set points [list $emitter $xe $ye]
    foreach {part net shift} [list base $base -1 collector $collector 1] {
        lassign [dict get $pnp $part outer] ox0 oy0 ox1 oy1
        lassign [dict get $pnp $part inner] ix0 iy0 ix1 iy1
        lappend points $net [expr {$xe + $shift * $pitch}] [expr {($iy1 + $oy1) / 2}]
    }
    foreach {net x y} $points {
        set riser [list metal3 [expr {$x - $wire / 2}] [expr {$y - $tile / 2 - $tile_end}] [expr {$x + $wire / 2}] [expr {$track4 + $tile / 2 + $tile_end}]]
        mandrel::paint [concat [stack $x $y 1 3] [list $riser]]
        tie4 $x $track4 $net
        set track4 [expr {$track4 - $pitch}]
    }
}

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

# Outputs below the mirror, each port that a mirror unit drives
set outputs [lmap port [dict get $netlist ports] {
    expr {$port in [dict values [dict get $array drains]] && $port ne "vdd" ? $port : [continue]}
}]
foreach net $outputs {
    lassign [dict get $spines $net] x0 y0 x1 y1
    set line [list metal3 $x0 [expr {$my0 - 2000}] $x1 $y0]
    mandrel::paint [list $line]
    dict set pins $net $line
}

# Ports, as the schematic orders them
foreach port [dict get $netlist ports] {
    mandrel::pin $port [dict get $pins $port]
}
gds write [file join $out bias.gds]
puts "bias: wrote bias.gds"
