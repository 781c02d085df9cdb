# MIM capacitance: ngspice on the committed schematics against the generator and hand values

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib check.tcl]
source [file join $here lib agreement.tcl]
lappend auto_path [file join $root mandrel]
package require mandrel
mandrel::kit::use ihp-sg13g2
source [file join $root sizing equations.tcl]
source [file join $root sizing spice.tcl]
source [file join $root primitives cells.tcl]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

set started [clock milliseconds]
set frequency 1e6
set tolerance 0.05
set hand_tolerance 1e-6

# Run folder of this worker
set base [file join $root build tests mim_sim [pid]]
file delete -force $base
file mkdir $base

# Hand values from the kit's cmim_core card at the typical corner, CJ =
# 1.5e-15 F/um2 and CJSW = 40e-18 F/um, with w and l in um:
#   one 7 x 7 um unit:   1.5e-15 x 49 + 2 x 40e-18 x (7 + 7)     = 73.5 + 1.12 fF  = 74.62 fF
#   mim_1:               1 x 74.62 fF                              = 74.62 fF
#   mim_4:               4 x 74.62 fF                              = 298.48 fF
#   mim_16:              16 x 74.62 fF                             = 1193.92 fF
#   one 1.2 x 1.2 um unit: 1.5e-15 x 1.44 + 2 x 40e-18 x (1.2 + 1.2) = 2.16 + 0.192 fF = 2.352 fF
# The perimeter term is 1.5% of a 7 um unit and 8.2% of a 1.2 um unit.
set hand {mim_1 74.62e-15 mim_4 298.48e-15 mim_16 1193.92e-15 small 2.352e-15}
set small {-w 1.2 -l 1.2}

# Deck that drives PLUS with 1 V at one frequency, MINUS grounded, and
# prints C = Im(I) / (2 pi f V) with I the current into PLUS
proc deck {schematic cell} {
    join [list "* $cell at $::frequency Hz, typical MIM corner, 27 C" \
        ".lib cornerCAP.lib cap_typ" \
        ".include \"$schematic\"" \
        ".temp 27" \
        "V1 plus 0 dc 0 ac 1" \
        "X1 plus 0 $cell" \
        ".control" \
        "set num_threads=1" \
        "set numdgt=12" \
        [format "ac lin 1 %.12g %.12g" $::frequency $::frequency] \
        [format "let c_plus = imag(-i(v1)) / (2 * pi * %.12g * real(v(plus)))" $::frequency] \
        "print c_plus" \
        ".endc" \
        ".end"] \n
}

# Run one deck in a folder of its own and return the capacitance in F
proc simulate {tag schematic cell} {
    set folder [file join $::base $tag]
    file mkdir $folder
    set program [auto_execok ngspice]
    if {$program eq ""} {
        error "ngspice: program not found"
    }
    set channel [open [file join $folder deck.cir] w]
    puts $channel [deck $schematic $cell]
    close $channel
    set output [::bsnim::spice::execute $folder deck.cir $program $::pdk_root ihp-sg13g2 "$tag deck"]
    set c [::bsnim::spice::scalar $output c_plus]
    if {$c <= 0} {
        error "$tag deck: capacitance $c F is not positive"
    }
    return $c
}

# Agreement with the simulation and with the hand value, the test's
# acceptance of a generator figure
proc accepted {value simulated hand} {
    expr {[agrees $value $simulated $::tolerance] && [near $value $hand $::hand_tolerance]}
}

proc fF {value} {
    format %.4f [expr {$value * 1e15}]
}

# Generator, committed schematic and simulation of each sample
set generator [dict create]
set simulated [dict create]
foreach {cell size} $mim_samples {
    set cap [mandrel::mim -w [dict get $size w] -l [dict get $size l] -nx [dict get $size nx] -ny [dict get $size ny]]
    dict set generator $cell [dict get $cap c]
    set schematic [file join $root primitives $cell.spice]
    set channel [open $schematic r]
    set text [read $channel]
    close $channel
    report schematic_$cell [regexp -line "^[string map {. \\.} [dict get $cap instance]]\$" $text] \
        "the committed $cell.spice does not hold '[dict get $cap instance]'"

    if {[catch {simulate $cell $schematic $cell} c]} {
        report simulated_$cell 0 $c
        continue
    }
    dict set simulated $cell $c
    set value [dict get $cap c]
    set paper [dict get $hand $cell]
    puts [format "%s: generator %s fF, ngspice %s fF (%+.2e), hand %s fF (%+.2e)" $cell [fF $value] [fF $c] \
        [deviation $value $c] [fF $paper] [expr {($value - $paper) / $paper}]]
    report simulated_$cell [agrees $value $c $tolerance] "generator [fF $value] fF against ngspice [fF $c] fF"
    report hand_$cell [near $value $paper $hand_tolerance] "generator [fF $value] fF against hand [fF $paper] fF"
    report model_$cell [agrees $c $paper $tolerance] "ngspice [fF $c] fF against hand [fF $paper] fF"
}

