# Primitives layout build

# Draw every sample cell. Magic reports an error in a script only as a
# message and exits with status 0, so the error is turned into status 1.
if {[catch {source [file join [file dirname [file normalize [info script]]] draw.tcl]} message]} {
    puts stderr "primitives: $message"
    exit 1
}
quit -noprompt
