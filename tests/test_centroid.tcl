# mandrel::centroid: arguments, unit order, centroid bound and layout

set here [file dirname [file normalize [info script]]]
source [file join $here lib check.tcl]
lappend auto_path [file dirname $here]
package require mandrel
mandrel::kit::use ihp-sg13g2

# Build a call from a base that one case changes
set base {-type nmos -w 4 -l 1 -rows {{D A B B A D} {D B A A B D}}
    -devices {A {drain DA gate GA source S} B {drain DB gate GB source S}} -bulk VSS}
proc call {args} {
    set options $::base
    foreach {key value} $args {
        dict set options $key $value
    }
    return [list mandrel::centroid {*}$options]
}

# Arguments
puts "Arguments"
expect_error type_bad "*-type must be nmos or pmos, got 'jfet'*" [call -type jfet]
expect_error ring_bad "*-ring must be sub or well, got 'deep'*" [call -ring deep]
expect_error ring_well_nmos "*nmos array takes a sub ring*" [call -ring well]
expect_error bulk_bad "*-bulk must be a plain net name, got 'V SS'*" [call -bulk {V SS}]
expect_error bulk_missing "*-bulk is required*" [list mandrel::centroid -type nmos -w 4 -l 1 \
    -rows {{D A D}} -devices {A {drain D1 gate G source S}}]
expect_error at_bad "*-at must be an x y pair*" [call -at {1 2 3}]
expect_error at_off_grid "*-at x 0.0012 um is off*" [call -at {0.0012 0}]
expect_error width_text "*-w must be a number, got 'wide'*" [call -w wide]
expect_error length_under "*-l 0.1 um is under the kit's minimum*" [call -l 0.1]
expect_error fingers_zero "*-nf must be a whole number of fingers*" [call -nf 0]

# Devices
puts "Devices"
expect_error devices_odd "*-devices must map each device*" [call -devices {A {drain DA gate GA source S} B}]
expect_error devices_empty "*-devices must map each device*" [call -devices {}]
expect_error device_lower "*device 'a' must be named by one capital letter*" \
    [call -rows {{D a D}} -devices {a {drain DA gate GA source S}}]
expect_error device_named_dummy "*device 'D' must be named by one capital letter other than D*" \
    [call -rows {{D A D}} -devices {D {drain DA gate GA source S}}]
expect_error device_no_source "*device A must give exactly its drain, gate and source nets*" \
    [call -rows {{D A D}} -devices {A {drain DA gate GA}}]
expect_error device_extra_key "*device A must give exactly its drain, gate and source nets*" \
    [call -rows {{D A D}} -devices {A {drain DA gate GA source S bulk B}}]
expect_error device_net_bad "*device A: gate net must be a plain net name, got 'G+'*" \
    [call -rows {{D A D}} -devices {A {drain DA gate G+ source S}}]

# Unit order
puts "Unit order"
expect_error rows_empty "*-rows holds no row*" [call -rows {}]
expect_error rows_unequal "*row 2 has 5 units and row 1 has 6*" [call -rows {{D A B B A D} {D B A B D}}]
expect_error row_short "*row 1 has 2 units*" [call -rows {{D D}} -devices {A {drain DA gate GA source S}}]
expect_error unit_unknown "*row 2 holds unit 'C', which names no device*" [call -rows {{D A B B A D} {D B A C B D}}]
expect_error dummy_left_missing "*row 2 has device B at its left end, where a dummy D must stand*" \
    [call -rows {{D A B B A D} {B D A A B D}}]
expect_error dummy_right_missing "*row 1 has device A at its right end, where a dummy D must stand*" \
    [call -rows {{D A B B D A} {D B A A B D}}]
expect_error device_no_unit_a "*device A has no unit in -rows*" [call -rows {{D B B B B D}}]
expect_error device_no_unit_b "*device B has no unit in -rows*" [call -rows {{D A A A A D}}]

# Centroid bound: half a unit pitch passes, the next step past it fails,
# with either device off and the other within, along and across the rows
puts "Centroid bound"
proc offsets_are {result expected} {
    foreach {device pair} $expected {
        foreach value [dict get $result offsets $device] want $pair {
            if {abs($value - $want) > 1e-9} {
                return 0
            }
        }
    }
    return 1
}
unset -nocomplain result
expect_value centroid_half_along [call -rows {{D A A B B A D}}] result
if {[info exists result]} {
    report centroid_half_along_offsets [offsets_are $result {A {-0.333333333333 0} B {0.5 0}}] [dict get $result offsets]
}
expect_error centroid_past_along_a "*device A is not common-centroid: its units' centre lies -0.667 unit pitches along the rows*" \
    [call -rows {{D A A B A D D}}]
expect_error centroid_past_along_b "*device B is not common-centroid: its units' centre lies -0.667 unit pitches along the rows*" \
    [call -rows {{D B B A B D D}}]
