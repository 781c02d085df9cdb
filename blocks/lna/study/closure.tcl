# LNA closure study: one variant of the sizes file through the schematic
# and a band deck at the three corners
#
#   tclsh blocks/lna/study/closure.tcl ?-set {NAME VALUE ...}? ?-k K? ?-sizes FILE?
#       ?-work FOLDER? ?-table 1? ?-corners {typical slow_hot fast_cold}?
#       ?-crossings 1?
#
# -set replaces entries of the sizes file (a device's whole dict, or a
# value); -k replaces the coupling card's k, signed as drawn. The variant
# is written into the work folder and drawn by blocks/lna/schematic.tcl,
# and xschem writes its netlist. NF and NFmin are referred to a 290 K
# source, as the noise bench takes them. -crossings 1 runs the crossings
# below in place of the specification's corners.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
source [file join $root sizing library.tcl]
source [file join $here band.tcl]
set options [::bsnim::script_options closure.tcl [dict create \
    -set {} -k "" -sizes [file join $root blocks lna sizes.tcl] \
    -work [file join $root build lna_closure] -table 0 \
    -corners {typical slow_hot fast_cold} -crossings 0] $argv]

# Crossings outside the specification's corners: the transistors cold at
# ss and hot at ff (and ss hot at the low supply), the transistors against
# the other corner of the resistors and capacitors, and the coils on the
# high sheet when cold and the low sheet when hot. coils names the model:
# inductor2.lib takes the sheet from the temperature.
set crossings {
    ss_cold        ss -40 1.2  wcs wcs inductor2.lib
    ss_hot_1v08    ss  85 1.08 wcs wcs inductor2.lib
    ff_hot_1v08    ff  85 1.08 bcs bcs inductor2.lib
    ss_bcs_hot     ss  85 1.2  bcs bcs inductor2_low.lib
    ff_wcs_cold    ff -40 1.2  wcs wcs inductor2_high.lib
    slow_hot_low   ss  85 1.2  wcs wcs inductor2_low.lib
    fast_cold_high ff -40 1.2  bcs bcs inductor2_high.lib
}
set work [file normalize [dict get $options -work]]
file delete -force $work
file mkdir $work

# Write the variant's sizes file
proc variant {path overrides target} {
    set sizes [dict create]
    source $path
    set lines [list "# Variant of [file tail $path] for blocks/lna/study/closure.tcl"]
    dict for {name value} $sizes {
        if {[dict exists $overrides $name]} {
            set value [dict get $overrides $name]
        }
        lappend lines [list dict set sizes $name $value]
    }
    dict for {name value} $overrides {
        if {![dict exists $sizes $name]} {
            error "closure: the sizes file has no entry $name"
        }
    }
    set channel [open $target w]
    puts $channel [join $lines \n]
    close $channel
}
variant [dict get $options -sizes] [dict get $options -set] [file join $work sizes.tcl]

# Draw it and have xschem write its netlist
set tclsh [info nameofexecutable]
if {[catch {exec $tclsh [file join $root blocks lna schematic.tcl] $work [file join $work sizes.tcl]} message]} {
    puts stderr "closure: the schematic failed: $message"
    exit 1
}
if {[catch {exec bash [file join $root blocks netlist.sh] [file join $work lna.sch] $work} message]} {
    puts stderr "closure: the netlist failed: $message"
    exit 1
}
set card [file join $work coupling.spice]
if {[dict get $options -k] ne ""} {
    set channel [open $card r]
    set text [read $channel]
    close $channel
    regsub -line {^(K\S+\s+\S+\s+\S+)\s+\S+$} $text "\\1 [dict get $options -k]" text
    set channel [open $card w]
    puts -nonewline $channel $text
    close $channel
}
set channel [open $card r]
regexp -line {^K\S+\s+\S+\s+\S+\s+(\S+)$} [read $channel] -> k
close $channel

