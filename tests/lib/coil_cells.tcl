# Sample transformer for the extraction tests, clean or with its secondary opened

# Run in Magic; the output folder and the variant come from the
# environment, since Magic takes further arguments as cells to load
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root mandrel]
package require mandrel
mandrel::kit::use ihp-sg13g2
source [file join $root blocks lna sizes.tcl]
source [file join $root primitives coils.tcl]
set out $env(COIL_OUT)
set variant $env(COIL_VARIANT)

if {[catch {
    set sample [coil_sample transformer $sizes]

    # Open the secondary: cut its underpass by 2 um inside the LB pin, so
    # that the LB port no longer reaches the winding. The kit's deck merges
    # TopMetal1 and TopMetal2 into one core, in which the underpass joins
    # every turn it crosses; a cut between the turns (variant bridge, which
    # drops the first TopMetal1 bridge) leaves the coil whole to the deck.
    if {$variant in {cut bridge}} {
        set pair [dict get $sample pair]
        set secondary [dict get $pair secondary polygons]
        set bridges [lsearch -all -inline -index 0 $secondary topmetal1]
        set target [expr {$variant eq "cut" ? [lindex $bridges end] : [lindex $bridges 0]}]
        set index [lsearch -exact [dict get $pair polygons] $target]
        if {$index < 0} {
            error "no TopMetal1 shape of the secondary among the transformer's shapes"
        }
        set kept {}
        if {$variant eq "cut"} {
            lassign [lrange [dict get $pair secondary pins LB] 1 end] px0 py0 px1 py1
            set ys [lmap {x y} [lindex $target 1] {set y}]
            set y0 [tcl::mathfunc::min {*}$ys]
            set y1 [tcl::mathfunc::max {*}$ys]
            set middle [expr {($py0 + $py1) / 2}]
            set kept [list [list topmetal1 [mandrel::coil::Box $px0 $y0 $px1 [expr {$middle - 1000}]]] \
                [list topmetal1 [mandrel::coil::Box $px0 [expr {$middle + 1000}] $px1 $y1]]]
        }
        dict set pair polygons [lreplace [dict get $pair polygons] $index $index {*}$kept]
        dict set sample pair $pair
    } elseif {$variant ne "clean"} {
        error "variant must be clean, cut or bridge, got '$variant'"
    }
    gds readonly true
    draw_coil_cell transformer $sample $out
} message]} {
    puts stderr "coil_cells: $message"
    exit 1
}
quit -noprompt
