# mandrel::mim: arguments, drawn shapes, Magic's cuts and the capacitance

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib check.tcl]
lappend auto_path [file join $root mandrel]
package require mandrel
set work [file join $root build tests mim [pid]]
file delete -force $work
file mkdir $work

# An unknown kit leaves none loaded, and the generator then fails
expect_error kit_nokit "*unknown kit 'nokit'*" {mandrel::kit::use nokit}
expect_error mim_without_kit "*no kit loaded*" {mandrel::mim -w 7 -l 7}
mandrel::kit::use ihp-sg13g2

# The table holds the MIM rules of the layout rules, 6.11 MIM
set typed {MIM.a 1.14 MIM.b 0.6 MIM.c 0.6 MIM.d 0.36 MIM.f 1.3 MIM.g 5625 vmim.border 0.36 vmim.size 0.42}
foreach {key value} $typed {
    set table [mandrel::kit::rule $key]
    report table_$key [expr {$table == $value}] "table $table, typed $value"
}
report table_source [string match "SG13G2 Layout Rules*6.11 MIM" [mandrel::kit::source rule MIM.c]] [mandrel::kit::source rule MIM.c]
report table_device [expr {[mandrel::kit::device cmim] eq "cap_cmim"}] [mandrel::kit::device cmim]

# Widths at and past MIM.a (1.14 um)
expect_error w_under_minimum "*-w 1.135 um is under the kit's minimum MIM width 1.140 um (MIM.a)*" {mandrel::mim -w 1.135 -l 7}
expect_error l_under_minimum "*-l 1.1 um is under the kit's minimum MIM width 1.140 um (MIM.a)*" {mandrel::mim -w 7 -l 1.1}
if {[expect_value w_at_minimum {mandrel::mim -w 1.14 -l 7} narrow]} {
    report w_at_minimum 1 ""
}

# Areas at and past MIM.f (1.3 um2) and MIM.g (5625 um2)
expect_error area_under_minimum "*-w 1.14 um by -l 1.14 um is 1.2996 um2, under the kit's minimum MIM area 1.3 um2 (MIM.f)*" \
    {mandrel::mim -w 1.14 -l 1.14}
if {[expect_value area_just_inside_minimum {mandrel::mim -w 1.14 -l 1.145} smallest]} {
    report area_just_inside_minimum 1 ""
}
expect_error area_over_maximum "*-w 75 um by -l 75.005 um is 5625.38 um2, over the kit's maximum MIM area 5625 um2 per device (MIM.g)*" \
    {mandrel::mim -w 75 -l 75.005}
expect_error area_over_maximum_long "*-w 150 um by -l 37.6 um is 5640 um2, over*(MIM.g)*" {mandrel::mim -w 150 -l 37.6}
if {[expect_value area_at_maximum {mandrel::mim -w 75 -l 75} largest]} {
    report area_at_maximum 1 ""
}

# Off the 5 nm grid, off the 1 nm grid, and not a number
expect_error w_off_grid "*-w 7.002 um is off the kit's 0.005 um drawing grid*" {mandrel::mim -w 7.002 -l 7}
expect_error l_off_grid "*-l 7.0025 um is off the 1 nm grid*" {mandrel::mim -w 7 -l 7.0025}
expect_error w_not_number "*-w must be a number, got 'seven'*" {mandrel::mim -w seven -l 7}
expect_error l_empty "*-l must be a number, got ''*" {mandrel::mim -w 7 -l {}}
expect_error w_missing "*-w is required*" {mandrel::mim -l 7}

# Counts
expect_error nx_zero "*-nx must be a whole number of units of at least 1, got '0'*" {mandrel::mim -w 7 -l 7 -nx 0}
expect_error ny_negative "*-ny must be a whole number of units of at least 1, got '-1'*" {mandrel::mim -w 7 -l 7 -ny -1}
expect_error nx_fraction "*-nx must be a whole number*got '2.5'*" {mandrel::mim -w 7 -l 7 -nx 2.5}
expect_error ny_word "*-ny must be a whole number*got 'two'*" {mandrel::mim -w 7 -l 7 -ny two}

