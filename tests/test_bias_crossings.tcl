# Bias crossings script on stub decks

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib check.tcl]
source [file join $root sizing library.tcl]
set work [file join $root build tests bias_crossings]
file delete -force $work
file mkdir $work
set script [file join $root blocks bias study crossings.tcl]
set cases [file join $here cases bias_crossings]
set tclsh [info nameofexecutable]

# Run the script; returns its exit status and what it printed
proc crossings {tag args} {
    global script tclsh work
    set status 0
    if {[catch {exec $tclsh $script -work [file join $work runs $tag] {*}$args 2>@1} output details]} {
        set status [lindex [dict get $details -errorcode] 2]
        if {$status eq ""} {
            set status 1
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output
}

# Gather two stub benches into a folder as iout.sp and stages.sp; an
# empty name leaves that bench out
proc benches {tag iout stages} {
    global cases work
    set folder [file join $work benches $tag]
    file mkdir $folder
    foreach {bench stub} [list iout $iout stages $stages] {
        if {$stub ne ""} {
            file copy [file join $cases $stub.sp] [file join $folder $bench.sp]
        }
    }
    return $folder
}

# Read the point lines back: figures and mark of each point
proc read_points {output} {
    set points [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(tt|ss|ff)\s+(\w+)\s+(-?\d+) C\s+([\d.]+) V\s+(.*)$} $line -> process res temp vdd rest]} {
            continue
        }
        regexp {^((?:\S+\s+){7}\S+)\s*(.*)$} $rest -> numbers mark
        set figures [dict create]
        foreach name {error ibias1 ibias2 stage1 stage2 bias amplifier headroom} value $numbers {
            dict set figures $name $value
        }
        dict set figures mark $mark
        dict set points "$process $res $temp $vdd" $figures
    }
    return $points
}

# Take the message a failed run ends with
proc last_line {output} {
    lindex [split [string trimright $output \n] \n] end
}

# Expect a failed run with one message that matches pattern
proc expect_failure {name run pattern} {
    lassign $run status output
    set last [last_line $output]
    report $name [expr {$status == 1 && [string match "crossings: *" $last] && [string match $pattern $last]}] \
        "exit $status: $output"
}

# List the points in the script's order
set all {
    {ss bcs 85 1.08} {ss bcs -40 1.32} {ss bcs 27 1.2}
    {ff wcs 85 1.08} {ff wcs -40 1.32} {ff wcs 27 1.2}
    {tt bcs 27 1.2} {tt wcs 27 1.2}
    {ss typ -40 1.08} {ff typ 85 1.08}
}

# Check the corner include with and without an hbt key
puts "corner include with and without an hbt key"
set corner [dict create name stub process ss res bcs cap bcs temp 85 vdd 1.08]
set text [::bsnim::spice::corner_text [dict merge $corner {hbt bcs}] {}]
report corner_hbt [expr {[string match "*\n.lib cornerHBT.lib hbt_bcs\n*" $text] && [llength [regexp -all -inline cornerHBT $text]] == 1}] $text
set text [::bsnim::spice::corner_text $corner {}]
report corner_hbt_typical [expr {[string match "*\n.lib cornerHBT.lib hbt_typ\n*" $text] && [llength [regexp -all -inline cornerHBT $text]] == 1}] $text

# Run the first order: +10.01% then -12%, and 8.01 mA before 7.99 mA
puts "running the crossings on stubs, larger negative error after a smaller positive one"
set report [file join $work one.txt]
lassign [crossings one -benches [benches one iout_positive_first stages_larger_first] \
    -netlist [file join $cases bias.spice] -out $report] status output
report one_runs [expr {$status == 0}] "exit $status: $output"
set points [read_points $output]
report one_points [expr {[lsort [dict keys $points]] eq [lsort $all]}] "points read: [dict keys $points]"

