# Bias block layout build

# Magic reports an error in a script only as a message and exits with
# status 0, so the error is turned into status 1
if {[catch {source [file join [file dirname [file normalize [info script]]] layout.tcl]} message]} {
    puts stderr "bias: $message"
    exit 1
}
quit -noprompt
