# Own layout checks

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib check.tcl]
set cases [file join $here cases checks]
set statement [file join $cases cells.tcl]
set work [file join $root build tests checks]
set synthetic [file join $work cells]
file delete -force $work
file mkdir $work
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set rc [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Find the Python of the checks
if {[catch {exec bash [file join $root .ci python]} python]} {
    report python_found 0 "no Python imports klayout and tkinter (.ci/python)"
    finish
}
puts "checks run on $python"

# Run a check, echo its lines, and return its exit status and output
proc run_check {script gds source variable args} {
    set command [list $::python [file join $::root checks $script.py] --gds $gds --source $source --variable $variable {*}$args]
    set status 0
    if {[catch {exec {*}$command 2>@1} output details]} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
            regsub {\n?child process exited abnormally$} $output {} output
        } else {
            set status "not run: $output"
        }
    }
    foreach line [split $output \n] {
        puts "  | $line"
    }
    return [list $status $output]
}

# Find the line of one cell in a check's output
proc cell_line {output cell} {
    foreach line [split $output \n] {
        if {[string match "PASS $cell: *" $line] || [string match "FAIL $cell: *" $line]} {
            return $line
        }
    }
    return ""
}

# Count the occurrences of a string
proc occurrences {text string} {
    llength [regexp -all -inline -- [string map {. \\. ( \\( ) \\)} $string] $text]
}

# Run a check on one synthetic cell and hold its verdict, exit status and
# the strings that its line must and must not hold
proc expect_cell {name script variable cell verdict present {absent {}} {options {}}} {
    lassign [run_check $script $::synthetic $::statement $variable {*}$options $cell] status output
    set line [cell_line $output $cell]
    set ok [expr {[string match "$verdict *" $line] && $status eq ($verdict eq "PASS" ? 0 : 1)}]
    foreach string $present {
        if {[string first $string $line] < 0} {
            set ok 0
        }
    }
    foreach string $absent {
        if {[string first $string $line] >= 0} {
            set ok 0
        }
    }
    report $name $ok "exit $status, line '$line'"
}

# Run a check on a statement that must not be read
proc expect_statement {name script source variable pattern {options {}}} {
    lassign [run_check $script $::synthetic $source $variable {*}$options] status output
    set ok [expr {$status eq 1 && [regexp -line -- "^FAIL (statement|kit): .*$pattern" $output]
                  && [regexp -line -- "^$script: 0 cells checked, 1 failed$" $output]}]
    report $name $ok "exit $status, output '$output'"
}

# Write the synthetic cells
set written [expr {![catch {exec $python [file join $cases make_cases.py] $synthetic 2>@1} message]}]
puts $message
report cases_written $written $message

# Guard ring: the contact stretch past, at and inside the limit
expect_cell ring_clean guard_ring rings ring_clean PASS {"rings 1 sub, 0 well" "longest uncontacted stretch 0.180 um (limit 0.340 um)"}
expect_cell stretch_over guard_ring rings stretch_over FAIL {"uncontacted stretch of 0.345 um" "over the limit 0.340 um"}
expect_cell stretch_at guard_ring rings stretch_at PASS {"longest uncontacted stretch 0.340 um"}
expect_cell stretch_under guard_ring rings stretch_under PASS {"longest uncontacted stretch 0.335 um"}

# Guard ring: the longest of two stretches in either order
expect_cell worst_first guard_ring rings worst_first FAIL {"uncontacted stretch of 0.520 um"} {"0.400"}
expect_cell worst_second guard_ring rings worst_second FAIL {"uncontacted stretch of 0.520 um"} {"0.400"}

# Guard ring: a stretch around a corner without its contact
expect_cell corner_missing guard_ring rings corner_missing FAIL {"uncontacted stretch of 0.520 um at (-1.020 -1.020)"}

# Guard ring: openings
expect_cell ring_open guard_ring rings ring_open FAIL {"tap open by 0.340 um" "Metal1 open by 0.340 um"}
expect_cell metal_open guard_ring rings metal_open FAIL {"Metal1 open by 0.340 um"} {"tap open"}

