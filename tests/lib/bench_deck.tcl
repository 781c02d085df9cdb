# Bench decks written as signoff runs them

# Write folder/deck.sp: the header lines (title first: corner sections,
# parameters, cells), then the bench after its own title line. probes go
# before the bench's .endc; cut keeps the bench only up to its first line
# that matches.
proc bench_deck {folder bench_path header {probes {}} {cut ""}} {
    file mkdir $folder
    set channel [open $bench_path r]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    if {$cut ne ""} {
        set index [lsearch -regexp $lines $cut]
        if {$index < 0} {
            error "bench_deck: no line '$cut' in $bench_path"
        }
        set lines [lrange $lines 0 $index]
    }
    set deck $header
    foreach line $lines {
        if {[string trim $line] eq ".endc"} {
            lappend deck {*}$probes
        }
        lappend deck $line
    }
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $deck \n]
    close $channel
}

# Header lines of the typical corner as signoff writes them: the kit's
# corner sections and the temperature
proc typical_sections {} {
    set models [file join [::bsnim::spice::pdk_root] ihp-sg13g2 libs.tech ngspice models]
    list ".lib [file join $models cornerMOSlv.lib] mos_tt" \
        ".lib [file join $models cornerRES.lib] res_typ" \
        ".lib [file join $models cornerCAP.lib] cap_typ" \
        ".lib [file join $models cornerHBT.lib] hbt_typ" \
        ".temp 27"
}
