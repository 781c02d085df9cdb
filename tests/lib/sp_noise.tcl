# Noise parameters from ngspice's .sp analysis

if {[info commands ::bsnim::spice::execute] eq ""} {
    source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] sizing library.tcl]
}

namespace eval ::sp_noise {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Noise parameters of the cell lna in netlist, with 50 ohm ports on in and
# out, run in folder. corner is a dict with process, temp, res, cap and
# vdd, or the name of a corner of the LNA's limits file. Returns one dict
# per frequency with frequency, nfmin_db and rn_ohm for a source at 290 K,
# and ropt and xopt in ohm.
proc sp_noise {netlist corner frequencies folder {kit ihp-sg13g2}} {
    if {![file isfile $netlist]} {
        error "sp_noise: no netlist $netlist"
    }
    if {[llength $frequencies] == 0} {
        error "sp_noise: no frequencies"
    }
    foreach frequency $frequencies {
        ::bsnim::number $frequency "sp_noise: frequency"
        if {$frequency <= 0} {
            error "sp_noise: frequency $frequency is not positive"
        }
    }

    # Take a named corner from the limits file
    if {[llength $corner] == 1} {
        set limits [file join $::sp_noise::root signoff lna.limits.toml]
        set found ""
        foreach entry [::bsnim::spice::corners $limits] {
            if {[dict get $entry name] eq $corner} {
                set found $entry
            }
        }
        if {$found eq ""} {
            error "sp_noise: no corner '$corner' in $limits"
        }
        set corner $found
    }
    foreach key {process temp res cap vdd} {
        if {![dict exists $corner $key]} {
            error "sp_noise: the corner has no $key"
        }
    }
    dict set corner name [expr {[dict exists $corner name] ? [dict get $corner name] : "given"}]

    # Write the deck, one .sp run per frequency
    set lines [list "* .sp noise parameters of [file tail $netlist]" \
        [::bsnim::spice::corner_text $corner {}] \
        ".include [file normalize $netlist]" \
        "Vdd vdd 0 {vdd}" \
        "Xdut vdd 0 in out lna" \
        "Vp1 in 0 dc 0 ac 1 portnum 1 z0 50" \
        "Vp2 out 0 dc 0 ac 0 portnum 2 z0 50" \
        ".control" \
        "set num_threads=1" \
        "set numdgt=12" \
        "set wr_singlescale" \
        "set wr_vecnames"]
    set index 0
    foreach frequency $frequencies {
        incr index
        lappend lines "sp lin 1 $frequency $frequency 1" \
            "let nfmin_db = real(NFmin)" \
            "let rn_ohm = real(Rn)" \
            "let zopt = 50 * (1 + SOpt) / (1 - SOpt)" \
            "let ropt = real(zopt)" \
            "let xopt = imag(zopt)" \
            "wrdata sp_$index.txt nfmin_db rn_ohm ropt xopt"
    }
    lappend lines "echo \"deck complete\"" ".endc" ".end"
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $lines \n]
    close $channel

    # Run it
    set output [::bsnim::spice::execute $folder deck.sp [auto_execok ngspice] \
        [::bsnim::spice::pdk_root] $kit "sp_noise"]
    if {![regexp -line {^deck complete$} $output]} {
        error "sp_noise: the deck stopped before its end, see $folder/run.out"
    }

    # Refer Fmin - 1 and Rn to a 290 K source. ngspice gives both for a
    # source at the circuit's temperature.
    set scale [expr {([dict get $corner temp] + 273.15) / 290.0}]
    set results {}
    set index 0
    foreach frequency $frequencies {
        incr index
        set row [lindex [::bsnim::spice::table [file join $folder sp_$index.txt]] 0]
        set fmin [expr {1 + (pow(10, [dict get $row nfmin_db] / 10.0) - 1) * $scale}]
        lappend results [dict create frequency $frequency \
            nfmin_db [expr {10 * log10($fmin)}] \
            rn_ohm [expr {[dict get $row rn_ohm] * $scale}] \
            ropt [dict get $row ropt] xopt [dict get $row xopt]]
    }
    return $results
}