# Guard ring: a ring that is not a rectangular frame cannot be walked
expect_cell ring_notched guard_ring rings ring_notched FAIL {"tap is not a rectangular frame (8 hull and 4 hole points)"}

# Guard ring: the bad one of two rings, second and first
expect_cell second_bad guard_ring rings second_bad FAIL {"well ring (4.830 -1.170 8.530 3.890): uncontacted stretch of 0.520 um"} {"sub ring ("}
expect_cell first_bad guard_ring rings first_bad FAIL {"sub ring (-1.170 -1.170 2.530 3.890): uncontacted stretch of 0.520 um"} {"well ring ("}

# Guard ring: rings against the statement, and unreadable inputs
expect_cell no_ring guard_ring rings no_ring FAIL {"found 0 sub rings, stated 1"}
expect_cell wrong_kind guard_ring rings_wrong_kind ring_clean FAIL {"found 1 sub rings, stated 0" "found 0 well rings, stated 1"}
expect_cell ring_missing_gds guard_ring rings absent FAIL {"no GDS"}
expect_cell ring_other_cell guard_ring rings renamed FAIL {"holds cell other_name, not renamed"}
expect_cell ring_broken_gds guard_ring rings broken FAIL {"cannot read"}
expect_cell ring_unknown_cell guard_ring rings nosuch FAIL {"cell is not stated in rings"}
expect_statement ring_garbled guard_ring [file join $cases garbled.tcl] rings "does not source"
expect_statement ring_brace guard_ring [file join $cases brace.tcl] rings "is not a Tcl list"
expect_statement ring_no_file guard_ring [file join $cases none.tcl] rings "no file"
expect_statement ring_no_variable guard_ring $statement nosuch "sets no variable nosuch"
expect_statement ring_odd guard_ring $statement rings_odd "has 3 elements, not key and value pairs"
expect_statement ring_kind guard_ring $statement rings_kind "kind 'subb'"
expect_statement ring_empty guard_ring $statement rings_empty "states no ring for ring_clean"
expect_statement ring_twice guard_ring $statement rings_twice "names ring_clean twice"
expect_statement ring_nokit guard_ring $statement rings "cannot read Cnt.a and Cnt.b" [list --pdk-root [file join $work nokit]]

# Guard ring: the count line and exit status of several cells
lassign [run_check guard_ring $synthetic $statement rings ring_clean stretch_over stretch_at] status output
report ring_count_failed [expr {$status == 1 && [regexp -line {^guard_ring: 3 cells checked, 1 failed$} $output]}] "exit $status"
lassign [run_check guard_ring $synthetic $statement rings ring_clean stretch_at] status output
report ring_count_passed [expr {$status == 0 && [regexp -line {^guard_ring: 2 cells checked, 0 failed$} $output]}] "exit $status"

# Centroid: clean orders, exchanged neighbours in either row
expect_cell pair_clean centroid centroids pair_clean PASS {"12 units in 2 rows: D A B B A D / D B A A B D"}
expect_cell mirror_clean centroid centroids mirror_clean PASS {"14 units in 2 rows"}
expect_cell exchanged_row1 centroid centroids pair_exchanged FAIL {"row 1 positions 2 and 3 exchanged (B A, stated A B)"} {"row 2"}
expect_cell exchanged_row2 centroid centroids pair_exchanged_row2 FAIL {"row 2 positions 2 and 3 exchanged (A B, stated B A)"} {"row 1"}
expect_cell exchanged_mirror centroid centroids mirror_exchanged FAIL {"row 1 positions 3 and 4 exchanged (A B, stated B A)"}

# Centroid: missing dummies at either end
expect_cell dummy_right centroid centroids pair_dummy_right FAIL {"D has 3 units, stated 4" "row 1 has 5 units, stated 6" "row 1 position 6: D missing"}
expect_cell dummy_left centroid centroids pair_dummy_left FAIL {"D has 3 units, stated 4" "row 1 position 1: D missing"}

# Centroid: a unit too many of either device
expect_cell count_more_a centroid centroids pair_more_a FAIL {"A has 5 units, stated 4" "B has 3 units, stated 4" "row 1 position 3: A, stated B"}
expect_cell count_more_b centroid centroids pair_more_b FAIL {"A has 3 units, stated 4" "B has 5 units, stated 4" "row 1 position 2: B, stated A"}

