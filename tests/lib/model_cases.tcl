# Broken model libraries

# Lay out a copy of the kit's ngspice set-up under root, with links to
# every model file but the low-voltage MOS parameters, which are left out
# (missing) or copied only up to the RSHG line of the nmos RF card, as a
# file cut short (garbled)
proc write_model_case {pdk_root kit root what} {
    set source [file join $pdk_root $kit libs.tech ngspice]
    set target [file join $root $kit libs.tech ngspice]
    file delete -force $root
    file mkdir [file join $target models]
    file copy [file join $source .spiceinit] $target
    file link -symbolic [file join $target osdi] [file join $source osdi]
    foreach path [glob -directory [file join $source models] *] {
        if {[file tail $path] ne "sg13g2_moslv_parm.lib"} {
            file link -symbolic [file join $target models [file tail $path]] $path
        }
    }

    switch -- $what {
        missing {}
        garbled {
            set channel [open [file join $source models sg13g2_moslv_parm.lib] r]
            set text [read $channel]
            close $channel
            set card [string first ".model sg13g2_lv_nmos_psp_rf" $text]
            set at [string first "rshg " $text $card]
            if {$card < 0 || $at < 0} {
                error "write_model_case: RSHG of the nmos RF card not found"
            }
            set text [string range $text 0 [expr {$at - 1}]]
            set channel [open [file join $target models sg13g2_moslv_parm.lib] w]
            puts -nonewline $channel $text
            close $channel
        }
        default {
            error "write_model_case: unknown case '$what'"
        }
    }
    return $root
}
