# mandrel::pnp: arguments, the drawn device and the kit's LVS deck

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib check.tcl]
lappend auto_path $root
package require mandrel
mandrel::kit::use ihp-sg13g2
set work [file join $root build tests pnp]
file delete -force $work
file mkdir $work

# Arguments, each just past its limit
puts "arguments"
expect_error width_under "*emitter -w 0.295 um is under the 0.300 um that holds one contact*" {mandrel::pnp -w 0.295 -l 1}
expect_error length_under "*emitter -l 0.295 um is under the 0.300 um*" {mandrel::pnp -w 1 -l 0.295}
expect_error width_off_grid "*-w 1.002 um is off*" {mandrel::pnp -w 1.002 -l 1}
expect_error no_rectangle "*no rectangle has area 2.26 um2 and perimeter 6 um*" {mandrel::pnp -a 2.26 -p 6}
expect_error area_negative "*-a must be a positive number*" {mandrel::pnp -a -2 -p 6}
expect_error both_forms "*not both*" {mandrel::pnp -w 1 -l 2 -a 2 -p 6}
expect_error neither_form "*not neither*" {mandrel::pnp -name Q3}
expect_error length_missing "*-l is required with -w*" {mandrel::pnp -w 1}
expect_error nets_short "*-nets must name collector, base and emitter*" {mandrel::pnp -w 1 -l 1 -nets {C B}}
report side_at_minimum [expr {![catch {mandrel::pnp -w 0.3 -l 0.3}]}] "an emitter of 0.3 by 0.3 um is refused"

proc boxes {shapes layer} {
    lmap shape [lsearch -all -inline -index 0 $shapes $layer] {lrange $shape 1 end}
}

# Sides from area and perimeter, the longer one as width
puts "drawn device"
set q [mandrel::pnp -a 2 -p 6 -name Q7 -nets {vss vss e}]
set shapes [dict get $q shapes]
report sides [expr {[dict get $q w] == 2000 && [dict get $q l] == 1000}] "[dict get $q w] by [dict get $q l] nm"
report instance [expr {[dict get $q instance] eq "XQ7 vss vss e pnpMPA a=2p p=6u"}] [dict get $q instance]
report square_sides [expr {[dict get [mandrel::pnp -a 16 -p 16] w] == 4000}] "a=16p p=16u gives [dict get [mandrel::pnp -a 16 -p 16] w] nm"

# Emitter contacts in the array space of Cnt.b1, inside Cnt.c of Activ
set emitter [lindex [boxes $shapes diff.pmos] 0]
set contacts [boxes $shapes dcont.pmos]
set inside 1
foreach box $contacts {
    lassign $box x0 y0 x1 y1
    if {$x0 < 70 || $y0 < 70 || $x1 > 1930 || $y1 > 930 || $x1 - $x0 != 160} {
        set inside 0
    }
}
set xs [lsort -integer -unique [lmap box $contacts {lindex $box 0}]]
set steps [lsort -unique [lmap a [lrange $xs 0 end-1] b [lrange $xs 1 end] {expr {$b - $a}}]]
report emitter_box [expr {$emitter eq {0 0 2000 1000}}] $emitter
report emitter_contacts [expr {$inside && [llength $contacts] == 10 && [lindex $steps 0] >= 360}] "[llength $contacts] contacts, steps $steps"

# Base ring around the emitter, all of it over the nBuLay that Magic
# draws pnp.buried inside the well; collector ring NW.f outside the well
lassign [dict get $q base inner] bx0 by0 bx1 by1
lassign [dict get $q base outer] ox0 oy0 ox1 oy1
lassign [dict get $q well] wx0 wy0 wx1 wy1
lassign [dict get $q collector inner] cx0 cy0 cx1 cy1
report base_gap [expr {-$bx0 >= 210 && -$by0 >= 210 && $bx1 - 2000 >= 210}] [dict get $q base inner]
report base_in_nbulay [expr {$ox0 - $wx0 >= 260 && $wy1 - $oy1 >= 260}] "ring [dict get $q base outer] in well [dict get $q well]"
report collector_gap [expr {$wx0 - $cx0 >= 240 && $cy1 - $wy1 >= 240}] "well [dict get $q well] in ring [dict get $q collector inner]"
report well_type [expr {[llength [boxes $shapes well.pnp]] == 1 && [llength [boxes $shapes nwell]] == 0}] "[llength [boxes $shapes well.pnp]] pnp wells"

