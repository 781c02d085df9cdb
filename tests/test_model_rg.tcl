# Model gate resistance checks

source [file join [file dirname [file normalize [info script]]] lib model_rg.tcl]

set passed 0
set failed 0

proc report {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
    flush stdout
}

# Expect a call to fail with a message matching pattern
proc expect_error {name pattern command} {
    if {![catch {uplevel #0 $command} message]} {
        report $name 0 "returned '$message' instead of failing"
    } else {
        report $name [string match $pattern $message] $message
    }
}

# Run one geometry
set started [clock milliseconds]
if {[catch {model_gate_resistance nmos 2 0.13 8 2} value]} {
    report positive_value 0 $value
} else {
    set ok [expr {[string is double -strict $value] && $value == $value && $value > 0 && $value < 1e6}]
    report positive_value $ok "got '$value'"
    puts "  nmos wf=2 l=0.13 nf=8 ngcon=2: $value ohm in [expr {[clock milliseconds] - $started}] ms"
}

# Reject bad input
expect_error bad_type "*type 'xmos'*" {model_gate_resistance xmos 2 0.13 8 2}
expect_error bad_width "*finger width 'wide'*" {model_gate_resistance nmos wide 0.13 8 2}
expect_error bad_kit "*kit 'nokit'*" {model_gate_resistance nmos 2 0.13 8 2 -kit nokit}

# Reject a missing simulator
set missing [file join $::model_rg::repository build model_rg absent ngspice]
expect_error missing_ngspice "*not found*" [list model_gate_resistance nmos 2 0.13 8 2 -ngspice $missing]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
