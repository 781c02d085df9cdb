# Noise parameters by Lane's method

source [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] sizing library.tcl]

# Leave with a one-line reason and no figures
proc fail {reason} {
    puts stderr "lane: $reason"
    exit 1
}

# Rows of one noise file as lists of frequency, Gs, Bs and F
proc read_source {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set name [file tail $path]
    if {[catch {::bsnim::spice::table $path} table]} {
        fail [string map [list "ngspice: " "" $path $name] $table]
    }
    set rows {}
    foreach row $table {
        foreach column {frequency gs bs factor} {
            if {![dict exists $row $column]} {
                fail "$name has no column $column"
            }
        }
        set values [lmap column {frequency gs bs factor} {dict get $row $column}]
        lassign $values frequency gs bs factor
        set where "$name at [format %.6g $frequency] Hz"
        if {$frequency <= 0 || $gs <= 0} {
            fail "$where: frequency and Gs must be positive"
        }
        if {$factor < 1} {
            fail "$where: noise factor $factor is below 1"
        }
        lappend rows $values
    }
    return $rows
}

# Least squares by modified Gram-Schmidt. The columns must be of order
# one; a column that leaves less than 1e-6 per point after the others
# fails the fit as undetermined.
proc least_squares {matrix vector where} {
    set size [llength [lindex $matrix 0]]
    set limit [expr {1e-6 * sqrt([llength $matrix])}]
    set r [lrepeat $size [lrepeat $size 0.0]]
    set q {}
    for {set k 0} {$k < $size} {incr k} {
        set v [lmap row $matrix {lindex $row $k}]
        for {set i 0} {$i < $k} {incr i} {
            set qi [lindex $q $i]
            set dot 0.0
            foreach a $qi b $v {
                set dot [expr {$dot + $a * $b}]
            }
            lset r $i $k $dot
            set v [lmap a $qi b $v {expr {$b - $dot * $a}}]
        }
        set norm [expr {sqrt([tcl::mathop::+ {*}[lmap x $v {expr {$x * $x}}]])}]
        if {$norm < $limit} {
            fail "the source points at $where do not determine the fit"
        }
        lset r $k $k $norm
        lappend q [lmap x $v {expr {$x / $norm}}]
    }

    # Solve R x = Q' b
    set rhs [lmap qk $q {
        set dot 0.0
        foreach a $qk b $vector {
            set dot [expr {$dot + $a * $b}]
        }
        set dot
    }]
    set solution [lrepeat $size 0.0]
    for {set k [expr {$size - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $rhs $k]
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set sum [expr {$sum - [lindex $r $k $i] * [lindex $solution $i]}]
        }
        lset solution $k [expr {$sum / [lindex $r $k $k]}]
    }
    return $solution
}

# Lane's regressors for one source admittance, in units of 50 ohm so that
# each is of order one
proc regressors {gs bs} {
    list 1.0 [expr {50 * ($gs + $bs * $bs / $gs)}] [expr {1.0 / (50 * $gs)}] [expr {$bs / $gs}]
}

proc db {factor} {
    expr {10 * log10($factor)}
}

# Find the run folder
if {$argc > 0} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    fail "no folder given and no SIGNOFF_DIR"
}
if {![file isdirectory $folder]} {
    fail "no folder $folder"
}

# Read the direct run and the sources of the fit. The direct run stays
# out of the fit, so that fit_error_db compares a prediction.
set direct [read_source [file join $folder noise_direct.txt]]
set sources {}
foreach path [lsort -dictionary [glob -nocomplain -directory $folder noise_source_*.txt]] {
    lappend sources [read_source $path]
}
if {[llength $sources] < 4} {
    fail "[llength $sources] source points, the fit needs at least four"
}

# Check that every file holds the same frequencies
foreach rows $sources {
    if {[llength $rows] != [llength $direct]} {
        fail "the files hold different numbers of frequencies"
    }
    foreach row $rows reference $direct {
        set f [lindex $row 0]
        set f0 [lindex $reference 0]
        if {abs($f - $f0) > 1e-9 * $f0} {
            fail "the files hold different frequencies, $f and $f0 Hz"
        }
    }
}

# Fit each frequency
set results {}
for {set index 0} {$index < [llength $direct]} {incr index} {
    lassign [lindex $direct $index] frequency gs50 bs50 f50
    set where [format "%.6g GHz" [expr {$frequency / 1e9}]]
    set denominator [expr {$gs50 * $gs50 + $bs50 * $bs50}]
    if {abs($gs50 / $denominator - 50) > 0.01 || abs($bs50 / $denominator) > 0.01} {
        fail "the direct run's source is not 50 ohm at $where"
    }

    # Solve F = A + B (Gs + Bs^2/Gs) + C/Gs + D Bs/Gs
    set matrix {}
    set vector {}
    foreach rows $sources {
        lassign [lindex $rows $index] - gs bs factor
        lappend matrix [regressors $gs $bs]
        lappend vector $factor
    }
    lassign [least_squares $matrix $vector $where] a b c d
    set b [expr {50 * $b}]
    set c [expr {$c / 50}]

    # Turn the coefficients into Fmin, Rn and Yopt
    if {$b <= 0} {
        fail "the fit gives Rn of $b ohm at $where"
    }
    set bopt [expr {-$d / (2 * $b)}]
    set square [expr {$c / $b - $bopt * $bopt}]
    if {$square <= 0} {
        fail "the fit gives no real Gopt at $where"
    }
    set gopt [expr {sqrt($square)}]
    set fmin [expr {$a + 2 * $b * $gopt}]
    set fitted [expr {$a + $b * ($gs50 + $bs50 * $bs50 / $gs50) + $c / $gs50 + $d * $bs50 / $gs50}]
    if {$fmin <= 0 || $fitted <= 0} {
        fail "the fit gives a noise factor of zero or less at $where"
    }
    set magnitude [expr {$gopt * $gopt + $bopt * $bopt}]
    lappend results [dict create frequency $frequency nf [db $f50] nfmin [db $fmin] \
        rn $b ropt [expr {$gopt / $magnitude}] xopt [expr {-$bopt / $magnitude}] \
        error [expr {abs([db $fitted] - [db $f50])}]]
}

# Print the noise parameters at each frequency
foreach result $results {
    dict with result {
        puts [format "%.3f GHz: NF %.3f dB at 50 ohm, NFmin %.3f dB, Rn %.2f ohm, Zopt %.2f%+.2fj ohm" \
            [expr {$frequency / 1e9}] $nf $nfmin $rn $ropt [expr {abs($xopt) < 0.005 ? 0.0 : $xopt}]]
    }
}

# Print the worst of the band
set nf_max [tcl::mathfunc::max {*}[lmap result $results {dict get $result nf}]]
set gap_max [tcl::mathfunc::max {*}[lmap result $results {expr {[dict get $result nf] - [dict get $result nfmin]}}]]
set error_max [tcl::mathfunc::max {*}[lmap result $results {dict get $result error}]]
puts [format "nf_max_db = %.4f" $nf_max]
puts [format "nf_gap_max_db = %.4f" $gap_max]
puts [format "fit_error_db = %.4f" $error_max]