unset -nocomplain result
expect_value centroid_half_across [call -rows {{D A D} {D B D}}] result
if {[info exists result]} {
    report centroid_half_across_offsets [offsets_are $result {A {0 0.5} B {0 -0.5}}] [dict get $result offsets]
}
expect_error centroid_past_across_a "*device A is not common-centroid: its units' centre lies 0.667 unit pitches across the rows*" \
    [call -rows {{D A A D} {D A B D} {D B D D}}]
expect_error centroid_past_across_b "*device B is not common-centroid: its units' centre lies -0.667 unit pitches across the rows*" \
    [call -rows {{D A D D} {D B A D} {D B B D}}]

# Unit sizes that the routing cannot take
puts "Unit sizes"
expect_error unit_narrow "*too narrow for its three risers*" [call -l 0.13]
expect_error unit_low "*strap of a unit is * um high, under the 0.290 um that a Via2 needs*" [call -w 1.0]

# A 1:4 mirror and what it returns
puts "Mirror"
set mirror [mandrel::centroid -type nmos -w 8 -l 4 -rows {{D B B A B B D} {D B B A B B D}} \
    -devices {A {drain G gate G source VSS} B {drain DB gate G source VSS}} -bulk VSS -name M]
report mirror_order [expr {[dict get $mirror order] eq {{D B B A B B D} {D B B A B B D}}}] [dict get $mirror order]
report mirror_units [expr {[dict get $mirror units] eq {A 2 B 8} && [dict get $mirror dummies] == 4}] \
    "[dict get $mirror units], [dict get $mirror dummies] dummies"
set lines [dict get $mirror lines]
report mirror_lines [expr {[llength $lines] == 14 && [lindex $lines 3] eq "XMA1 G G VSS VSS sg13_lv_nmos w=8u l=4u ng=1 m=1"
    && [lindex $lines 0] eq "XMD1 VSS VSS VSS VSS sg13_lv_nmos w=8u l=4u ng=1 m=1"
    && [lindex $lines 13] eq "XMD4 VSS VSS VSS VSS sg13_lv_nmos w=8u l=4u ng=1 m=1"}] [join $lines " | "]
set counts [dict create]
foreach line $lines {
    dict incr counts [lindex $line 1]/[lindex $line 2]
}
report mirror_line_nets [expr {$counts eq {VSS/VSS 4 DB/G 8 G/G 2}}] $counts
report mirror_pins [expr {[lsort [dict keys [dict get $mirror pins]]] eq {DB G VSS}
    && [lindex [dict get $mirror pins] 1 0] eq "metal3" && [lindex [dict get $mirror pins VSS] 0] eq "metal1"}] [dict get $mirror pins]

# One diffusion a unit, every one of them inside the ring
set shapes [dict get $mirror shapes]
set diffusion [lsearch -all -inline -index 0 $shapes diff.nmos]
report mirror_diffusion_count [expr {[llength $diffusion] == 14}] "[llength $diffusion] diffusion boxes"
set taps [lsearch -all -inline -index 0 $shapes tap.sub]
lassign [mandrel::geom::bbox $taps] rx0 ry0 rx1 ry1
set inside 1
foreach shape [concat $diffusion [lsearch -all -inline -index 0 $shapes metal4]] {
    lassign $shape layer x0 y0 x1 y1
    if {$x0 <= $rx0 || $y0 <= $ry0 || $x1 >= $rx1 || $y1 >= $ry1} {
        set inside 0
    }
}
report mirror_inside_ring [expr {$inside && [llength $taps] == 4}] "ring $rx0 $ry0 $rx1 $ry1"

# Columns of diffusion at one pitch, two rows of seven
set xs [lsort -integer -unique [lmap shape $diffusion {lindex $shape 1}]]
set ys [lsort -integer -unique [lmap shape $diffusion {lindex $shape 2}]]
set steps [lsort -unique [lmap a [lrange $xs 0 end-1] b [lrange $xs 1 end] {expr {$b - $a}}]]
report mirror_grid [expr {[llength $xs] == 7 && [llength $ys] == 2 && [llength $steps] == 1}] "columns $xs, rows $ys"

# Every shape on the 5 nm grid
set off_grid 0
foreach shape $shapes {
    foreach value [lrange $shape 1 4] {
        if {$value % 5 != 0} {
            incr off_grid
        }
    }
}
report mirror_on_grid [expr {$off_grid == 0}] "$off_grid coordinates off the grid"

# A pmos mirror in its well ring
set pmos [mandrel::centroid -type pmos -w 6 -l 3 -rows {{D A B C D} {D C B A D}} -bulk VDD \
    -devices {A {drain G gate G source VDD} B {drain DB gate G source VDD} C {drain DC gate G source VDD}}]
set wells [lsearch -all -inline -index 0 [dict get $pmos shapes] nwell]
report pmos_one_well [expr {[llength $wells] == 1 && [dict get $pmos ring_kind] eq "well"}] "[llength $wells] nwell boxes"
report pmos_units [expr {[dict get $pmos units] eq {A 2 B 2 C 2}}] [dict get $pmos units]

