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

# The entry of a list of name and deviation pairs that lies farthest from
# zero, as a name and deviation pair; the first one wins a tie
proc worst {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "worst: '$pairs' is not a list of name and deviation pairs"
    }
    set best {}
    foreach {name value} $pairs {
        if {![string is double -strict $value] || $value != $value} {
            error "worst: deviation '$value' of $name is not a number"
        }
        if {$best eq "" || abs($value) > abs([lindex $best 1])} {
            set best [list $name $value]
        }
    }
    return $best
}