# Centroid: units of no device and a long row
expect_cell unit_stranger centroid centroids pair_stranger FAIL {"row 2 position 4" "matches no device (gate GX, source and drain DA S)"}
expect_cell dummy_live centroid centroids pair_live_dummy FAIL {"row 1 position 6" "matches no device (gate GA, source and drain VSS)"}
expect_cell row_long centroid centroids pair_long_row FAIL {"row 2 has 7 units, stated 6" "row 2 position 7: extra D"}

# Centroid: units of two fingers, clean and with one finger on another gate
expect_cell fingers_clean centroid centroids pair_fingers PASS {"12 units in 2 rows: D A B B A D / D B A A B D"}
expect_cell finger_stranger centroid centroids pair_finger_stranger FAIL {"row 1 position 2" "matches no device (gate GA GB, source and drain DA S)"}

# Centroid: unreadable inputs
expect_cell centroid_missing_gds centroid centroids absent FAIL {"no GDS"}
expect_cell centroid_broken_gds centroid centroids broken FAIL {"cannot read"}
expect_cell centroid_unknown_cell centroid centroids nosuch FAIL {"cell is not stated in centroids"}
expect_cell centroid_no_gate centroid centroids_no_gate pair_clean FAIL {"states drain source, not drain, gate and source"}
expect_cell centroid_no_bulk centroid centroids_no_bulk pair_clean FAIL {"has no bulk"}
expect_cell centroid_no_device centroid centroids_stranger pair_clean FAIL {"holds C, which is no device"}
expect_cell centroid_dummy_device centroid centroids_dummy_device pair_clean FAIL {"name a device D"}
expect_cell centroid_twins centroid centroids_twins pair_clean FAIL {"a unit matches devices A and B alike"}
expect_cell centroid_odd centroid centroids_odd pair_clean FAIL {"has 3 elements"}
expect_statement centroid_garbled centroid [file join $cases garbled.tcl] centroids "does not source"
expect_statement centroid_no_variable centroid $statement nosuch "sets no variable nosuch"

# Centroid: the count line and exit status of several cells
lassign [run_check centroid $synthetic $statement centroids pair_clean pair_exchanged mirror_clean] status output
report centroid_count_failed [expr {$status == 1 && [regexp -line {^centroid: 3 cells checked, 1 failed$} $output]}] "exit $status"
lassign [run_check centroid $synthetic $statement centroids pair_clean mirror_clean] status output
report centroid_count_passed [expr {$status == 0 && [regexp -line {^centroid: 2 cells checked, 0 failed$} $output]}] "exit $status"

# The make stage without a Python fails
set status [catch {exec make -s -C $root checks PYTHON_EXE= 2>@1} output]
report make_no_python [expr {$status == 1 && [string match "*no Python with klayout*" $output]}] $output

# Read the statements of the sample cells
set cells_tcl [file join $root primitives cells.tcl]
set reader [interp create]
$reader eval [list source $cells_tcl]
set guard_rings [$reader eval {set guard_rings}]
set centroid_samples [$reader eval {set centroid_samples}]
interp delete $reader

# Check the sample cells as built, every cell a case
set built [file join $root build gds]
set checks [dict create guard_ring [list guard_rings [dict keys $guard_rings]] \
    centroid [list centroid_samples [dict keys $centroid_samples]]]
set outputs [dict create]
if {![file isdirectory $built]} {
    report built_gds 0 "$built is missing; run make layouts first"
} else {
    dict for {script entry} $checks {
        lassign $entry variable names
        lassign [run_check $script $built $cells_tcl $variable] status output
        dict set outputs $script $output
        set failures 0
        foreach cell $names {
            set line [cell_line $output $cell]
            report built_${script}_$cell [string match "PASS *" $line] $line
            if {![string match "PASS *" $line]} {
                incr failures
            }
        }
        set summary "$script: [llength $names] cells checked, $failures failed"
        report built_${script}_summary [expr {[regexp -line "^$summary$" $output] && $status == ($failures > 0)}] \
            "exit $status, expected '$summary'"
    }
}

