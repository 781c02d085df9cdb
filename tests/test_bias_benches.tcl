# Bias block benches on stub cells

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib check.tcl]
source [file join $here lib bench_deck.tcl]
source [file join $root sizing library.tcl]

set kit ihp-sg13g2
set pdk_root [::bsnim::spice::pdk_root]
set cases [file join $here cases bias_benches]
set work [file join $root build tests bias_benches]
file delete -force $work
file mkdir $work

# Names a bench prints, from its echo lines
proc printed_names {bench} {
    set channel [open [file join $::root blocks bias bench $bench.sp] r]
    set text [read $channel]
    close $channel
    set names [regexp -all -inline -line {^\s*echo\s+"(\w+)\s*=} $text]
    lmap {line name} $names {set name}
}

# Write a deck as signoff runs it: typical corner sections, the
# parameters, the stub and the bench after its title line
proc write_deck {folder bench stub parameters {cut ""}} {
    global cases
    set header [list "* $bench bench on [expr {$stub eq {} ? {no cell} : $stub}]" \
        {*}[typical_sections] \
        ".param [join [lmap {key value} $parameters {string cat $key = $value}]]"]
    if {$stub ne ""} {
        lappend header ".include [file join $cases $stub.spice]"
    }
    bench_deck $folder [file join $::root blocks bias bench $bench.sp] $header {} $cut
}

# Run a deck; returns the run's error (empty when it ran clean) and every
# figure it printed
proc run_bench {tag bench stub parameters {cut ""}} {
    global pdk_root kit work
    set folder [file join $work $tag]
    write_deck $folder $bench $stub $parameters $cut
    set problem ""
    if {[catch {::bsnim::spice::execute $folder deck.sp [auto_execok ngspice] $pdk_root $kit $tag} message]} {
        set problem $message
    }
    set output [::bsnim::spice::printed $folder]
    set figures [dict create]
    foreach name [printed_names $bench] {
        if {![catch {::bsnim::spice::scalar $output $name} value]} {
            dict set figures $name $value
        }
    }
    if {$problem eq ""} {
        set missing [lmap name [printed_names $bench] {
            expr {[dict exists $figures $name] ? [continue] : $name}
        }]
        if {[llength $missing] > 0} {
            set problem "$tag: no value for [join $missing {, }]"
        }
    }
    puts [format "%-26s %s" $tag [expr {$problem eq "" ? $figures : "failed: $problem"}]]
    flush stdout
    dict create problem $problem figures $figures
}

# Compare the figures of a clean run with the expected ones
proc expect_figures {name run expected} {
    if {[dict get $run problem] ne ""} {
        report $name 0 [dict get $run problem]
        return
    }
    set wrong {}
    dict for {figure value} $expected {
        set got [dict get $run figures $figure]
        if {abs($got - $value) > 1e-6 * max(abs($value), 1e-3)} {
            lappend wrong "$figure $got, $value expected"
        }
    }
    report $name [expr {[llength $wrong] == 0}] [join $wrong {; }]
}

# Check a figure against its limit, on the side expected
proc expect_side {name run figure limit past} {
    if {![dict exists $run figures $figure]} {
        report $name 0 "no $figure printed: [dict get $run problem]"
        return
    }
    set value [dict get $run figures $figure]
    set over [expr {$value > $limit}]
    report $name [expr {$over == $past}] \
        "$figure $value is [expr {$over ? {over} : {within}}] $limit"
}

# Expect a run that fails and prints no figure at all
proc expect_failure {name run} {
    set problem [dict get $run problem]
    report $name [expr {$problem ne "" && [dict size [dict get $run figures]] == 0}] \
        "problem '$problem', figures [dict get $run figures]"
}

set typical {vdd 1.2}

# Check the mirror ratio errors, the worst picked in both orders
set run [run_bench mirror_out1_worse mirror mirror_out1_worse $typical]
expect_figures mirror_output1_worse $run {ratio_error_pct 3.5 ratio1_error_pct 3.5 ratio2_error_pct -2.0 iref_ua 20}
set run [run_bench mirror_out2_worse mirror mirror_out2_worse $typical]
expect_figures mirror_output2_worse_sign_kept $run {ratio_error_pct -3.5 ratio1_error_pct 2.0 ratio2_error_pct -3.5 iref_ua 20}
set run [run_bench mirror_scaled mirror mirror_scaled $typical]
expect_figures mirror_against_reference $run {ratio_error_pct 0 ratio1_error_pct 0 ratio2_error_pct 0 iref_ua 25}

# Check the mirror figure just past and just inside 3%
set run [run_bench mirror_past mirror mirror_past $typical]
expect_figures mirror_past_value $run {ratio_error_pct 3.05 ratio2_error_pct 3.05}
expect_side mirror_past_3pct $run ratio_error_pct 3 1
set run [run_bench mirror_inside mirror mirror_inside $typical]
expect_figures mirror_inside_value $run {ratio_error_pct 2.95 ratio1_error_pct 2.95}
expect_side mirror_inside_3pct $run ratio_error_pct 3 0

# Check the output currents, the worst picked in both orders
set run [run_bench iout_out1_worse iout iout_out1_worse $typical]
expect_figures iout_output1_worse $run {error_pct 11 signed_error_pct 11 ibias1_ua 55.5 ibias2_ua 114 iref_ua 20 vcas_v 0.5}
set run [run_bench iout_out2_worse iout iout_out2_worse $typical]
expect_figures iout_output2_worse_magnitude $run {error_pct 11 signed_error_pct -11 ibias1_ua 52.5 ibias2_ua 106.8}

# Check the output current figure just past and just inside 10%
set run [run_bench iout_past iout iout_past $typical]
expect_figures iout_past_value $run {error_pct 10.1 signed_error_pct -10.1}
expect_side iout_past_10pct $run error_pct 10 1
set run [run_bench iout_inside iout iout_inside $typical]
expect_figures iout_inside_value $run {error_pct 9.9 signed_error_pct 9.9}
expect_side iout_inside_10pct $run error_pct 10 0

# Read back a known supply current off the nominal supply
set run [run_bench dc_known dc dc_known {vdd 1.08}]
expect_figures dc_supply_current $run {idd_ma 0.65}

# Check start-up on a reference that never settles and on steps just
# past and inside 1%
set ramp {vdd 1.2 ramp 1u}
set run [run_bench startup_slow startup startup_slow $ramp]
expect_side startup_never_settles $run settle_error_pct 1 1
report startup_never_settles_void [expr {[dict get $run problem] ne ""}] "the run was clean"
set run [run_bench startup_past startup startup_past $ramp]
expect_side startup_past_1pct $run settle_error_pct 1 1
report startup_past_value [expr {[dict exists $run figures settle_error_pct] && [near [dict get $run figures settle_error_pct] 1.05 1e-4]}] \
    "figures [dict get $run figures]"

# Give no settling time for a reference that ends outside 1%. The step
# overshoots through the band, and the last crossing is on its way out.
report startup_past_no_settle_time [expr {[dict get $run problem] ne "" || ![dict exists $run figures settle_us]}] \
    "settle_us [expr {[dict exists $run figures settle_us] ? [dict get $run figures settle_us] : {missing}}] printed for a reference 1.05% off at the end"
set run [run_bench startup_inside startup startup_inside $ramp]
expect_side startup_inside_1pct $run settle_error_pct 1 0
report startup_inside_clean [expr {[dict get $run problem] eq ""}] [dict get $run problem]
report startup_inside_value [expr {[dict exists $run figures settle_error_pct] && [near [dict get $run figures settle_error_pct] 0.95 1e-4]}] \
    "figures [dict get $run figures]"

# Fail every bench without its cell and with its control section cut
foreach {bench parameters cut} [list \
    mirror $typical {^op$} \
    iout $typical {^op$} \
    dc $typical {^op$} \
    startup $ramp {^tran }] {
    expect_failure ${bench}_missing_cell [run_bench ${bench}_missing_cell $bench "" $parameters]
    expect_failure ${bench}_cut_control [run_bench ${bench}_cut_control $bench mirror_inside $parameters $cut]
}


# Check the stage bench on the LNA's devices: the worse stage picked in
# both orders, and the least headroom on M2 and on M1N
proc stage_pick {name run} {
    if {[dict get $run problem] ne ""} {
        report $name 0 [dict get $run problem]
        return ""
    }
    set f [dict get $run figures]
    set stage1 [dict get $f stage1_error_pct]
    set stage2 [dict get $f stage2_error_pct]
    set worse [expr {abs($stage1) > abs($stage2) ? "stage1" : "stage2"}]
    set least m1n
    foreach device {m1p m2 m3} {
        if {[dict get $f ${device}_v] < [dict get $f ${least}_v]} {
            set least $device
        }
    }
    report ${name}_worst [near [dict get $f error_pct] [expr {max(abs($stage1), abs($stage2))}] 1e-4] \
        "error_pct [dict get $f error_pct], stages $stage1 and $stage2"
    report ${name}_least [near [dict get $f headroom_v] [dict get $f ${least}_v] 1e-4] \
        "headroom_v [dict get $f headroom_v], $least [dict get $f ${least}_v]"
    list $worse $least
}
set pick [stage_pick stages_stage1 [run_bench stages_stage1_worse stages stages_stage1_worse $typical]]
report stages_stage1_is_worse [expr {[lindex $pick 0] eq "stage1"}] "picked $pick"
set pick [stage_pick stages_stage2 [run_bench stages_stage2_worse stages stages_stage2_worse $typical]]
report stages_stage2_is_worse [expr {[lindex $pick 0] eq "stage2"}] "picked $pick"
set pick [stage_pick stages_m2 [run_bench stages_m2_least stages stages_m2_least $typical]]
report stages_m2_is_least [expr {[lindex $pick 1] eq "m2"}] "picked $pick"
set pick [stage_pick stages_m1n [run_bench stages_m1n_least stages stages_m1n_least [dict replace $typical vdd 1.08]]]
report stages_m1n_is_least [expr {[lindex $pick 1] eq "m1n"}] "picked $pick"

finish
