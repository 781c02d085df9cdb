# Reference study script on stub decks

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib check.tcl]
set work [file join $root build tests bias_study]
file delete -force $work
file mkdir $work
set script [file join $root blocks bias study study.tcl]
set decks [file join $here cases bias_study]
set tclsh [info nameofexecutable]

# Run the study; returns its exit status and what it printed
proc study {tag args} {
    global script tclsh work
    set status 0
    if {[catch {exec $tclsh $script -work [file join $work $tag] {*}$args 2>@1} output details]} {
        set status [lindex [dict get $details -errorcode] 2]
        if {$status eq ""} {
            set status 1
        }
    }
    list $status $output
}

# Read the report's table back: one dict of deviations for each attempt
proc read_table {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set header [lsearch -inline -regexp $lines {^proc\s}]
    set names [lrange $header 3 end]
    set table [dict create]
    foreach line $lines {
        if {![regexp {^(tt|ss|ff)\s} $line]} {
            continue
        }
        foreach name $names value [lrange $line 3 end] {
            dict set table $name "[lrange $line 0 2]" $value
        }
    }
    return $table
}

# Worst deviation, by magnitude, over the given points
proc worst {deviations points} {
    set found 0.0
    dict for {point value} $deviations {
        if {$points ne "all" && [lrange $point 0 1] ni $points} {
            continue
        }
        if {abs($value) > abs($found)} {
            set found $value
        }
    }
    return $found
}

# Run both stubs; the worst deviations of the summary are read back
puts "running the study on two stub decks"
set report [file join $work report.txt]
lassign [study stubs -decks $decks -attempts {tempco {supply and temperature} mixed {over rppd}} -out $report] status output
report stubs_run [expr {$status == 0}] "exit $status: $output"
set summary [dict create]
if {[file isfile $report]} {
    set channel [open $report r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+)\s.*worst\s+([-+][\d.]+)% at the three corners,\s+([-+][\d.]+)% at all nine points} $line -> name corners all]} {
            dict set summary $name [list $corners $all]
        }
    }
    close $channel
}
report summary_read [expr {[dict size $summary] == 2}] "summary lines found: [dict keys $summary]"

# The tempco stub by hand: 10 uA times (vdd / 1.2)^2 times (1 + 0.002 (T - 27)),
# worst at 1.32 V and 85 C, which the ss corner holds: 1.21 x 1.116
set hand [expr {100.0 * (1.21 * 1.116 - 1)}]
if {[dict exists $summary tempco]} {
    lassign [dict get $summary tempco] corners all
    report tempco_all [expr {abs($all - $hand) < 0.01}] "study $all%, hand [format %.2f $hand]%"
    report tempco_corners [expr {abs($corners - $hand) < 0.01}] "study $corners%, hand [format %.2f $hand]%"
}

# The mixed stub's worst is negative at the corners and positive over all
# points, so both orders of sign are picked; the test picks them again
# from the table
if {[dict exists $summary mixed] && [file isfile $report]} {
    set table [read_table $report]
    lassign [dict get $summary mixed] corners all
    set own_all [worst [dict get $table mixed] all]
    set own_corners [worst [dict get $table mixed] {{ss 85} {tt 27} {ff -40}}]
    report mixed_all [expr {abs($all - $own_all) < 0.005}] "study $all%, table $own_all%"
    report mixed_corners [expr {abs($corners - $own_corners) < 0.005}] "study $corners%, table $own_corners%"
    report mixed_signs [expr {$corners < 0 && $all > 0 && abs($all) > abs($corners)}] \
        "corners $corners%, all $all%"
}

# A deck that stops early, a missing deck and an unknown option fail
lassign [study stops -decks $decks -attempts {stops {ends early}} -out [file join $work stops.txt]] status output
report deck_stops [expr {$status != 0 && [string match "*stopped early*" $output]}] "exit $status: $output"
lassign [study missing -decks $decks -attempts {absent {no deck}} -out [file join $work absent.txt]] status output
report deck_missing [expr {$status != 0 && [string match "*no deck absent.sp*" $output]}] "exit $status: $output"
lassign [study option -decks $decks -levels 3] status output
report unknown_option [expr {$status == 2 && [string match "*unknown option*" $output]}] "exit $status: $output"

finish