# Check marks just past and just inside each limit
if {[dict size $points] == 10} {
    set first [dict get $points {ss bcs 85 1.08}]
    report iout_past_10pct [expr {[dict get $first error] eq "+10.01" && [dict get $first mark] eq "over: iout"}] $first
    set warm [dict get $points {ss bcs 27 1.2}]
    report iout_inside_10pct [expr {[dict get $warm error] eq "+9.99" && ![string match *iout* [dict get $warm mark]]}] $warm
    report current_past_8ma [expr {[dict get $warm amplifier] eq "8.010" && [dict get $warm mark] eq "over: amplifier"}] $warm
    set cold [dict get $points {ss typ -40 1.08}]
    report inside_both [expr {[dict get $cold error] eq "-9.99" && [dict get $cold amplifier] eq "7.990" \
        && [dict get $cold mark] eq ""}] $cold
    set high [dict get $points {ff wcs -40 1.32}]
    report iout_negative_past [expr {[dict get $high error] eq "-12.00" && [dict get $high mark] eq "over: iout"}] $high

    # Check the figures read: amplifier current is the sum of three
    set expected {error +9.99 ibias1 54.99 ibias2 121.20 stage1 3.200 stage2 3.800 bias 1.010 amplifier 8.010 headroom 0.120}
    report figures_read [expr {[dict remove $warm mark] eq $expected}] "read $warm"
}

# Check the worst error, the most current and the count
report worst_negative_after_positive [string match "*\nworst output-current error: -12.00% at ss bcs -40 C 1.32 V\n*" $output] $output
report highest_before_smaller [string match "*\nhighest amplifier current: 8.010 mA at ss bcs 27 C 1.2 V\n*" $output] $output
report one_count [string match "*\npoints over: 9 of 10 *" $output] $output

# Check the report file against the printed lines
if {[file isfile $report]} {
    set lines [split [read_text $report] \n]
    set printed [lmap line [split $output \n] {expr {[regexp {^(tt|ss|ff) } $line] ? $line : [continue]}}]
    set written [lmap line $lines {expr {[regexp {^(tt|ss|ff) } $line] ? $line : [continue]}}]
    report report_generated [string match "# Generated by blocks/bias/study/crossings.tcl *" [lindex $lines 0]] [lindex $lines 0]
    report report_lines [expr {[llength $written] == 10 && $written eq $printed}] "written [llength $written] point lines"
} else {
    report report_written 0 "no report $report"
}

# Check one run folder a run and the corner of the last point
set folders [glob -nocomplain -tails -directory [file join $work runs one] *]
report one_folders [expr {[llength $folders] == 20}] "[llength $folders] folders: $folders"
set folder [file join $work runs one stages-ff-typ-85-1.08]
if {[file isfile [file join $folder corner.spice]] && [file isfile [file join $folder deck.sp]]} {
    set text [read_text [file join $folder corner.spice]]
    set wanted {".lib cornerMOSlv.lib mos_ff" ".lib cornerRES.lib res_typ" ".lib cornerCAP.lib cap_typ"
        ".lib cornerHBT.lib hbt_typ" ".temp 85" ".param vdd=1.08"}
    set absent [lmap line $wanted {expr {[string match "*\n$line\n*" $text] ? [continue] : $line}}]
    report corner_lines [expr {[llength $absent] == 0}] "absent: $absent"
    set deck [read_text [file join $folder deck.sp]]
    report deck_lines [expr {[string match "*\n.include corner.spice\n*" $deck] \
        && [string match "*\n.include \"[file join $cases bias.spice]\"\n*" $deck] \
        && ![string match "*\n.option*" $deck]}] $deck
} else {
    report corner_lines 0 "no run folder $folder"
}

# Run the second order on a block of one pnpMPA with an option line:
# -10.01% then +12%, and 7.99 mA before 8.01 mA
puts "running the crossings on stubs, larger positive error after a smaller negative one"
lassign [crossings two -benches [benches two iout_negative_first stages_larger_last] \
    -netlist [file join $cases bias_pnp.spice] -options noopiter] status output