# Start the corners side by side, one thread each
set limits [file join $root signoff lna.limits.toml]
set pdk_root [::bsnim::spice::pdk_root]
set points {}
if {[dict get $options -crossings]} {
    foreach {name process temp vdd res cap coils} $crossings {
        lappend points [dict create name $name process $process temp $temp vdd $vdd res $res cap $cap coils $coils]
    }
} else {
    foreach corner [::bsnim::spice::corners $limits] {
        if {[dict get $corner name] in [dict get $options -corners]} {
            lappend points [dict merge $corner {coils inductor2.lib}]
        }
    }
}
set runs {}
foreach corner $points {
    set name [dict get $corner name]
    set folder [file join $work $name]
    file mkdir $folder
    file copy -force [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit] $folder

    # Skip Newton's first pass from zero (noopiter), which stalls in the
    # bias block's Banba core at some points
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join [list "* closure study at $name" \
        [::bsnim::spice::corner_text $corner {}] \
        ".include [file join $root models [dict get $corner coils]]" \
        ".include [file join $work lna.spice]" \
        ".include $card" \
        ".option noopiter"] \n]
    set deck [open [file join $here closure.sp] r]
    puts $channel [join [lrange [split [read $deck] \n] 1 end] \n]
    close $deck
    close $channel
    set command [format {cd %s && PDK_ROOT=%s PDK=ihp-sg13g2 OMP_NUM_THREADS=1 exec ngspice -b deck.sp > run.out 2> run.err} \
        $folder $pdk_root]
    lappend runs [list $corner $folder [open [list | bash -c $command] r]]
}

# Collect each corner's worst figures over the band
set status 0
puts [format "closure: k %s" $k]
puts [format "%-14s %7s %7s %7s %7s %7s %7s %7s %7s %7s %7s %7s" corner s11 f_s11 s21 nf f_nf gap idd stage1 mu f_mu mu_1g]
foreach run $runs {
    lassign $run corner folder pipe
    catch {close $pipe}
    set name [dict get $corner name]
    set output [::bsnim::spice::printed $folder]
    if {![regexp -line {^deck complete$} $output]} {
        puts "closure: $name stopped before its end, see $folder/run.out"
        set status 1
        continue
    }
    set scale [expr {([dict get $corner temp] + 273.15) / 290.0}]
    set worst [::closure::band [::bsnim::spice::table [file join $folder band.txt]] [dict get $corner temp]]
    set table {}
    foreach row [dict get $worst rows] {
        lappend table [format "  %5.2f GHz  S11 %6.2f  S21 %6.2f  S22 %6.2f  NF %5.2f  NFmin %5.2f  Zin %6.1f%+6.1fj  Zopt %6.1f%+6.1fj  Rn %5.1f" \
            [expr {[dict get $row frequency] / 1e9}] [dict get $row s11_db] [dict get $row s21_db] [dict get $row s22_db] \
            [dict get $row nf] [dict get $row nfmin] \
            [dict get $row zin_re] [dict get $row zin_im] [dict get $row zopt_re] [dict get $row zopt_im] \
            [expr {[dict get $row rn_ohm] * $scale}]]
    }
    puts [format "%-14s %7.2f %7.2f %7.2f %7.2f %7.2f %7.2f %7.2f %7.2f %7.3f %7.2f %7.3f" $name \
        [lindex [dict get $worst s11] 0] [expr {[lindex [dict get $worst s11] 1] / 1e9}] \
        [lindex [dict get $worst s21] 0] [lindex [dict get $worst nf] 0] \
        [expr {[lindex [dict get $worst nf] 1] / 1e9}] [lindex [dict get $worst gap] 0] \
        [::bsnim::spice::scalar $output idd_ma] [::bsnim::spice::scalar $output stage1_ma] \
        [::bsnim::spice::scalar $output mu_min] [::bsnim::spice::scalar $output mu_ghz] \
        [::bsnim::spice::scalar $output mu_high]]
    if {[dict get $options -table]} {
        foreach line $table {
            if {[dict get $options -table] == 1 || [lsearch $table $line] % 3 == 0} {
                puts $line
            }
        }
    }
}
exit $status
