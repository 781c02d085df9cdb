# inductor2 library: ngspice against the coil model

set here [file dirname [file normalize [info script]]]
source [file join $here lib check.tcl]
set root [file dirname $here]
lappend auto_path [file join $root mandrel]
package require mandrel
mandrel::kit::use ihp-sg13g2
source [file join $root sizing equations.tcl]
source [file join $root sizing spice.tcl]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

set started [clock milliseconds]
set library [file join $root models inductor2.lib]
set high_library [file join $root models inductor2_high.lib]
set frequency 100e6
set temperatures {-40 27 85}
set tolerance 1e-3
set tc1 [mandrel::kit::card metal.tc1]

# Run folder of this worker
set base [file join $root build tests inductor_model [pid]]
file delete -force $base
file mkdir $base

# Length in nm as a SPICE value in um
proc um {nm} {
    format %.12gu [expr {$nm / 1000.0}]
}

# Vector name part of a temperature; ngspice takes no minus in a name
proc vector {temp} {
    string map {- m} $temp
}

# Deck that drives 1 A into LA, with LB and SUB grounded, and prints
# L and R at each temperature
proc deck {library parameters} {
    set lines [list "* inductor2 at $::frequency Hz" \
        ".include \"$library\"" \
        "I1 0 la dc 0 ac 1" \
        "X1 la 0 0 inductor2 $parameters" \
        ".control" \
        "set numdgt=12"]
    foreach temp $::temperatures {
        set name [vector $temp]
        lappend lines "option temp=$temp" \
            [format "ac lin 1 %.12g %.12g" $::frequency $::frequency] \
            [format "let l_%s = imag(v(la)) / (2 * pi * %.12g)" $name $::frequency] \
            "let r_$name = real(v(la))" \
            "print l_$name r_$name"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Run a deck in a folder of its own through the sizing's runner, one
# thread, and return what ngspice printed. A failed run or a printed error
# fails, and the message quotes the line that ngspice printed.
proc simulate {name library parameters} {
    set folder [file join $::base $name]
    file mkdir $folder
    set program [auto_execok ngspice]
    if {$program eq ""} {
        error "ngspice: program not found"
    }
    set channel [open [file join $folder deck.cir] w]
    puts -nonewline $channel [deck $library $parameters]
    close $channel

    set began [clock milliseconds]
    if {[catch {::bsnim::spice::execute $folder deck.cir $program $::pdk_root ihp-sg13g2 "inductor model"} output]} {
        set printed ""
        foreach file {run.out run.err} {
            set path [file join $folder $file]
            if {[file isfile $path]} {
                set channel [open $path r]
                regexp -line -nocase {^.*\m(error|fatal)\M.*$} [read $channel] printed
                close $channel
            }
            if {$printed ne ""} {
                break
            }
        }
        error "$output: '[string trim $printed]'"
    }
    puts [format "ran ngspice on %s in %.2f s" [file join $folder deck.cir] \
        [expr {([clock milliseconds] - $began) / 1000.0}]]
    return $output
}

# A value printed as 'name = value'
proc reading {output name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*\$" $output -> value]
            || ![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "no value for $name in the ngspice output"
    }
    return $value
}

proc within {measured expected} {
    near $measured $expected $::tolerance
}

# Print one comparison and report it
proc compare {case what measured expected unit scale} {
    set difference [expr {$measured / $expected - 1}]
    puts [format "%s: %s %.9g %s from ngspice, %.9g %s from the coil model, difference %+.2e" \
        $case $what [expr {$measured * $scale}] $unit [expr {$expected * $scale}] $unit $difference]
    report $case [within $measured $expected] "$what off by [format %+.2e $difference]"
}

# Compare L and R at each temperature: R is the typical-sheet value at
# 27 C times the factor of the library's sheet, which follows the
# temperature in inductor2.lib and is high in inductor2_high.lib
proc check_coil {tag library sheet parameters l r} {
    if {[catch {simulate $tag $library $parameters} output]} {
        foreach temp $::temperatures {
            report ${tag}_l_$temp 0 $output
            report ${tag}_r_$temp 0 $output
        }
        return
    }
    foreach temp $::temperatures {
        if {[catch {reading $output l_[vector $temp]} l_measured]} {
            report ${tag}_l_$temp 0 $l_measured
        } else {
            compare ${tag}_l_$temp "L at $temp C" $l_measured $l nH 1e9
        }
        if {[catch {reading $output r_[vector $temp]} r_measured]} {
            report ${tag}_r_$temp 0 $r_measured
        } else {
            compare ${tag}_r_$temp "R at $temp C" $r_measured [expr {$r * [mandrel::coil::factor $temp $sheet]}] ohm 1
        }
    }
}

# Spirals against the library
foreach {w s dout turns} {20 2 335.42 4 20 2 428.86 4 10 2 110 2} {
    set tag w${w}_s${s}_dout${dout}_n$turns
    if {[catch {mandrel::spiral -w $w -s $s -dout $dout -turns $turns} coil]} {
        foreach temp $temperatures {
            report ${tag}_l_$temp 0 "spiral not built: $coil"
            report ${tag}_r_$temp 0 "spiral not built: $coil"
        }
        continue
    }
    set parameters "w=[um [dict get $coil w]] s=[um [dict get $coil s]] d=[um [dict get $coil din]] nr_r=$turns"
    puts "$tag: $parameters"
    check_coil $tag $library corner $parameters [dict get $coil l] [dict get $coil r]
    check_coil ${tag}_high $high_library high $parameters [dict get $coil l] [dict get $coil r]
}

# The sheet factors themselves, against the process specification's
# TopMetal2 sheets of 7.5, 11 and 14.5 mohm/sq and tc1 = 3.53e-3 per kelvin
foreach {temp sheet hand} [list -40 corner [expr {7.5 / 11 * (1 - 3.53e-3 * 67)}] 27 corner 1.0 \
        85 corner [expr {14.5 / 11 * (1 + 3.53e-3 * 58)}] -40 high [expr {14.5 / 11 * (1 - 3.53e-3 * 67)}] \
        27 high [expr {14.5 / 11}] 85 high [expr {14.5 / 11 * (1 + 3.53e-3 * 58)}]] {
    set factor [mandrel::coil::factor $temp $sheet]
    puts [format "sheet %s at %d C: factor %.4f, hand %.4f" $sheet $temp $factor $hand]
    report factor_${sheet}_$temp [near $factor $hand 1e-9] "factor $factor, hand $hand"
}

# An instance without d takes the library's default of 100 um, as ngspice
# does for any subcircuit parameter left out. That coil is too small to
# draw, so the model is taken at the spirals' default frequency.
set default [dict create w 20000 s 2000 dout 272000 din 100000 turns 4 \
    frequency [dict get [mandrel::spiral -w 20 -s 2 -dout 335.42 -turns 4] frequency]]
set model [mandrel::coil::model $default]
puts "d_missing: w=20u s=2u nr_r=4 against the coil model at d 100u"
check_coil d_missing $library corner "w=20u s=2u nr_r=4" [dict get $model l] [dict get $model r]

# Rebuild the libraries and compare them byte for byte
set folder [file join $base rebuilt]
if {[catch {exec [info nameofexecutable] [file join $root models write.tcl] $folder} message]} {
    report library_rebuilt 0 "models/write.tcl failed: $message"
} else {
    foreach name {inductor2.lib inductor2_high.lib} {
        set texts {}
        foreach path [list [file join $root models $name] [file join $folder $name]] {
            set channel [open $path rb]
            lappend texts [read $channel]
            close $channel
        }
        lassign $texts committed fresh
        set detail "identical, [string length $fresh] bytes"
        if {$committed ne $fresh} {
            set detail "differs from models/$name"
            foreach old [split $committed \n] new [split $fresh \n] {
                if {$old ne $new} {
                    set detail "differs from models/$name: '$old' against '$new'"
                    break
                }
            }
        }
        puts "rebuilt $name: $detail"
        report rebuilt_$name [expr {$committed eq $fresh}] $detail
    }
}

# A missing or broken library fails the run
set parameters "w=20u s=2u d=163.42u nr_r=4"
expect_error library_missing "*ngspice failed*Could not find include file*" \
    [list simulate library_missing [file join $base none.lib] $parameters]
set channel [open $library r]
set half [lrange [split [read $channel] \n] 0 19]
close $channel
set broken [file join $base broken.lib]
set channel [open $broken w]
puts $channel [join $half \n]
close $channel
expect_error library_broken "*ngspice failed*.subckt ... .ends*" \
    [list simulate library_broken $broken $parameters]

# A missing or garbled value is no reading
expect_error output_missing "*no value for l_27*" {reading "r_27 = 6.6e+00\n" l_27}
expect_error output_garbled "*no value for l_27*" {reading "l_27 = nan\n" l_27}

# Readings just past and just inside the tolerance
report tolerance_past [expr {![within 1.0011 1.0]}] "1.0011 is taken as within [format %g $tolerance] of 1"
report tolerance_inside [within 1.0009 1.0] "1.0009 is not taken as within [format %g $tolerance] of 1"

puts [format "run time %.2f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
finish
