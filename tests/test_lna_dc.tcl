# LNA dc bench on stub cells

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib check.tcl]
source [file join $here lib bench_deck.tcl]
source [file join $root sizing library.tcl]

set kit ihp-sg13g2
set pdk_root [::bsnim::spice::pdk_root]
set cases [file join $here cases lna_dc]
set bench [file join $root blocks lna bench dc.sp]
set work [file join $root build tests lna_dc]
file delete -force $work
file mkdir $work
set figures {idd_ma stage1_ma m2_ma m1n_headroom_v m1p_headroom_v m2_headroom_v m3_headroom_v headroom_v}

# Run the bench on a stub at the typical corner, with probes of the
# stub's own sources; returns the run's error and every figure
proc run_bench {stub} {
    global cases bench work kit pdk_root figures
    set folder [file join $work $stub]
    set header [list "* dc bench on $stub" \
        {*}[typical_sections] ".param vdd=1.2" ".include [file join $cases $stub.spice]"]
    set probes [list "let drain_ma = -1e3 * i(v.xdut.vd1)" {echo "probe_drain_ma = $&drain_ma"}]
    bench_deck $folder $bench $header $probes
    set problem ""
    if {[catch {::bsnim::spice::execute $folder deck.sp [auto_execok ngspice] $pdk_root $kit $stub} message]} {
        set problem $message
    }
    set output [::bsnim::spice::printed $folder]
    set values [dict create]
    foreach name [concat $figures probe_drain_ma] {
        if {![catch {::bsnim::spice::scalar $output $name} value]} {
            dict set values $name $value
        }
    }
    puts [format "%-12s %s" $stub [expr {$problem eq "" ? $values : "failed: $problem"}]]
    dict create problem $problem figures $values
}

# Check the supply current, the two stage currents and the least headroom
foreach {stub least} {m1n_least m1n m3_least m3} {
    set run [run_bench $stub]
    if {[dict get $run problem] ne "" || [dict size [dict get $run figures]] < [llength $figures] + 1} {
        report ${stub}_ran 0 "[dict get $run problem], figures [dict get $run figures]"
        continue
    }
    set values [dict get $run figures]
    report ${stub}_supply [expr {abs([dict get $values idd_ma] - 1.0) < 1e-6}] \
        "idd_ma [dict get $values idd_ma], 1.2 V over 1.2 kohm is 1.0 mA"
    report ${stub}_stage1 [expr {abs([dict get $values stage1_ma] - [dict get $values probe_drain_ma]) < 1e-6
        && [dict get $values stage1_ma] > 0}] \
        "stage1_ma [dict get $values stage1_ma], M1N's drain source carries [dict get $values probe_drain_ma] mA"
    report ${stub}_m2 [expr {abs([dict get $values m2_ma] - 3.0) < 1e-6}] \
        "m2_ma [dict get $values m2_ma], 3 mA driven through L2 from M3's side"
    set margins [lmap device {m1n m1p m2 m3} {dict get $values ${device}_headroom_v}]
    set least [lindex {m1n m1p m2 m3} [lsearch -exact $margins [tcl::mathfunc::min {*}$margins]]]
    report ${stub}_least_is_$least [expr {[dict get $values headroom_v] == [dict get $values ${least}_headroom_v]
        && $least eq [lindex [split $stub _] 0]}] "headroom_v [dict get $values headroom_v], margins $margins"
}

# Fail without the cell
set run [run_bench no_cell]
report no_cell_fails [expr {[dict get $run problem] ne "" && ![dict exists $run figures idd_ma]}] \
    "problem '[dict get $run problem]', figures [dict get $run figures]"

finish