# Where each unit stands and the Metal3 spine of each net
puts "Places and spines"
set places [dict get $mirror places]
set matched 0
foreach place $places {
    lassign $place device r c box
    lassign $box x0 y0 x1 y1
    foreach shape $diffusion {
        lassign $shape layer dx0 dy0 dx1 dy1
        if {$device eq [lindex [dict get $mirror order] $r $c] && $dx0 >= $x0 && $dy0 >= $y0 && $dx1 <= $x1 && $dy1 <= $y1} {
            incr matched
            break
        }
    }
}
report places_units [expr {[llength $places] == 14 && $matched == 14}] "[llength $places] places, $matched holding their unit's diffusion"
set spines [dict get $mirror spines]
set on_pins 1
foreach net {G DB} {
    if {[lrange [dict get $mirror pins $net] 1 end] ne [dict get $spines $net]} {
        set on_pins 0
    }
}
report spines_nets [expr {[lsort [dict keys $spines]] eq {DB G VSS} && $on_pins}] $spines
set moved [mandrel::centroid -type nmos -w 8 -l 4 -rows {{D B B A B B D} {D B B A B B D}} \
    -devices {A {drain G gate G source VSS} B {drain DB gate G source VSS}} -bulk VSS -name M -at {10 -5}]
set shifted [expr {[lindex [dict get $moved places] 3 3 0] - [lindex $places 3 3 0] == 10000
    && [lindex [dict get $moved spines] 1 1] - [lindex $spines 1 1] == -5000}]
report places_spines_moved $shifted "[lindex [dict get $moved places] 3] [dict get $moved spines]"

# Tie strips: none unless asked, then one across each channel between
# rows, its tap clear of the ring's and its Metal1 run onto the ring
puts "Ties"
expect_error ties_bad "*-ties must be 0 or 1, got '2'*" [call -ties 2]
report ties_none [expr {[llength $taps] == 4}] "[llength $taps] tap boxes without -ties"
proc strips {result kind} {
    set taps [lsearch -all -inline -index 0 [dict get $result shapes] tap.$kind]
    return [lrange $taps 4 end]
}
set tied [mandrel::centroid -type nmos -w 8 -l 4 -rows {{D B B A B B D} {D B B A B B D} {D B B A B B D}} \
    -devices {A {drain G gate G source VSS} B {drain DB gate G source VSS}} -bulk VSS -name M -ties 1]
set tied_shapes [dict get $tied shapes]
set ring_taps [lrange [lsearch -all -inline -index 0 $tied_shapes tap.sub] 0 3]
lassign [mandrel::geom::bbox $ring_taps] rx0 ry0 rx1 ry1
set ring_width [expr {[lindex $ring_taps 0 4] - [lindex $ring_taps 0 2]}]
set ix0 [expr {$rx0 + $ring_width}]
set ix1 [expr {$rx1 - $ring_width}]
set rows_y [lsort -integer -unique [lmap shape [lsearch -all -inline -index 0 $tied_shapes diff.nmos] {lindex $shape 2}]]
set height [expr {[lindex [lsearch -inline -index 0 $tied_shapes diff.nmos] 4] - [lindex [lsearch -inline -index 0 $tied_shapes diff.nmos] 2]}]
set good 0
set strips [strips $tied sub]
foreach strip $strips {
    lassign $strip layer x0 y0 x1 y1
    set between 0
    foreach low [lrange $rows_y 0 end-1] high [lrange $rows_y 1 end] {
        if {$y0 >= $low + $height && $y1 <= $high} {
            set between 1
        }
    }
    set metal [lsearch -all -inline -exact -index 2 [lsearch -all -inline -index 0 $tied_shapes metal1] $y0]
    set onto [expr {[llength $metal] == 1 && [lindex $metal 0 1] <= $ix0 && [lindex $metal 0 3] >= $ix1}]
    set contacts [llength [lsearch -all -inline -exact -index 2 [lsearch -all -inline -index 0 $tied_shapes tapcont.sub] [expr {$y0 + 70}]]]
    if {$between && $onto && $x0 >= $ix0 + 500 && $x1 <= $ix1 - 500 && $contacts > 10} {
        incr good
    }
}
report ties_strips [expr {[llength $strips] == 2 && $good == 2}] "[llength $strips] strips, $good between the rows, clear of the ring, contacted and joined to it"
set pmos_tied [mandrel::centroid -type pmos -w 6 -l 3 -rows {{D A B C D} {D C B A D}} -bulk VDD -ties 1 \
    -devices {A {drain G gate G source VDD} B {drain DB gate G source VDD} C {drain DC gate G source VDD}}]
report ties_well [expr {[llength [strips $pmos_tied well]] == 1 && [llength [strips $pmos_tied sub]] == 0}] \
    "[llength [strips $pmos_tied well]] well strips"

# No kit loaded
catch {mandrel::kit::use nokit}
expect_error nokit "*no kit loaded*" [call]
mandrel::kit::use ihp-sg13g2

finish