# Copy the project's drawing sources, apply a patch and draw the sample
# cells from the copy's root as make layouts does
proc draw_copy {name patch} {
    set copy [file join $::work $name]
    file mkdir [file join $copy blocks lna]
    file copy [file join $::root mandrel] [file join $::root primitives] $copy
    file copy [file join $::root blocks lna sizes.tcl] [file join $copy blocks lna]
    if {$patch ne "" && [catch {exec patch -p1 -s -d $copy -i $patch 2>@1} message]} {
        report ${name}_applies 0 $message
        return ""
    }
    if {$patch ne ""} {
        report ${name}_applies 1 ""
    }
    puts "drawing the sample cells of $name"
    set log [file join $copy draw.log]
    set here [pwd]
    cd $copy
    set drawn [expr {![catch {exec magic -dnull -noconsole -rcfile $::rc primitives/build.tcl < /dev/null >& $log}]}]
    cd $here
    set gds [file join $copy build gds]
    report ${name}_draws [expr {$drawn && [file isdirectory $gds]}] "see $log"
    return $copy
}

# Draw a clean copy: both checks must read it as they read the build
set copy [draw_copy clean ""]
if {$copy ne "" && [dict size $outputs] == 2} {
    dict for {script entry} $checks {
        lassign [run_check $script [file join $copy build gds] [file join $copy primitives cells.tcl] [lindex $entry 0]] status output
        report clean_${script}_as_built [expr {$output eq [dict get $outputs $script]}] "the clean copy's lines differ from the build's"
    }
}

# Plant the ring gap: every ring of every cell open by one contact pitch
set copy [draw_copy ring_gap [file join $here faults ring_gap.patch]]
if {$copy ne ""} {
    lassign [run_check guard_ring [file join $copy build gds] [file join $copy primitives cells.tcl] guard_rings] status output
    dict for {cell kinds} $guard_rings {
        set line [cell_line $output $cell]
        set rings [llength $kinds]
        set ok [expr {$status == 1 && [string match "FAIL *" $line]
                      && [occurrences $line "tap open by 0.340 um"] == $rings && [occurrences $line "Metal1 open by"] == $rings}]
        report ring_gap_$cell $ok "$rings rings stated: $line"
    }
}

# Plant the missing dummy at the right end of the first row
set copy [draw_copy dummy_removed [file join $here faults dummy_removed.patch]]
if {$copy ne ""} {
    lassign [run_check centroid [file join $copy build gds] [file join $copy primitives cells.tcl] centroid_samples] status output
    dict for {cell sample} $centroid_samples {
        set rows [dict get $sample rows]
        set length [llength [lindex $rows 0]]
        set dummies [llength [lsearch -all [concat {*}$rows] D]]
        set line [cell_line $output $cell]
        set ok [expr {$status == 1 && [string match "FAIL *" $line]
                      && [string first "row 1 position $length: D missing" $line] >= 0
                      && [string first "D has [expr {$dummies - 1}] units, stated $dummies" $line] >= 0}]
        report dummy_removed_$cell $ok $line
    }
}

# Plant the exchange of the first neighbours of different devices in the
# first row
set copy [draw_copy units_exchanged [file join $here faults units_exchanged.patch]]
if {$copy ne ""} {
    lassign [run_check centroid [file join $copy build gds] [file join $copy primitives cells.tcl] centroid_samples] status output
    dict for {cell sample} $centroid_samples {
        set row [lindex [dict get $sample rows] 0]
        set expected ""
        for {set i 1} {$i < [llength $row] - 2} {incr i} {
            set left [lindex $row $i]
            set right [lindex $row [expr {$i + 1}]]
            if {$left ne $right && "D" ni [list $left $right]} {
                set expected "row 1 positions [expr {$i + 1}] and [expr {$i + 2}] exchanged ($right $left, stated $left $right)"
                break
            }
        }
        set line [cell_line $output $cell]
        set ok [expr {$status == 1 && $expected ne "" && [string match "FAIL *" $line] && [string first $expected $line] >= 0}]
        report units_exchanged_$cell $ok "expected '$expected': $line"
    }
}

finish