# Nets, name, place and options
expect_error nets_one "*-nets must name the top plate and the bottom plate, got 'PLUS'*" {mandrel::mim -w 7 -l 7 -nets PLUS}
expect_error nets_three "*-nets must name the top plate and the bottom plate*" {mandrel::mim -w 7 -l 7 -nets {A B C}}
expect_error nets_not_plain "*-nets must hold plain net names, got '1N'*" {mandrel::mim -w 7 -l 7 -nets {PLUS 1N}}
expect_error nets_same "*-nets names the same net 'VSS' for both plates*" {mandrel::mim -w 7 -l 7 -nets {VSS VSS}}
expect_error name_not_plain "*-name must be a plain name, got 'C 1'*" {mandrel::mim -w 7 -l 7 -name {C 1}}
expect_error at_short "*-at must be an x y pair*" {mandrel::mim -w 7 -l 7 -at 0}
expect_error at_off_grid "*-at x 0.0025 um is off*" {mandrel::mim -w 7 -l 7 -at {0.0025 0}}
expect_error option_unknown "*unknown option -m*" {mandrel::mim -w 7 -l 7 -m 4}

# Boxes of one layer
proc boxes {shapes layer} {
    lmap shape [lsearch -all -inline -index 0 $shapes $layer] {lrange $shape 1 end}
}

# Least distance from the edges of box inner to those of box outer; negative
# when inner pokes out
proc enclosure {inner outer} {
    lassign $inner x0 y0 x1 y1
    lassign $outer ox0 oy0 ox1 oy1
    expr {min($x0 - $ox0, $y0 - $oy0, $ox1 - $x1, $oy1 - $y1)}
}

# Gap between two boxes that do not overlap, or -1 where they do
proc gap {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max($bx0 - $ax1, $ax0 - $bx1)}]
    set dy [expr {max($by0 - $ay1, $ay0 - $by1)}]
    if {$dx < 0 && $dy < 0} {
        return -1
    }
    expr {max($dx, $dy)}
}

# Shapes of a 3 by 2 array of 7 x 5 um units, placed off the origin
set at {1.005 2.5}
set m [mandrel::mim -w 7 -l 5 -nx 3 -ny 2 -at $at -name C2 -nets {TOP BOT}]
set shapes [dict get $m shapes]
set units [boxes $shapes mim]
set tiles [boxes $shapes vmim]
set m5 [boxes $shapes metal5]
set tm1 [boxes $shapes topmetal1]
report unit_count [expr {[llength $units] == 6 && [llength $tiles] == 6}] "[llength $units] units, [llength $tiles] Vmim tiles"
report unit_list [expr {$units eq [dict get $m units]}] "units key differs from the drawn MIM boxes"
report plate_count [expr {[llength $m5] == 1 && [llength $tm1] == 1}] "[llength $m5] Metal5 and [llength $tm1] TopMetal1 plates"
report plates_returned [expr {[lindex $m5 0] eq [dict get $m bottom] && [lindex $tm1 0] eq [dict get $m top]}] \
    "bottom [dict get $m bottom], top [dict get $m top]"

set sizes {}
foreach box $units {
    lassign $box x0 y0 x1 y1
    lappend sizes [expr {$x1 - $x0}]x[expr {$y1 - $y0}]
}
report unit_size [expr {[lsort -unique $sizes] eq "7000x5000"}] "unit sizes [lsort -unique $sizes]"

# Every MIM inside the Metal5 plate by MIM.c, and under the TopMetal1 plate
set c_rule [mandrel::kit::nm MIM.c]
set least [tcl::mathfunc::min {*}[lmap box $units {enclosure $box [lindex $m5 0]}]]
report metal5_encloses_mim [expr {$least >= $c_rule}] "least Metal5 enclosure $least nm, MIM.c $c_rule nm"
set least_top [tcl::mathfunc::min {*}[lmap box $units {enclosure $box [lindex $tm1 0]}]]
report topmetal1_covers_mim [expr {$least_top >= 0}] "least TopMetal1 enclosure $least_top nm"

# Vmim tiles inside their units, so that Magic's border keeps the cuts MIM.d inside
set d_rule [mandrel::kit::nm MIM.d]
set border [mandrel::kit::nm vmim.border]
set inside 1
foreach box $units tile $tiles {
    if {[enclosure $tile $box] + $border < $d_rule || [enclosure $tile $box] < 0} {
        set inside 0
    }
}
report vmim_inside_mim $inside "a Vmim tile lies closer than MIM.d less the cut border to its MIM edge"

# Units MIM.b apart, neighbours exactly so
set b_rule [mandrel::kit::nm MIM.b]
set gaps {}
for {set i 0} {$i < [llength $units]} {incr i} {
    for {set j [expr {$i + 1}]} {$j < [llength $units]} {incr j} {
        lappend gaps [gap [lindex $units $i] [lindex $units $j]]
    }
}
report units_apart [expr {[tcl::mathfunc::min {*}$gaps] == $b_rule}] "least gap [tcl::mathfunc::min {*}$gaps] nm, MIM.b $b_rule nm"

