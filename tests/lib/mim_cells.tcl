# MIM arrays for the generator's test, drawn by Magic

# Run in Magic; the output folder comes from the environment, since Magic
# takes further arguments as cells to load
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root mandrel]
package require mandrel
mandrel::kit::use ihp-sg13g2
set out $env(MIM_OUT)

# Cell name and generator options
set cells {
    square {-w 7 -l 7 -nx 2 -ny 2}
    smallest {-w 1.14 -l 1.145}
    oblong {-w 7 -l 5 -nx 3 -ny 2 -at {1.005 2.5}}
}

if {[catch {
    file mkdir $out
    foreach {cell options} $cells {
        puts "mim_cells: drawing $cell"
        cellname create $cell
        load $cell
        select top cell
        set cap [mandrel::mim {*}$options]
        mandrel::paint [dict get $cap shapes]
        mandrel::pin PLUS [list topmetal1 {*}[dict get $cap top_edge]]
        mandrel::pin MINUS [list metal5 {*}[dict get $cap bottom_edge]]
        gds write [file join $out $cell.gds]
    }
} message]} {
    puts stderr "mim_cells: $message"
    exit 1
}
quit -noprompt
