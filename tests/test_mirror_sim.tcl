# 1:4 mirror: ratio spread over 40 seeds against Pelgrom's law

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib check.tcl]
source [file join $here lib bench_deck.tcl]
source [file join $here lib pelgrom.tcl]
source [file join $root sizing library.tcl]
lappend auto_path $root
package require mandrel
mandrel::kit::use ihp-sg13g2

set kit ihp-sg13g2
set seeds 40
set pdk_root [::bsnim::spice::pdk_root]
set models [file join $pdk_root $kit libs.tech ngspice models]
set work [file join $root build tests mirror_sim]
file delete -force $work
file mkdir $work

# Read the sample's stated sizes and order
source [file join $root primitives cells.tcl]
set sample [dict get $centroid_samples mirror_n4]
set units [dict create]
foreach row [dict get $sample rows] {
    foreach unit $row {
        dict incr units $unit
    }
}
set diode [dict get $units A]
set output [dict get $units B]
set wf [dict get $sample wf]
set l [dict get $sample l]
puts "mirror_n4: $diode diode units and $output output units of $wf um by $l um"

# Hold the kit table's mismatch coefficients to the model library
check_mismatch_cards nmos [file join $models sg13g2_moslv_mismatch.lib] kit

# Write the bench deck on the committed schematic with one library section
proc write_deck {folder section lines} {
    global models root
    set probes [lmap probe {gm ids} {format {echo "%s = $&@n.xdut.xma1.nsg13_lv_nmos[%s]"} $probe $probe}]
    bench_deck $folder [file join $root primitives bench mirror.sp] [list "* mirror_n4 bench, $section" \
        ".lib [file join $models cornerMOSlv.lib] $section" {*}$lines ".temp 27" ".param vdd=1.2" \
        ".include [file join $root primitives mirror_n4.spice]"] $probes
}

# Run the nominal deck for the diode unit's gm and current
set folder [file join $work nominal]
write_deck $folder mos_tt {}
if {[catch {::bsnim::spice::execute $folder deck.sp [auto_execok ngspice] $pdk_root $kit mirror_nominal} log]} {
    report nominal_run 0 $log
    finish
}
set gm [::bsnim::spice::scalar $log gm]
set ids [::bsnim::spice::scalar $log ids]
set nominal [::bsnim::spice::scalar $log ratio_error_pct]
set gm_id [expr {$gm / $ids}]
puts [format "nominal: ratio error %+.3f%%, diode unit at %.2f uA with gm/Id %.3f /V" $nominal [expr {$ids * 1e6}] $gm_id]
report nominal_current [expr {abs($ids - 50e-6) < 0.5e-6}] "diode unit carries $ids A, 50 uA stated"

# Run one deck a seed with the kit's mismatch section
set errors {}
for {set seed 1} {$seed <= $seeds} {incr seed} {
    set folder [file join $work seed_$seed]
    write_deck $folder mos_tt_mismatch [list ".option seed=$seed"]
    if {[catch {::bsnim::spice::execute $folder deck.sp [auto_execok ngspice] $pdk_root $kit mirror_seed_$seed} log]} {
        report seed_$seed 0 $log
        finish
    }
    lappend errors [::bsnim::spice::scalar $log ratio_error_pct]
}
lassign [spread $errors] mean sigma
puts [format "bench over seeds 1 to %d: mean %+.3f%%, sigma %.3f%%, 3-sigma %.3f%%" $seeds $mean $sigma [expr {3 * $sigma}]]
report seeds_differ [expr {$sigma > 0}] "every seed gave the same ratio"

# Pelgrom's law for one unit, then the ratio of the two groups in percent
proc hand_sigma {gm_id wf l diode output} {
    expr {100 * [pelgrom_unit nmos $gm_id $wf $l] * sqrt(1.0 / $diode + 1.0 / $output)}
}
set hand [hand_sigma $gm_id $wf $l $diode $output]
set ratio [expr {$sigma / $hand}]
puts [format "hand: sigma %.3f%%, 3-sigma %.3f%%; bench over hand %.3f" $hand [expr {3 * $hand}] $ratio]
report pelgrom_agrees [expr {$ratio > 1 / 1.5 && $ratio < 1.5}] [format "bench 3-sigma %.3f%%, hand %.3f%%" [expr {3 * $sigma}] [expr {3 * $hand}]]

# Planted mistakes in the hand estimate must fall outside the factor
set planted [dict create \
    sigma_as_three_sigma [expr {3 * $hand}] \
    area_of_four_units [hand_sigma $gm_id [expr {4 * $wf}] $l $diode $output] \
    output_group_only [expr {$hand * sqrt(1.0 / $output) / sqrt(1.0 / $diode + 1.0 / $output)}]]
dict for {name value} $planted {
    set planted_ratio [expr {$sigma / $value}]
    report planted_$name [expr {$planted_ratio <= 1 / 1.5 || $planted_ratio >= 1.5}] \
        [format "bench over planted hand %.3f, inside the factor" $planted_ratio]
}

finish
