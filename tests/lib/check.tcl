# Test case reporting

namespace eval ::check {
    variable passed 0
    variable failed 0
}

# Report one case
proc report {name ok detail} {
    if {$ok} {
        incr ::check::passed
        puts "PASS $name"
    } else {
        incr ::check::failed
        if {[string length $detail] > 300} {
            set detail "[string range $detail 0 299]..."
        }
        puts "FAIL $name: $detail"
    }
    flush stdout
}

# Expect a command to fail with a message that matches pattern
proc expect_error {name pattern command} {
    if {![catch {uplevel #0 $command} message]} {
        report $name 0 "returned '$message' instead of failing"
    } else {
        report $name [string match $pattern $message] "message was '$message'"
    }
}

# Expect a command to return; the value goes to the variable named
proc expect_value {name command variable} {
    upvar #0 $variable value
    if {[catch {uplevel #0 $command} message]} {
        report $name 0 "failed: $message"
        return 0
    }
    set value $message
    return 1
}

# Relative closeness of two numbers
proc near {a b {relative 1e-6}} {
    expr {abs($a - $b) <= $relative * max(abs($a), abs($b))}
}

# Whole text of a file
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Print the count line and leave with the status
proc finish {} {
    puts "$::check::passed passed, $::check::failed failed"
    exit [expr {$::check::failed > 0}]
}
