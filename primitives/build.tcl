# Primitives layout build, run by Magic: draws every sample cell with
# primitives/draw.tcl and leaves Magic with status 1 on any error, which
# Magic alone would report only as a message.
if {[catch {source [file join [file dirname [file normalize [info script]]] draw.tcl]} message]} {
    puts stderr "primitives: $message"
    exit 1
}
quit -noprompt
