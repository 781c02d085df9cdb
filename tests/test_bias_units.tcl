# Every MOS of the bias netlist drawn by the library's generator

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib check.tcl]
source [file join $root mandrel netlist.tcl]
set work [file join $root build tests bias_units]
file delete -force $work
file mkdir $work
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set rc [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Collect each geometry of the bias cell's kit MOS instances, in um
proc geometries {path} {
    set cells [mandrel::netlist::read $path]
    if {![dict exists $cells bias]} {
        error "no subcircuit bias in $path"
    }
    set found [dict create]
    dict for {name instance} [dict get $cells bias instances] {
        if {![regexp {^sg13_lv_(nmos|pmos)$} [dict get $instance model] -> type]} {
            continue
        }
        set params [dict get $instance params]
        foreach key {w l m} {
            if {![dict exists $params $key]} {
                error "$name has no $key"
            }
        }
        set w [expr {[mandrel::netlist::value [dict get $params w]] * 1e6}]
        set l [expr {[mandrel::netlist::value [dict get $params l]] * 1e6}]
        dict set found [list $type [format %g $w] [format %g $l] [expr {round([mandrel::netlist::value [dict get $params m]])}]] 1
    }
    return [dict keys $found]
}

# Draw each geometry in a cell of its own; the script prints one line each
proc draw {tag list} {
    global work rc root
    set script [file join $work $tag.tcl]
    set channel [open $script w]
    puts $channel "lappend auto_path [list $root]\npackage require mandrel\nmandrel::kit::use ihp-sg13g2"
    set index 0
    foreach geometry $list {
        lassign $geometry type w l nf
        incr index
        puts $channel "load unit$index"
        puts $channel "if {\[catch {mandrel::mos -type $type -w $w -l $l -nf $nf} message\]} {puts \"UNIT [list $geometry] FAIL \$message\"} else {puts \"UNIT [list $geometry] OK\"}"
    }
    puts $channel "quit -noprompt"
    close $channel
    set log [file join $work $tag.log]
    catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null >& $log}
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set verdicts [dict create]
    foreach line [split $text \n] {
        if {[regexp {^UNIT \{(.*)\} (OK|FAIL)(.*)$} $line -> geometry verdict detail]} {
            dict set verdicts $geometry [list $verdict [string trim $detail]]
        }
    }
    return $verdicts
}

# Every geometry of the committed netlist is drawn
set netlist [file join $root blocks bias bias.spice]
if {![expect_value netlist_read [list geometries $netlist] list]} {
    finish
    exit
}
puts "bias netlist: [llength $list] geometries"
set verdicts [draw netlist $list]
foreach geometry $list {
    set name "drawn_[join $geometry _]"
    if {![dict exists $verdicts $geometry]} {
        report $name 0 "Magic printed no verdict"
    } else {
        lassign [dict get $verdicts $geometry] verdict detail
        report $name [expr {$verdict eq "OK"}] $detail
    }
}

# A finger under the strapped minimum width must be refused
set verdicts [draw narrow [list {pmos 0.5 10 1}]]
report narrow_refused [expr {[dict exists $verdicts {pmos 0.5 10 1}] && [lindex [dict get $verdicts {pmos 0.5 10 1}] 0] eq "FAIL"}] \
    "verdict [expr {[dict exists $verdicts {pmos 0.5 10 1}] ? [dict get $verdicts {pmos 0.5 10 1}] : {none}}]"

# A missing or garbled netlist fails
expect_error netlist_missing "no netlist at *" [list geometries [file join $work none.spice]]
set garbled [file join $work garbled.spice]
set channel [open $garbled w]
puts $channel ".subckt bias d g s b\nXM1 d g s b sg13_lv_nmos w=1u l=x ng=1 m=1\n.ends"
close $channel
expect_error netlist_garbled "not a SPICE number*" [list geometries $garbled]

finish