# A small unit, where the perimeter term is large enough to see
set cap [mandrel::mim {*}$small]
set schematic [file join $base small.spice]
set channel [open $schematic w]
puts $channel [join [list ".subckt small PLUS MINUS" [dict get $cap instance] ".ends small"] \n]
close $channel
if {[catch {simulate small $schematic small} c]} {
    report simulated_small 0 $c
} else {
    dict set simulated small $c
    dict set generator small [dict get $cap c]
    set paper [dict get $hand small]
    puts [format "small (1.2 x 1.2 um): generator %s fF, ngspice %s fF (%+.2e), hand %s fF" \
        [fF [dict get $cap c]] [fF $c] [deviation [dict get $cap c] $c] [fF $paper]]
    report simulated_small [agrees [dict get $cap c] $c $tolerance] "generator [fF [dict get $cap c]] fF against ngspice [fF $c] fF"
    report hand_small [near [dict get $cap c] $paper $hand_tolerance] "generator [fF [dict get $cap c]] fF against hand [fF $paper] fF"
}

# Copy of the project without its build, with a planted fault, and the
# generator's figure from the copy
proc planted {fault arguments} {
    set copy [file join $::base copy_$fault]
    file delete -force $copy
    file mkdir $copy
    foreach entry [glob -nocomplain -tails -directory $::root *] {
        if {$entry ne "build"} {
            file copy [file join $::root $entry] $copy
        }
    }
    if {$fault ne "clean"} {
        set patch [file join $::here faults $fault.patch]
        if {[catch {exec patch -p1 -d $copy -i $patch} message]} {
            error "$fault.patch does not apply: $message"
        }
    }
    set output [exec [info nameofexecutable] [file join $copy tests lib mim_value.tcl] {*}$arguments]
    if {![regexp {^c (\S+)$} $output -> value]} {
        error "no capacitance from the copy with $fault: '$output'"
    }
    ::bsnim::number $value "capacitance from the copy with $fault"
}

# Each planted fault must fail the acceptance of mim_4, or of the small
# unit for the missing perimeter term; a copy that cannot be built or run
# is no catch
set mim_4 {-w 7 -l 7 -nx 2 -ny 2}
set faulted [dict create]
foreach {fault cell arguments caught} [list \
        clean mim_4 $mim_4 0 \
        mim_doubled mim_4 $mim_4 1 \
        mim_one_unit mim_4 $mim_4 1 \
        mim_area_only mim_4 $mim_4 1 \
        mim_area_only small $small 1] {
    set tag ${fault}_$cell
    if {![dict exists $simulated $cell]} {
        report planted_$tag 0 "no simulation of $cell"
        continue
    }
    if {[catch {planted $fault $arguments} value]} {
        report planted_$tag 0 $value
        continue
    }
    dict set faulted $tag $value
    set c [dict get $simulated $cell]
    set paper [dict get $hand $cell]
    set by_simulation [expr {![agrees $value $c $tolerance]}]
    set by_hand [expr {![near $value $paper $hand_tolerance]}]
    puts [format "%s on %s: generator %s fF, %+.2f%% from ngspice (%s), %+.2e from hand (%s)" $fault $cell [fF $value] \
        [expr {100 * [deviation $value $c]}] [expr {$by_simulation ? "caught" : "within 5%"}] \
        [expr {($value - $paper) / $paper}] [expr {$by_hand ? "caught" : "within 1e-6"}]]
    if {$caught} {
        report planted_$tag [expr {![accepted $value $c $paper]}] "the generator's [fF $value] fF with $fault was accepted"
    } else {
        report planted_$tag [accepted $value $c $paper] "the clean copy's [fF $value] fF was not accepted"
    }
}

# The perimeter term left out is caught by the simulation alone on the
# small unit, not on the 7 um unit, where it is 1.5%
if {[dict exists $faulted mim_area_only_small]} {
    set value [dict get $faulted mim_area_only_small]
    report area_only_small_by_simulation [expr {![agrees $value [dict get $simulated small] $tolerance]}] \
        "area term alone [fF $value] fF agreed with ngspice [fF [dict get $simulated small]] fF"
} else {
    report area_only_small_by_simulation 0 "no figure from the copy with mim_area_only"
}

# Limits: a case just inside each passes, a case just past each fails
report within_5_high [agrees 1.0499 1.0 $tolerance] "1.0499 against 1"
report within_5_low [agrees 0.9501 1.0 $tolerance] "0.9501 against 1"
report past_5_high [expr {![agrees 1.0501 1.0 $tolerance]}] "1.0501 against 1 agreed"
report past_5_low [expr {![agrees 0.9499 1.0 $tolerance]}] "0.9499 against 1 agreed"
report within_hand [near 1.0000009 1.0 $hand_tolerance] "1.0000009 against 1"
report past_hand_high [expr {![near 1.0000011 1.0 $hand_tolerance]}] "1.0000011 against 1 agreed"
report past_hand_low [expr {![near 0.9999989 1.0 $hand_tolerance]}] "0.9999989 against 1 agreed"

# Missing or garbled output, and a missing schematic, fail
expect_error output_missing "*no value for c_plus*" {::bsnim::spice::scalar "No. of Data Rows : 1\n" c_plus}
expect_error output_garbled "*not a number*" {::bsnim::spice::scalar "c_plus = nan\n" c_plus}
expect_error output_garbled_text "*not a number*" {::bsnim::spice::scalar "c_plus = 2.98e-13x\n" c_plus}
expect_error schematic_missing "*ngspice*" [list simulate missing [file join $base none.spice] mim_4]
expect_error agreement_garbled "*not a number*" {agrees {} 1.0 0.05}

puts [format "run time %.2f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
finish