# Place, grid and instance line
lassign [dict get $m bbox] bx0 by0
report placed_at [expr {$bx0 == 1005 && $by0 == 2500}] "bbox starts at $bx0 $by0"
set off {}
foreach shape $shapes {
    foreach v [lrange $shape 1 end] {
        if {$v % 5 != 0} {
            lappend off $shape
        }
    }
}
report on_grid [expr {[llength $off] == 0}] "off-grid shapes: [lrange $off 0 3]"
report instance [expr {[dict get $m instance] eq "XC2 TOP BOT cap_cmim w=7u l=5u m=6"}] [dict get $m instance]
set default [mandrel::mim -w 7 -l 7]
report instance_top_first [expr {[dict get $default instance] eq "XC1 PLUS MINUS cap_cmim w=7u l=7u m=1"}] [dict get $default instance]

# Label strips lie on their plate and clear of every unit
set clear 1
foreach key {top_edge bottom_edge} {
    if {[enclosure [dict get $m $key] [dict get $m bottom]] < 0} {
        set clear 0
    }
    foreach box $units {
        if {[gap [dict get $m $key] $box] < 0} {
            set clear 0
        }
    }
}
report edges_clear $clear "top_edge [dict get $m top_edge], bottom_edge [dict get $m bottom_edge]"

# Capacitance by hand, from the kit's cmim_core card (CJ = 1.5e-15 F/um2,
# CJSW = 40e-18 F/um) with w and l in um:
#   7 x 7 um:  1.5e-15 x 49 + 2 x 40e-18 x 14 = 73.5 fF + 1.12 fF = 74.62 fF
#   7 x 5 um:  1.5e-15 x 35 + 2 x 40e-18 x 12 = 52.5 fF + 0.96 fF = 53.46 fF
#   3 x 2 units of 7 x 5 um: 6 x 53.46 fF = 320.76 fF
report c_unit_7x7 [near [dict get $default c] 74.62e-15 1e-9] "generator [dict get $default c] F, hand 74.62e-15 F"
report c_unit_7x5 [near [dict get $m c_unit] 53.46e-15 1e-9] "generator [dict get $m c_unit] F, hand 53.46e-15 F"
report c_area_term [near [dict get $m c_terms area] 52.5e-15 1e-9] "area term [dict get $m c_terms area] F, hand 52.5e-15 F"
report c_perimeter_term [near [dict get $m c_terms perimeter] 0.96e-15 1e-9] "perimeter term [dict get $m c_terms perimeter] F, hand 0.96e-15 F"
report c_array [near [dict get $m c] 320.76e-15 1e-9] "generator [dict get $m c] F, hand 320.76e-15 F"
set turned [mandrel::mim -w 5 -l 7 -nx 2 -ny 3]
report c_turned [near [dict get $turned c] 320.76e-15 1e-9] "5 x 7 um in 2 by 3: [dict get $turned c] F"
puts [format "  7 x 7 um unit %.4f fF, 7 x 5 um unit %.4f fF, 3 x 2 array %.4f fF" \
    [expr {[dict get $default c] * 1e15}] [expr {[dict get $m c_unit] * 1e15}] [expr {[dict get $m c] * 1e15}]]

