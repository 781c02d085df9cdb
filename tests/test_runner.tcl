# tests/run.tcl on folders of small scripts under tests/cases/runner

set here [file dirname [file normalize [info script]]]
source [file join $here lib check.tcl]

# Run the runner on one folder; return its exit status and last line
proc runner {folder} {
    global here
    set status 0
    try {
        set output [exec [info nameofexecutable] [file join $here run.tcl] [file join $here cases runner $folder] 2>@1]
    } trap CHILDSTATUS {output details} {
        set status [lindex [dict get $details -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status [lindex [split [string trim $output] \n] end] $output
}

foreach {folder status last} {
    clean          0 "2 passed, 0 failed"
    listed_ok      0 "1 passed, 1 failed"
    unlisted       1 "1 passed, 1 failed"
    listed_passes  1 "3 passed, 1 failed"
    crash          1 "1 passed, 1 failed"
    miscount       1 "1 passed, 0 failed"
    listed_absent  1 "1 passed, 1 failed"
    garbled_misses 1 "tests/misses: unreadable line 'test_a.tcl one'"
    empty          1 "no test scripts found"
} {
    lassign [runner $folder] got_status got_last output
    report runner_$folder [expr {$got_status == $status && $got_last eq $last}] \
        "status $got_status, last line '$got_last'; expected $status and '$last'"
}

finish