report two_runs_pnp [expr {$status == 0}] "exit $status: $output"
set deck [file join $work runs two iout-ss-bcs-85-1.08 deck.sp]
report option_line [expr {[file isfile $deck] && [string match "*\n.option noopiter\n*" [read_text $deck]]}] "deck $deck"
report worst_positive_after_negative [string match "*\nworst output-current error: +12.00% at ss bcs -40 C 1.32 V\n*" $output] $output
report highest_after_smaller [string match "*\nhighest amplifier current: 8.010 mA at ss typ -40 C 1.08 V\n*" $output] $output
report two_count [string match "*\npoints over: 6 of 10 *" $output] $output

# Check that missing and garbled figures and unfinished runs fail
puts "running the crossings on broken stubs"
set report [file join $work missing.txt]
set run [crossings missing -benches [benches missing iout_missing stages_larger_first] \
    -netlist [file join $cases bias.spice] -out $report]
expect_failure figure_missing $run "*iout at ss bcs -40 C 1.32 V printed no ibias2_ua*"
report no_report_on_failure [expr {![file exists $report]}] "report $report written"
set run [crossings nan -benches [benches nan iout_nan stages_larger_first] -netlist [file join $cases bias.spice]]
expect_failure figure_nan $run "*signed_error_pct is not a number: 'nan'*"
set run [crossings dotted -benches [benches dotted iout_positive_first stages_dotted] -netlist [file join $cases bias.spice]]
expect_failure figure_dotted $run "*i1_ma is not a number: '1.2.3'*"
set run [crossings stops -benches [benches stops iout_positive_first stages_stops] -netlist [file join $cases bias.spice]]
expect_failure deck_stops $run "*stages at ss bcs 85 C 1.08 V stopped early*"
set run [crossings error -benches [benches error iout_positive_first stages_error] -netlist [file join $cases bias.spice]]
expect_failure ngspice_error $run "*stages at ss bcs 85 C 1.08 V: ngspice *"

# Check that a missing bench, netlist, subckt, tool or kit fails
set run [crossings no_bench -benches [benches no_bench iout_positive_first ""] -netlist [file join $cases bias.spice]]
expect_failure bench_missing $run "*no bench stages.sp in*"
set good [benches good iout_positive_first stages_larger_first]
set run [crossings no_netlist -benches $good -netlist [file join $cases absent.spice]]
expect_failure netlist_missing $run "*no netlist*absent.spice"
set run [crossings no_subckt -benches $good -netlist [file join $cases bias_other.spice]]
expect_failure subckt_missing $run "*no subckt bias in*"
set run [crossings ports -benches $good -netlist [file join $cases bias_ports.spice]]
expect_failure ports_swapped $run "*has ports 'vdd vss ibias2 ibias1 vcas rref'*"
set saved $::env(PATH)
file mkdir [file join $work empty]
set ::env(PATH) [file join $work empty]
set run [crossings no_tool -benches $good -netlist [file join $cases bias.spice]]
set ::env(PATH) $saved
expect_failure tool_missing $run "*ngspice not found"
set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
set ::env(PDK_ROOT) [file join $work nokit]
set run [crossings no_kit -benches $good -netlist [file join $cases bias.spice]]
if {$saved eq ""} {
    unset ::env(PDK_ROOT)
} else {
    set ::env(PDK_ROOT) $saved
}
expect_failure kit_missing $run "*kit ihp-sg13g2 has no ngspice set-up under*nokit"
# Run the specification's corners in place of the crossings
lassign [crossings corners -benches $good -netlist [file join $cases bias.spice] -points corners] status output
set points [read_points $output]
report corners_all [expr {$status == 0 && [dict size $points] == 27}] "exit $status, [dict size $points] points"
report corners_own [expr {[dict exists $points "ss wcs 85 1.08"] && [dict exists $points "ff bcs -40 1.32"] \
    && ![dict exists $points "ss bcs 85 1.08"]}] [join [dict keys $points] {, }]
set run [crossings set -benches $good -netlist [file join $cases bias.spice] -points nine]
expect_failure points_unknown $run "*-points takes crossings or corners, not 'nine'"

lassign [crossings option -benches $good -levels 3] status output
report unknown_option [expr {$status == 2 && [string match "*unknown option*" $output]}] "exit $status: $output"

finish