# Placed at -at: every box of the device moves by the offset
set moved [mandrel::pnp -a 2 -p 6 -name Q7 -nets {vss vss e} -at {5 -3}]
set expected [lmap shape $shapes {list [lindex $shape 0] {*}[mandrel::geom::move_box [lrange $shape 1 end] 5000 -3000]}]
report placed_shapes [expr {[dict get $moved shapes] eq $expected}] "[lrange [dict get $moved shapes] 0 1]"
report placed_parts [expr {[dict get $moved emitter] eq [mandrel::geom::move_box [dict get $q emitter] 5000 -3000] \
    && [dict get $moved collector pin] eq [list [lindex [dict get $q collector pin] 0] \
        {*}[mandrel::geom::move_box [lrange [dict get $q collector pin] 1 end] 5000 -3000]] \
    && [dict get $moved base outer] eq [mandrel::geom::move_box [dict get $q base outer] 5000 -3000]}] \
    "emitter [dict get $moved emitter], base [dict get $moved base outer]"

# Draw two devices in Magic and extract them with the kit's LVS deck,
# which must find each as a pnpMPA of its emitter area
puts "kit's LVS deck"
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set rc [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set deck [file join $pdk ihp-sg13g2 libs.tech klayout tech lvs sg13g2.lvs]
set script [file join $work draw.tcl]
set channel [open $script w]
puts $channel [string map [list @ROOT@ $root @GDS@ [file join $work pair.gds]] {
lappend auto_path @ROOT@
package require mandrel
mandrel::kit::use ihp-sg13g2
if {[catch {
    cellname create pair
    load pair
    select top cell
    foreach {name area perimeter x emitter} {Q1 2 6 0 a Q2 16 16 10 q} {
        set q [mandrel::pnp -a $area -p $perimeter -name $name -nets [list vss vss $emitter] -at [list $x 0]]
        mandrel::paint [dict get $q shapes]
        mandrel::pin $emitter [list metal1 {*}[dict get $q emitter]]
        mandrel::pin vss [dict get $q collector pin]
    }
    gds write @GDS@
} message]} {
    puts "draw failed: $message"
}
quit -noprompt
}]
close $channel
set drawn [expr {![catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null >& [file join $work draw.log]}]}]
set gds [file join $work pair.gds]
report drawn [expr {$drawn && [file exists $gds]}] "Magic wrote no GDS: see [file join $work draw.log]"
set extracted [file join $work pair.cir]
set status [catch {exec klayout -b -r $deck -rd input=$gds -rd topcell=pair -rd run_mode=flat \
    -rd target_netlist=$extracted -rd report=[file join $work pair.lvsdb] >& [file join $work deck.log]}]
set text [expr {[file exists $extracted] ? [read_text $extracted] : ""}]
set found [regexp -all -line {^Q\S* .* pnpMPA A=} $text]
report deck_finds_two [expr {$found == 2}] "the deck found $found pnpMPA: see [file join $work deck.log]"
# Each base ring is a net of its own, since nothing here joins it to vss
set small [regexp -line {^Q\S* vss (\S+) a pnpMPA A=2p P=6u} $text -> base_small]
set large [regexp -line {^Q\S* vss (\S+) q pnpMPA A=16p P=16u} $text -> base_large]
report deck_area_small [expr {$small && $base_small ne "vss"}] $text
report deck_area_large [expr {$large && $base_large ne "vss" && $base_large ne $base_small}] $text

finish
