# Test runner

# Take the folder of scripts and misses from the argument, for the
# runner's own test
set here [file dirname [file normalize [info script]]]
if {$argc > 0} {
    set here [file normalize [lindex $argv 0]]
}
set tclsh [info nameofexecutable]

# Read the list of misses
set listed [dict create]
set channel [open [file join $here misses] r]
foreach line [split [read $channel] \n] {
    if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S+)\s+(\S.*)$} $line -> script case reason]} {
        puts "tests/misses: unreadable line '$line'"
        exit 1
    }
    dict set listed "$script $case" $reason
}
close $channel

# Run each script in its own tclsh. A failure that is not listed, a
# listed case that passes or does not run, and a script that stops
# without its count line all fail the run.
set passed 0
set failed 0
set broken {}
set seen [dict create]
set scripts [lsort [glob -nocomplain -directory $here test_*.tcl]]
if {[llength $scripts] == 0} {
    puts "no test scripts found"
    exit 1
}
foreach path $scripts {
    set script [file tail $path]
    set started [clock milliseconds]
    puts "== $script"
    flush stdout
    set status 0
    try {
        set output [exec $tclsh $path 2>@1]
    } trap CHILDSTATUS {output details} {
        set status [lindex [dict get $details -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    } trap CHILDKILLED {output details} {
        set status "killed"
    }
    set counted 0
    set ran_pass 0
    set ran_fail 0
    foreach line [split $output \n] {
        if {[regexp {^PASS (\S+)} $line -> case]} {
            incr ran_pass
            dict set seen "$script $case" pass
            if {[dict exists $listed "$script $case"]} {
                lappend broken "$script $case is listed as a miss and passes: remove it from tests/misses"
            }
        } elseif {[regexp {^FAIL ([^:\s]+)} $line -> case]} {
            incr ran_fail
            dict set seen "$script $case" fail
            if {[dict exists $listed "$script $case"]} {
                set line "MISS [string range $line 5 end] (listed)"
            } else {
                lappend broken "$script $case failed"
            }
        } elseif {[regexp {^(\d+) passed, (\d+) failed$} $line -> p f]} {
            set counted 1
            if {$p != $ran_pass || $f != $ran_fail} {
                lappend broken "$script counts $p passed and $f failed but printed $ran_pass and $ran_fail"
            }
        }
        puts "  $line"
    }
    if {!$counted} {
        lappend broken "$script ended without its count line (status $status)"
        incr failed
    } elseif {$status ne "0" && $ran_fail == 0} {
        lappend broken "$script exited with status $status and no failed case"
    }
    incr passed $ran_pass
    incr failed $ran_fail
    puts "  ([expr {([clock milliseconds] - $started) / 1000.0}] s)"
}

dict for {key reason} $listed {
    if {![dict exists $seen $key]} {
        lappend broken "$key is listed as a miss but did not run"
    }
}

set misses [llength [lmap {key state} $seen {expr {$state eq "fail" && [dict exists $listed $key] ? 1 : [continue]}}]]
puts ""
puts "listed misses: $misses (tests/misses)"
foreach line $broken {
    puts "ERROR $line"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $broken] > 0}]
