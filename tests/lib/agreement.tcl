# Agreement of two figures

# Deviation of value from reference, relative to the reference. Both must
# be positive finite numbers; anything else fails.
proc deviation {value reference} {
    foreach {name number} [list value $value reference $reference] {
        if {![string is double -strict $number] || $number != $number || abs($number) > 1e300} {
            error "deviation: $name '$number' is not a number"
        }
        if {$number <= 0} {
            error "deviation: $name $number is not positive"
        }
    }
    expr {($value - $reference) / double($reference)}
}

# True when value lies within tolerance (relative) of the reference, edges
# included
proc agrees {value reference tolerance} {
    if {![string is double -strict $tolerance] || !($tolerance > 0) || $tolerance >= 1} {
        error "agrees: tolerance '$tolerance' is not a fraction between 0 and 1"
    }
    expr {abs([deviation $value $reference]) <= $tolerance}
}
