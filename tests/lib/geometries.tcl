# Geometry lists

# Read a list of MOS geometries: type, finger width in um, finger count and
# gate ends on each line. Anything unreadable, and an empty list, fail.
proc read_geometries {path} {
    if {![file isfile $path]} {
        error "read_geometries: $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set geometries {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields type wf nf ends
        if {[llength $fields] != 4 || $type ni {nmos pmos} || ![string is double -strict $wf] || !($wf > 0)
                || ![string is integer -strict $nf] || $nf < 1 || $ends ni {one both}} {
            error "read_geometries: unreadable line $number of $path: '$line'"
        }
        lappend geometries [dict create type $type wf $wf nf $nf ends $ends]
    }
    if {[llength $geometries] == 0} {
        error "read_geometries: no geometry in $path"
    }
    return $geometries
}
