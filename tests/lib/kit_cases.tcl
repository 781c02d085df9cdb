# Broken kit tables

# Write each table of tests/cases/kits/broken_tables.txt into folder
proc write_broken_tables {table cases folder} {
    set channel [open $table r]
    set lines [split [read $channel] \n]
    close $channel
    set channel [open $cases r]
    set text [read $channel]
    close $channel

    file mkdir $folder
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        if {[catch {llength $line} count] || $count != 4} {
            error "write_broken_tables: unreadable case '$line' in $cases"
        }
        lassign $line name what original broken

        # Replace exactly one line of the table
        set index [lsearch -exact $lines $original]
        if {$index < 0 || [lsearch -exact -start [expr {$index + 1}] $lines $original] >= 0} {
            error "write_broken_tables: case $name does not find its line once in $table"
        }
        set changed [lreplace $lines $index $index {*}[expr {$broken eq "" ? {} : [list $broken]}]]
        set channel [open [file join $folder $name.tcl] w]
        puts $channel "# Written by tests/lib/kit_cases.tcl, deliberately broken: the kit table with $what"
        puts -nonewline $channel [join $changed \n]
        close $channel
    }
}