# Magic's cuts: draw three arrays and read the GDS back with KLayout
set rc [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set env(MIM_OUT) [file join $work gds]
puts "drawing the test arrays in Magic"
set drawn [expr {![catch {exec magic -dnull -noconsole -rcfile $rc [file join $here lib mim_cells.tcl] < /dev/null >& [file join $work magic.log]}]}]
report magic_drawn $drawn "see [file join $work magic.log]"

# Rectangles of a KLayout listing by layer; any other polygon fails
proc read_boxes {path} {
    if {[catch {exec klayout -b -r [file join $::here lib read_gds.py] -rd input=$path 2>@1} output]} {
        error "KLayout could not read $path: $output"
    }
    set layers [dict create]
    foreach line [split $output \n] {
        if {![regexp {^polygon (\d+/\d+) (.*)$} $line -> layer points]} {
            continue
        }
        set xs [lsort -integer -unique [lmap {x y} $points {set x}]]
        set ys [lsort -integer -unique [lmap {x y} $points {set y}]]
        if {[llength $points] != 8 || [llength $xs] != 2 || [llength $ys] != 2} {
            error "$path: polygon on $layer is not a rectangle: $points"
        }
        dict lappend layers $layer [list [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]]
    }
    return $layers
}

# Cuts per unit by hand: n = floor((side - 2 x 0.36 + 0.84) / 1.26) along
# each side, for 0.42 um squares 0.84 um apart
#   7 um: floor(7.12 / 1.26) = 5, 5 um: floor(5.12 / 1.26) = 4,
#   1.14 and 1.145 um: 1
set expected {square {25 25 25 25} smallest {1} oblong {20 20 20 20 20 20}}
set options {square {-w 7 -l 7 -nx 2 -ny 2} smallest {-w 1.14 -l 1.145} oblong {-w 7 -l 5 -nx 3 -ny 2 -at {1.005 2.5}}}
set tv1_d [mandrel::kit::nm TV1.d]
set size [mandrel::kit::nm vmim.size]
foreach {cell counts} $expected {
    set path [file join $work gds $cell.gds]
    if {![file isfile $path] || [catch {read_boxes $path} layers]} {
        report gds_$cell 0 [expr {[file isfile $path] ? $layers : "no GDS $path"}]
        continue
    }
    foreach layer {36/0 129/0 67/0 126/0} {
        if {![dict exists $layers $layer]} {
            dict set layers $layer {}
        }
    }
    set mims [dict get $layers 36/0]
    set cuts [dict get $layers 129/0]
    set drawn_units [lsort [dict get [mandrel::mim {*}[dict get $options $cell]] units]]
    report gds_units_$cell [expr {[lsort $mims] eq $drawn_units}] "GDS MIM boxes [lsort $mims], generator $drawn_units"

    # Each cut a square of the cut size, MIM.d inside one MIM
    set found [lrepeat [llength $mims] 0]
    set bad {}
    foreach cut $cuts {
        lassign $cut x0 y0 x1 y1
        if {$x1 - $x0 != $size || $y1 - $y0 != $size} {
            lappend bad "cut $cut is not $size nm square"
        }
        set home -1
        set index 0
        foreach mim $mims {
            if {[enclosure $cut $mim] >= 0} {
                set home $index
            }
            incr index
        }
        if {$home < 0} {
            lappend bad "cut $cut lies in no MIM"
            continue
        }
        lset found $home [expr {[lindex $found $home] + 1}]
        set e [enclosure $cut [lindex $mims $home]]
        if {$e < $d_rule} {
            lappend bad "cut $cut is $e nm inside its MIM"
        }
        foreach plate [dict get $layers 126/0] {
            if {[enclosure $cut $plate] < $tv1_d} {
                lappend bad "cut $cut is [enclosure $cut $plate] nm inside TopMetal1"
            }
        }
    }
    report gds_cuts_inside_$cell [expr {[llength $cuts] > 0 && [llength $bad] == 0}] "[llength $cuts] cuts: [lrange $bad 0 2]"
    report gds_cut_count_$cell [expr {$found eq $counts}] "cuts per MIM $found, by hand $counts"

    # Metal5 under every MIM by MIM.c; the GDS writes Metal5 under the MIM
    set least {}
    foreach mim $mims {
        lappend least [tcl::mathfunc::max -1 {*}[lmap plate [dict get $layers 67/0] {enclosure $mim $plate}]]
    }
    report gds_metal5_$cell [expr {[llength $least] > 0 && [tcl::mathfunc::min {*}$least] >= $c_rule}] "Metal5 enclosure of each MIM: $least nm"
    puts "  $cell: [llength $mims] MIM, [llength $cuts] cuts, least cut enclosure [tcl::mathfunc::min {*}[lmap cut $cuts {
        tcl::mathfunc::max {*}[lmap mim $mims {enclosure $cut $mim}]}]] nm"
}


# Square plate of a capacitance: 5 pF at 1.5 fF/um^2 and 40 aF/um is
# 57.68 um a side, which gives 5 pF back through the area and perimeter
set side [mandrel::mim_side 5e-12]
set back [expr {1.5e-15 * $side ** 2 + 4 * 40e-18 * $side}]
report mim_side_5pF [expr {abs($side - 57.68) < 0.01 && abs($back / 5e-12 - 1) < 1e-9}] "side $side um, back $back F"
expect_error mim_side_zero_fails "*positive number*" {mandrel::mim_side 0}
expect_error mim_side_garbled_fails "*positive number, got '5p'*" {mandrel::mim_side 5p}

finish
