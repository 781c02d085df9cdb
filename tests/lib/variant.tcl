# Changed copies of a netlist

# Write folder/name.spice, the netlist at source with the first match of
# pattern replaced; a substitution that changes nothing fails
proc netlist_variant {source folder name pattern replacement} {
    set channel [open $source r]
    set text [read $channel]
    close $channel
    set changed [regsub -line -- $pattern $text $replacement copy]
    if {$changed == 0 || $copy eq $text} {
        error "variant $name: '$pattern' is not in the netlist"
    }
    set path [file join $folder $name.spice]
    set channel [open $path w]
    puts -nonewline $channel $copy
    close $channel
    return $path
}
