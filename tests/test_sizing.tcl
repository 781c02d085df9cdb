# BSNIM hand sizing: width pick, bounds, ladder check, device table,
# command line, noise parameters, available gain, coil and complex helpers

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib check.tcl]
lappend auto_path $root
package require mandrel
mandrel::kit::use ihp-sg13g2
source [file join $root sizing library.tcl]
set cases [file join $here cases sizing]

# Width pick. Targets and Re{Zopt*} in ohm, widths in um. With a target
# of 50 ohm, n12 (45 ohm) is nearest; n8 (55 ohm) and n12 tie at 5 ohm
# in the second list, where the narrower n8 must win.
set spread {
    {name n4 width 84 re 120.0}
    {name n8 width 168 re 60.0}
    {name n12 width 252 re 45.0}
    {name n16 width 336 re 30.0}
}
set forward [dict get [::bsnim::pick $spread 50.0] name]
set backward [dict get [::bsnim::pick [lreverse $spread] 50.0] name]
set shuffled [dict get [::bsnim::pick [lmap i {2 0 3 1} {lindex $spread $i}] 50.0] name]
report pick_nearest_either_order [expr {$forward eq "n12" && $backward eq "n12" && $shuffled eq "n12"}] \
    "picked $forward, $backward (reversed) and $shuffled (shuffled); expected n12"

set tie {
    {name n8 width 168 re 55.0}
    {name n12 width 252 re 45.0}
}
set forward [dict get [::bsnim::pick $tie 50.0] name]
set backward [dict get [::bsnim::pick [lreverse $tie] 50.0] name]
report pick_tie_goes_to_narrower [expr {$forward eq "n8" && $backward eq "n8"}] \
    "picked $forward and $backward (reversed); expected n8"

expect_error pick_empty_list_fails "*no candidates*" {::bsnim::pick {} 50.0}
expect_error pick_garbled_re_fails "*n8*not a number*4o.5*" \
    {::bsnim::pick {{name n4 width 84 re 120.0} {name n8 width 168 re 4o.5}} 50.0}

# Headroom bound: 50 mV of VDS - VDSsat on each device. All margins but
# the one under test are 200 mV; the total is 6 mA, under the 8 mA limit.
proc run_with {key value} {
    set run [dict create m1n_margin 0.200 m1p_margin 0.200 m2_margin 0.200 m3_margin 0.200 total 6e-3]
    dict set run $key $value
    return $run
}
foreach device {M1N M1P M2 M3} {
    set key "[string tolower $device]_margin"
    set lines [::bsnim::check_bounds typical [run_with $key 0.0499]]
    report headroom_[string tolower $device]_0.0499V_flagged \
        [expr {[llength $lines] == 1 && [string match "*$device *" [lindex $lines 0]]}] \
        "failure lines: '[join $lines {; }]'"
    set lines [::bsnim::check_bounds typical [run_with $key 0.0501]]
    report headroom_[string tolower $device]_0.0501V_passes [expr {[llength $lines] == 0}] \
        "failure lines: '[join $lines {; }]'"
}
# The bound is "at least 50 mV", so exactly 50 mV passes
set lines [::bsnim::check_bounds typical [run_with m1n_margin 0.050]]
report headroom_m1n_0.0500V_passes [expr {[llength $lines] == 0}] "failure lines: '[join $lines {; }]'"
expect_error headroom_missing_figure_fails "*headroom figure for M2*" \
    {::bsnim::check_bounds typical [dict remove [run_with total 6e-3] m2_margin]}
expect_error current_missing_figure_fails "*total current*" \
    {::bsnim::check_bounds typical [dict remove [run_with total 6e-3] total]}

# Current bound: the total must stay under 8 mA
set lines [::bsnim::check_bounds typical [run_with total 7.999e-3]]
report current_7.999mA_passes [expr {[llength $lines] == 0}] "failure lines: '[join $lines {; }]'"
foreach {label total} {8.000mA 8.0e-3 8.001mA 8.001e-3} {
    set lines [::bsnim::check_bounds typical [run_with total $total]]
    report current_${label}_flagged \
        [expr {[llength $lines] == 1 && [string match "*total current*" [lindex $lines 0]]}] \
        "failure lines: '[join $lines {; }]'"
}

# LC bound of eq. 22 at fc = 3.6 GHz: L1 C1 and Lg (Cgs + Cgd) within 5%
# of 1/(2 pi fc)^2 = 1.9545e-21 s^2. L1 is 2 nH; Cgs 210 fF and Cgd
# 100 fF give 310 fF, so Lg is near 6.3 nH. Each case puts one product
# off by the factor given and keeps the other on target.
set fc 3.6e9
set lc_target [expr {1.0 / (2 * acos(-1) * $fc) ** 2}]
proc ladder_off {l1c1_factor lgc_factor} {
    global lc_target
    dict create l1 2e-9 c1 [expr {$lc_target * $l1c1_factor / 2e-9}] c1_across L1 \
        lg [expr {$lc_target * $lgc_factor / 310e-15}] cgs 210e-15 cgd 100e-15
}
foreach {name l1c1 lgc pattern} {
    l1c1_plus_5.1pct  1.051 1.0 "*L1 C1*+5.1% off*"
    l1c1_minus_5.1pct 0.949 1.0 "*L1 C1*-5.1% off*"
    lgc_plus_5.1pct   1.0 1.051 "*Lg (Cgs + Cgd)*+5.1% off*"
    lgc_minus_5.1pct  1.0 0.949 "*Lg (Cgs + Cgd)*-5.1% off*"
} {
    expect_error ladder_${name}_fails $pattern [list ::bsnim::check_ladder [ladder_off $l1c1 $lgc] $fc]
}
foreach {name l1c1 lgc} {
    l1c1_plus_4.9pct  1.049 1.0
    l1c1_minus_4.9pct 0.951 1.0
    lgc_plus_4.9pct   1.0 1.049
    lgc_minus_4.9pct  1.0 0.951
} {
    set ok [expr {![catch {::bsnim::check_ladder [ladder_off $l1c1 $lgc] $fc} message]}]
    report ladder_${name}_passes $ok $message
}

# The plan's earlier first values. L1 2 nH with C1 0.975 pF gives
# L1 C1 = 1.95e-21 s^2, 0.2% under the target. C1 drawn in series with
# L1 must fail on its placement even with Lg on target (6.30 nH with
# 310 fF). Lg 2 nH with 310 fF gives 6.2e-22 s^2, 68% under the target,
# where eq. 22 asks 6.3 nH.
set plan_series [dict create l1 2e-9 c1 0.975e-12 c1_across series lg 6.30e-9 cgs 210e-15 cgd 100e-15]
expect_error plan_c1_in_series_fails "*C1*across L1*series*" [list ::bsnim::check_ladder $plan_series $fc]
set plan_lg [dict create l1 2e-9 c1 0.975e-12 c1_across L1 lg 2e-9 cgs 210e-15 cgd 100e-15]
expect_error plan_lg_2nH_fails "*Lg (Cgs + Cgd)*-68.3% off*" [list ::bsnim::check_ladder $plan_lg $fc]

# Device table. good.txt is the control: the broken cases are copies of
# it, so that each fails only for the fault it holds.
if {[expect_value table_good_reads [list ::bsnim::table::read [file join $cases good.txt]] good]} {
    report table_good_reads [dict exists $good pairs typical n4 n_gm_um] "no pair typical n4 in '$good'"
}
expect_error table_missing_file_fails "*no file*absent.txt*" \
    [list ::bsnim::table::read [file join $cases absent.txt]]
expect_error table_garbled_number_fails "*n_gm_um is not a number: '3.0q'*" \
    [list ::bsnim::table::read [file join $cases garbled_number.txt]]
expect_error table_cut_in_pair_fails "*unreadable line 8 *" \
    [list ::bsnim::table::read [file join $cases cut_in_pair.txt]]
expect_error table_unknown_entry_fails "*unknown entry 'stage3'*" \
    [list ::bsnim::table::read [file join $cases unknown_entry.txt]]
expect_error table_stage2_without_candidate_fails "*line 9 *has 3 fields, not 4*" \
    [list ::bsnim::table::read [file join $cases stage2_old_format.txt]]
expect_error table_no_resistors_fails "*typical has no resistors record*" \
    [list ::bsnim::table::read [file join $cases no_resistors.txt]]

# Stage-2 pick by the vcas bound: vcas_need + VSDsat at most VDD - 50 mV,
# 1.150 V at 1.2 V, at every corner. Every record below sums to 1.000 V
# (150 mV clear) unless a case sets it; the candidate under test is moved
# with VSDsat alone, so that vcas_need stays 0.75 V.
proc stage2_table {sums} {
    set table [dict create]
    foreach corner {typical slow_hot} {
        foreach nf {60 80 100 120} {
            set sum 1.000
            if {[dict exists $sums $corner n$nf]} {
                set sum [dict get $sums $corner n$nf]
            }
            dict set table $corner n$nf [dict create vcas_need 0.75 m3_vgs 0.55 m2_vdss 0.15 \
                source_vdss [expr {$sum - 0.75}]]
        }
    }
    return $table
}
set two_corners {typical {temp 27 vdd 1.2} slow_hot {temp 85 vdd 1.2}}
proc pick_name {sums {candidates {60 80 100 120}} {corners ""}} {
    if {$corners eq ""} {
        set corners $::two_corners
    }
    dict get [::bsnim::pick_stage2 [stage2_table $sums] $corners $candidates] name
}
foreach {label sum expected} {1.1501V_misses 1.1501 n80 1.1500V_meets 1.1500 n60 1.1499V_meets 1.1499 n60} {
    set forward [pick_name [dict create slow_hot [dict create n60 $sum]]]
    set backward [pick_name [dict create slow_hot [dict create n60 $sum]] {120 100 80 60}]
    report stage2_n60_${label} [expr {$forward eq $expected && $backward eq $expected}] \
        "picked $forward and $backward (list reversed); expected $expected"
}
# The worst corner is named in the failure, whichever corner it is and
# in either order of the corners
foreach {worst other} {typical slow_hot slow_hot typical} {
    foreach order [list [list $worst $other] [list $other $worst]] {
        set corners [dict create [lindex $order 0] {temp 27 vdd 1.2} [lindex $order 1] {temp 27 vdd 1.2}]
        set sums [dict create $worst {n60 1.1700 n80 1.1700 n100 1.1700 n120 1.1520} \
            $other {n60 1.1600 n80 1.1600 n100 1.1600 n120 1.1510}]
        expect_error stage2_none_meets_names_${worst}_[join $order _] \
            "*nearest n120 at $worst: vcas_need 0.7500 V + VSDsat 0.4020 V = 1.1520 V, 2.0 mV over 1.1500 V*" \
            [list ::bsnim::pick_stage2 [stage2_table $sums] $corners {60 80 100 120}]
    }
}
# The nearest candidate is the one with the least worst excess, in either
# order of the list
set sums [dict create slow_hot {n60 1.1600 n80 1.1503 n100 1.1508 n120 1.1505}]
foreach candidates {{60 80 100 120} {120 100 80 60}} {
    expect_error "stage2_nearest_is_n80_[join $candidates _]" "*nearest n80 at slow_hot*0.3 mV over*" \
        [list ::bsnim::pick_stage2 [stage2_table $sums] $two_corners $candidates]
}
# Between 80 and 100: 100 when 80 clears the bound by less than 20 mV
foreach {label sum expected} {19.9mV 1.1301 n100 20.0mV 1.1300 n80 20.1mV 1.1299 n80} {
    set got [pick_name [dict create typical [dict create n60 1.2 n80 $sum]]]
    report stage2_n80_slack_${label} [expr {$got eq $expected}] "picked $got; expected $expected"
}
set got [pick_name [dict create typical {n60 1.2 n80 1.1400 n100 1.1501}]]
report stage2_n80_kept_when_n100_misses [expr {$got eq "n80"}] "picked $got; expected n80"
set got [pick_name [dict create typical {n60 1.2 n80 1.2 n100 1.1200 n120 1.0}]]
report stage2_n100_when_n80_misses [expr {$got eq "n100"}] "picked $got; expected n100"
expect_error stage2_empty_list_fails "*no candidates*" {::bsnim::pick_stage2 [stage2_table {}] $two_corners {}}
expect_error stage2_garbled_candidate_fails "*whole number*'8o'*" \
    {::bsnim::pick_stage2 [stage2_table {}] $two_corners {60 8o}}
expect_error stage2_missing_candidate_fails "*no n140 at typical*" \
    {::bsnim::pick_stage2 [stage2_table {}] $two_corners {60 140}}
set garbled [stage2_table {}]
dict set garbled slow_hot n60 source_vdss 0.2x5
expect_error stage2_garbled_figure_fails "*source_vdss of n60 at slow_hot is not a number: '0.2x5'*" \
    [list ::bsnim::pick_stage2 $garbled $two_corners {60 80}]
set missing [stage2_table {}]
dict unset missing typical n80 m3_vgs
expect_error stage2_missing_figure_fails "*n80 at typical has no m3_vgs*" \
    [list ::bsnim::pick_stage2 $missing $two_corners {60 80}]

# Gate feed bound: at least 200 kohm at typical
foreach {label r count} {199.9k 199.9e3 1 200.0k 200.0e3 0 200.1k 200.1e3 0} {
    set lines [::bsnim::check_feed [dict create typical [dict create feed_r $r]]]
    report feed_${label}_[expr {$count ? "flagged" : "passes"}] \
        [expr {[llength $lines] == $count && ($count == 0 || [string match "*gate feed of 199.9 kohm*" [lindex $lines 0]])}] \
        "failure lines: '[join $lines {; }]'"
}
expect_error feed_missing_fails "*no feed resistance at typical*" \
    {::bsnim::check_feed [dict create slow_hot {feed_r 218e3}]}
expect_error feed_garbled_fails "*not a number: '2e5k'*" \
    {::bsnim::check_feed [dict create typical {feed_r 2e5k}]}

# Hand noise of a gate feed.
#   r = 200 kohm at 290 K from 50 ohm: dF = 50 / 200e3 = 2.5e-4
#   r = 218467 ohm at 358.15 K from 52.2 + j159.7 ohm:
#     |zs|^2 = 2724.84 + 25504.09 = 28228.93 ohm^2; r Re{zs} = 1.140398e7
#     dF = 358.15/290 * 28228.93 / 1.140398e7 = 1.235 * 2.475354e-3 = 3.05706e-3
report feed_noise_50ohm [near [::bsnim::feed_noise 200e3 290.0 {50.0 0.0}] 2.5e-4 1e-6] \
    "dF [::bsnim::feed_noise 200e3 290.0 {50.0 0.0}], hand value 2.5e-4"
report feed_noise_gates_hot [near [::bsnim::feed_noise 218467 358.15 {52.2 159.7}] 3.05706e-3 1e-4] \
    "dF [::bsnim::feed_noise 218467 358.15 {52.2 159.7}], hand value 3.05706e-3"
expect_error feed_noise_no_resistance_fails "*must be positive*" {::bsnim::feed_noise 200e3 290.0 {0.0 50.0}}

# The second noise-parameter table of a report, read back by its header
# and held to the figures that each column names, from the device table:
# a column off by more than its printed rounding is a difference. A
# report with no such table fails.
proc noise_table_differences {path table} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set start [lsearch -regexp $lines {^corner\s+GHz\s}]
    set picked [lsearch -inline -regexp $lines {<- picked}]
    if {$start < 0 || $picked eq ""} {
        error "noise table: no table or no pick in $path"
    }
    set pick [lindex $picked 0]
    set header [lindex $lines $start]
    set differences {}
    set rows 0
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string trim $line] eq ""} {
            break
        }
        if {[llength $line] != [llength $header]} {
            error "noise table: row '$line' does not fit the header"
        }
        incr rows
        set row [dict create]
        foreach name $header value $line {
            dict set row $name $value
        }
        set corner [dict get $row corner]
        set f [expr {[dict get $row GHz] * 1e9}]
        set tag ""
        foreach at $::bsnim::setting::frequencies name {lo mid hi} {
            if {abs($at - $f) < 1e6} {
                set tag $name
            }
        }
        if {$tag eq ""} {
            error "noise table: no frequency of the sizing at [dict get $row GHz] GHz"
        }
        set t [expr {[dict get $table corners $corner temp] + 273.15}]
        set pn [::bsnim::pair_noise [dict get $table pairs $corner $pick] $f $t $tag]
        set expected [dict create \
            Re_hand [lindex [dict get $pn hand zopt_conj] 0] Im_hand [lindex [dict get $pn hand zopt_conj] 1] \
            Re_sim [lindex [dict get $pn sim zopt_conj] 0] Im_sim [lindex [dict get $pn sim zopt_conj] 1] \
            NFmin_h [dict get $pn hand nfmin_db] NFmin_s [dict get $pn sim nfmin_db] \
            Rn_h [dict get $pn hand rn] Rn_s [dict get $pn sim rn]]
        dict for {name value} $expected {
            if {![dict exists $row $name]} {
                error "noise table: no column $name in $path"
            }
            set printed [dict get $row $name]
            set step [expr {[string match NFmin* $name] ? 0.0005 : 0.05}]
            if {abs($printed - $value) > $step * 1.01} {
                lappend differences [format "%s %s GHz %s: printed %s, value %.4f" $corner [dict get $row GHz] $name $printed $value]
            }
        }
    }
    if {$rows == 0} {
        error "noise table: the table in $path has no rows"
    }
    return $differences
}
set committed [::bsnim::table::read [file join $root sizing devices.tcl]]
if {[expect_value noise_table_committed [list noise_table_differences [file join $root sizing report.txt] $committed] found]} {
    report noise_table_committed [expr {[llength $found] == 0}] [join $found "; "]
}
if {[expect_value noise_table_mislabelled [list noise_table_differences [file join $cases report_mislabelled.txt] $committed] found]} {
    report noise_table_mislabelled [expr {[llength $found] > 0}] "the header Re_hand Re_sim Im_hand Im_sim was read as right"
}
expect_error noise_table_missing_fails "*no table*" [list noise_table_differences [file join $cases good.txt] $committed]
expect_error noise_table_short_row_fails "*does not fit*" \
    [list noise_table_differences [file join $cases report_short_row.txt] $committed]

# The committed report against the committed table and sizes file: the
# stage-2 pick is the one pick_stage2 makes on the table, every printed
# margin is VDD - vcas_need - VSDsat of the table, and the feed's noise
# from the runs of the deck is within a factor of 1.5 of the hand figure.
# The rhigh model's heads in series with its end capacitance add about a
# third at 5.4 GHz, so a factor of 2 falls outside.
proc report_stage2 {path table sizes_path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set start [lsearch -regexp $lines {^candidate\s+corner\s+vcas_need}]
    if {$start < 0} {
        error "report: no stage-2 table in $path"
    }
    set picked ""
    set differences {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {![regexp {^(n\d+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+(\S+)\s+\S+\s+(\S+)} $line -> name corner need vdss margin]} {
            break
        }
        if {[string match "*<- picked*" $line]} {
            set picked $name
        }
        set record [dict get $table stage2 $corner $name]
        set expected [expr {1e3 * ([dict get $table corners $corner vdd] - [dict get $record vcas_need] - [dict get $record source_vdss])}]
        if {abs($margin - $expected) > 0.051} {
            lappend differences "$name $corner margin $margin mV, table $expected mV"
        }
    }
    set feed ""
    foreach line $lines {
        if {[regexp {its noise factor (\S+), by hand (\S+)} $line -> run hand]} {
            set feed [list $run $hand]
        }
    }
    if {$picked eq "" || $feed eq ""} {
        error "report: no stage-2 pick or no feed line in $path"
    }
    set sizes [dict create]
    namespace eval ::report_sizes [list set sizes {}]
    namespace eval ::report_sizes [list source $sizes_path]
    dict create picked $picked differences $differences feed $feed nf2 [dict get $::report_sizes::sizes M2 nf]
}
if {[expect_value report_stage2_committed [list report_stage2 [file join $root sizing report.txt] $committed \
        [file join $root blocks lna sizes.tcl]] found]} {
    set pick [dict get [::bsnim::pick_stage2 [dict get $committed stage2] [dict get $committed corners] \
        $::bsnim::setting::stage2_candidates] name]
    report report_stage2_pick [expr {[dict get $found picked] eq $pick && "n[dict get $found nf2]" eq $pick}] \
        "report picks [dict get $found picked], sizes file n[dict get $found nf2], the table gives $pick"
    report report_stage2_margins [expr {[llength [dict get $found differences]] == 0}] [join [dict get $found differences] "; "]
    lassign [dict get $found feed] run hand
    report report_feed_noise_against_hand [expr {$run / $hand <= 1.5 && $hand / $run <= 1.5}] \
        "feed noise factor $run from the runs, $hand by hand"
}
expect_error report_stage2_missing_fails "*no stage-2 table*" \
    [list report_stage2 [file join $cases report_mislabelled.txt] $committed [file join $root blocks lna sizes.tcl]]

# Command line with an unknown kit: it must stop before it writes
# anything, with a message naming the kit
set out [file join $root build tests sizing]
file mkdir $out
file delete [file join $out sizes.tcl] [file join $out report.txt]
set status 0
try {
    set message [exec [info nameofexecutable] [file join $root sizing bsnim.tcl] -kit nokit \
        -table [file join $root sizing devices.tcl] -sizes [file join $out sizes.tcl] \
        -report [file join $out report.txt] 2>@1]
} trap CHILDSTATUS {message details} {
    set status [lindex [dict get $details -errorcode] 2]
}
report cli_nokit_fails [expr {$status != 0 && [string match "*unknown kit 'nokit'*" $message]}] \
    "status $status, message '$message'"
report cli_nokit_writes_nothing \
    [expr {![file exists [file join $out sizes.tcl]] && ![file exists [file join $out report.txt]]}] \
    "sizes.tcl or report.txt was written under build/tests/sizing"

# Noise parameters at one point, worked out in these comments.
#   gm = 40 mS, Cgs = 250 fF, Cgd = 100 fF, Rg = 2 ohm, f = 3.6 GHz
#   sid = 4 k T0 gm with T0 = 290 K, no induced gate noise (sig = 0, cigid = 0)
#   Rnd = sid / (4 k T0 gm^2) = 1 / gm = 25 ohm
#   kappa = 0, so C_N = Cgs + Cgd = 350 fF and |c| = 1
#   w = 2 pi 3.6e9 = 2.26195e10 rad/s
#   w C = 2.26195e10 * 350e-15 = 7.91681e-3 S
#   1/(w C) = 126.313 ohm; (1/(w C))^2 = 15955.1 ohm^2; (w C)^2 = 6.26759e-5 S^2
# At t = 290 K the gate resistance noise is Rg' = Rg = 2 ohm:
#   Rg'/Rnd = 2 / 25 = 0.08
#   Re{Zopt*} = sqrt(Rg^2 + (Rg'/Rnd)/(w C)^2) = sqrt(4 + 0.08 * 15955.1)
#             = sqrt(4 + 1276.41) = sqrt(1280.41) = 35.783 ohm
#   Im{Zopt*} = -1/(w C) = -126.313 ohm
#   Gn = Rnd (w C)^2 = 25 * 6.26759e-5 = 1.56690e-3 S
#   Fmin = 1 + 2 Gn (Re{Zopt} + Rg) = 1 + 2 * 1.56690e-3 * 37.783 = 1.11840
#   NFmin = 10 log10(1.11840) = 0.4860 dB
# At t = 358.15 K the noise term takes Rg' = 2 * 358.15 / 290 = 2.470 ohm;
# the Rg^2 term and the Fmin term keep Rg = 2 ohm:
#   Rg'/Rnd = 2.470 / 25 = 0.09880
#   Re{Zopt*} = sqrt(4 + 0.09880 * 15955.1) = sqrt(4 + 1576.36)
#             = sqrt(1580.36) = 39.754 ohm
#   Im{Zopt*} and Gn as at 290 K
#   Fmin = 1 + 2 * 1.56690e-3 * (39.754 + 2) = 1.13085
#   NFmin = 10 log10(1.13085) = 0.5340 dB
# With Rg' and Rg swapped, Re{Zopt*} would be sqrt(2.470^2 + 1276.41)
# = 35.81 ohm, 10% under 39.754 ohm.
set k 1.380649e-23
set point [dict create gm 40e-3 rg 2.0 cgs 250e-15 cgd 100e-15 \
    sid [expr {4 * $k * 290.0 * 40e-3}] sig 0.0 cigid 0.0]
foreach {label t re im gn nfmin} {
    290K    290.0  35.783 -126.313 1.56690e-3 0.4860
    358.15K 358.15 39.754 -126.313 1.56690e-3 0.5340
} {
    if {![expect_value noise_${label} [list ::bsnim::noise_parameters $point 3.6e9 $t] np]} {
        continue
    }
    lassign [dict get $np zopt_conj] got_re got_im
    report noise_${label}_re_zopt [near $got_re $re 0.01] "Re{Zopt*} $got_re ohm, hand value $re ohm"
    report noise_${label}_im_zopt [near $got_im $im 0.01] "Im{Zopt*} $got_im ohm, hand value $im ohm"
    report noise_${label}_gn [near [dict get $np gn] $gn 0.01] "Gn [dict get $np gn] S, hand value $gn S"
    report noise_${label}_nfmin [near [dict get $np nfmin_db] $nfmin 0.01] \
        "NFmin [dict get $np nfmin_db] dB, hand value $nfmin dB"
}

# Available gain from a 50 ohm source.
#   Series 10 ohm: Zout = 50 + 10 = 60 ohm; Voc = Vs, so
#   Ga = (Vs^2 / (4 * 60)) / (Vs^2 / (4 * 50)) = 50/60 = 0.8333
#   Shunt 200 ohm: Zout = 50 || 200 = 40 ohm; Voc = Vs * 200/250, so
#   Ga = (0.64 Vs^2 / (4 * 40)) / (Vs^2 / (4 * 50)) = 200/250 = 0.8
# A lossy passive two-port at 290 K has F = 1/Ga.
if {[expect_value available_series_10ohm {::bsnim::available [::bsnim::series {10.0 0}] 50.0} av]} {
    report available_series_10ohm [expr {[near [dict get $av ga] [expr {50.0 / 60.0}] 1e-6] \
        && [near [lindex [dict get $av zout] 0] 60.0 1e-6] && abs([lindex [dict get $av zout] 1]) < 1e-9}] \
        "Ga [dict get $av ga], Zout [dict get $av zout] ohm; hand values 0.8333 and 60 ohm"
    set f [::bsnim::passive_noise_factor [dict get $av ga] 290.0]
    report passive_noise_factor_series_10ohm [near $f [expr {60.0 / 50.0}] 1e-6] "F $f, hand value 1.2"
}
if {[expect_value available_shunt_200ohm {::bsnim::available [::bsnim::shunt [list [expr {1.0 / 200}] 0]] 50.0} av]} {
    report available_shunt_200ohm [expr {[near [dict get $av ga] 0.8 1e-6] \
        && [near [lindex [dict get $av zout] 0] 40.0 1e-6]}] \
        "Ga [dict get $av ga], Zout [dict get $av zout] ohm; hand values 0.8 and 40 ohm"
    set f [::bsnim::passive_noise_factor [dict get $av ga] 290.0]
    report passive_noise_factor_shunt_200ohm [near $f 1.25 1e-6] "F $f, hand value 1.25"
}

# Mohan current-sheet inductance of one octagon, worked out here:
#   n = 3.5 turns, w = 10 um, s = 2 um, dout = 200 um
#   span = 2 n w + 2 (n - 1) s = 70 um + 10 um = 80 um; din = 120 um
#   davg = (200 + 120) / 2 = 160 um; rho = (200 - 120) / (200 + 120) = 0.25
#   ln(2.29 / 0.25) = ln(9.16) = 2.21485; 0.19 * 0.25^2 = 0.011875; sum 2.22672
#   mu0 n^2 = 4 pi 1e-7 * 12.25 = 1.53938e-5 H/m
#   L = 1.53938e-5 * 160e-6 * 1.07 / 2 * 2.22672 = 2.9342 nH
set l [::bsnim::mohan 3.5 200e-6 80e-6]
report mohan_octagon_3.5_turns [near $l 2.9342e-9 0.01] "L $l H, hand value 2.9342e-9 H"
expect_error coil_zero_width_fails "*width must be positive*" \
    {::bsnim::coil 2e-9 0 2e-6 0.01 3e-6 5.4e9}
expect_error coil_not_number_fails "*not a number: 'two'*" \
    {::bsnim::coil two 20e-6 2e-6 0.01 3e-6 5.4e9}

# Complex helpers
expect_error cdiv_by_zero_fails "*zero*" {::bsnim::cdiv {1 2} {0 0}}
set z [::bsnim::impedance {0 0} 50.0]
report impedance_sopt_zero_is_50ohm [expr {[near [lindex $z 0] 50.0] && abs([lindex $z 1]) < 1e-12}] \
    "Zopt $z ohm"
set np [::bsnim::from_sp 1.0 20.0 {0 0} 50.0]
report from_sp_sopt_zero_is_50ohm \
    [expr {[near [lindex [dict get $np zopt_conj] 0] 50.0] && abs([lindex [dict get $np zopt_conj] 1]) < 1e-12}] \
    "Zopt* [dict get $np zopt_conj] ohm"

# Noise correlation in the chain form. A series resistor of 25 ohm ahead
# of a noiseless two-port reads F = 1 + R Gs = 1.5 from 50 ohm.
set c [::bsnim::behind_series {0 0 0 0} {25 0}]
set f [::bsnim::correlated_factor $c {0.02 0}]
report series_25ohm_reads_1.5 [near $f 1.5] "F $f, hand value 1.5"
# A matched 3 dB T pad (8.5786 ohm in series either side of 141.42 ohm
# to ground) has Ga 1/2, so F = 2 at the reference temperature
set c [::bsnim::behind_series {0 0 0 0} {8.5786 0}]
set c [::bsnim::behind_shunt $c [list [expr {1 / 141.4214}] 0]]
set c [::bsnim::behind_series $c {8.5786 0}]
set f [::bsnim::correlated_factor $c {0.02 0}]
report pad_3dB_reads_2 [near $f 2.0 1e-4] "F $f, hand value 2"
# Parameters survive the round trip, and F at 50 ohm follows
# F = Fmin + Rn/Gs |Ys - Yopt|^2: 1.5 + 20/0.02 (0.005^2 + 0.004^2) = 1.541
set c [::bsnim::correlation 1.5 20 {0.015 -0.004}]
set back [::bsnim::uncorrelate $c]
report correlation_round_trip [expr {[near [dict get $back fmin] 1.5] && [near [dict get $back rn] 20] \
    && [near [lindex [dict get $back yopt] 0] 0.015] && [near [lindex [dict get $back yopt] 1] -0.004]}] "back $back"
set f [::bsnim::correlated_factor $c {0.02 0}]
report correlation_factor_at_50ohm [near $f 1.541] "F $f, hand value 1.541"
# A lossless series reactance ahead moves Zopt by minus the reactance and
# keeps Fmin: Zopt 50 + j50 ohm behind -j50 ohm becomes 50 + j100 ohm
set c [::bsnim::correlation 1.4 10 [::bsnim::cdiv {1.0 0.0} {50.0 50.0}]]
set back [::bsnim::uncorrelate [::bsnim::behind_series $c {0.0 -50.0}]]
set zopt [::bsnim::cdiv {1.0 0.0} [dict get $back yopt]]
report series_reactance_moves_zopt [expr {[near [lindex $zopt 0] 50.0 1e-6] && [near [lindex $zopt 1] 100.0 1e-6] \
    && [near [dict get $back fmin] 1.4]}] "Zopt $zopt, Fmin [dict get $back fmin]"
expect_error correlation_negative_rn_fails "*not those of*" {::bsnim::correlation 1.2 -1 {0.02 0}}
expect_error correlation_garbled_fails "*Rn is not a number: '2o'*" {::bsnim::correlation 1.2 2o {0.02 0}}
expect_error uncorrelate_zero_rn_fails "*Rn 0 is not positive*" {::bsnim::uncorrelate {0 0 0 0}}
expect_error factor_no_conductance_fails "*source conductance must be positive*" \
    {::bsnim::correlated_factor {10 0 0 0.001} {0 0.02}}

# Order of fitted ladders: first by how far NF - NFmin and NF pass their
# bounds (0.2 dB and 4.0 dB in the settings), then by the worst S11
proc worst_of {s11 nf gap} {
    dict create s11 [list $s11 typical 5.4e9] nf [list $nf slow_hot 5.4e9] gap [list $gap slow_hot 2.4e9]
}
set at [::bsnim::ladder_key [worst_of -15 3.5 $::bsnim::setting::gap_bound]]
set past [::bsnim::ladder_key [worst_of -15 3.5 [expr {$::bsnim::setting::gap_bound + 0.001}]]]
report ladder_gap_at_bound_not_over [expr {[lindex $at 0] == 0}] "key $at"
report ladder_gap_past_bound_over [expr {[lindex $past 0] > 0}] "key $past"
set nf_past [::bsnim::ladder_key [worst_of -15 [expr {$::bsnim::setting::nf_bound + 0.001}] 0.1]]
report ladder_nf_past_bound_over [expr {[lindex $nf_past 0] > 0}] "key $nf_past"
set a [::bsnim::ladder_key [worst_of -18 3.5 0.1]]
set b [::bsnim::ladder_key [worst_of -14 3.5 0.1]]
report ladder_lower_s11_first_either_order [expr {[::bsnim::ladder_better $a $b] && ![::bsnim::ladder_better $b $a]}] \
    "keys $a and $b"
set c [::bsnim::ladder_key [worst_of -25 3.5 0.25]]
report ladder_within_bounds_before_lower_s11 [expr {[::bsnim::ladder_better $b $c] && ![::bsnim::ladder_better $c $b]}] \
    "keys $b and $c"

# Worst figures of a ladder over stub runs: two corners of one row each,
# a noiseless input of 50 ohm behind 2 ohm in series, the ladder's L1 so
# large and C1 so small that the shunt barely loads the pad. The worse
# S11 is the corner whose input is 100 ohm, in either order of corners.
proc stub_run {z} {
    dict create temp 16.85 factor 1.0 lg 2e-9 rlg 0.0 \
        rows [list [dict create f 3.6e9 z $z c [::bsnim::behind_series {0 0 0 0} {2 0}]]]
}
set rcache [dict create 2e-9 0.0 1e-6 1e9]
set one [dict create typical [stub_run {50 0}] slow_hot [stub_run {100 0}]]
set two [dict create slow_hot [stub_run {100 0}] typical [stub_run {50 0}]]
set w1 [::bsnim::ladder_figures $one 1e-6 1e-18 2e-9 rcache]
set w2 [::bsnim::ladder_figures $two 1e-6 1e-18 2e-9 rcache]
# |(100 - 50)/(100 + 50)| = 1/3, -9.54 dB; F = 1 + 2/50 = 1.04, 0.170 dB
report ladder_worst_s11_either_order [expr {[lindex [dict get $w1 s11] 1] eq "slow_hot" \
    && [lindex [dict get $w2 s11] 1] eq "slow_hot" && [near [lindex [dict get $w1 s11] 0] -9.5424 1e-3]}] \
    "worst $w1 and $w2"
report ladder_nf_of_series_resistor [near [lindex [dict get $w1 nf] 0] 0.1703 1e-3] "worst $w1"
expect_error ladder_row_without_z_fails "*z*" {::bsnim::ladder_figures \
    [dict create typical [dict create temp 27 factor 1 lg 2e-9 rlg 0 rows [list [dict create f 3.6e9 c {2 0 0 0}]]]] \
    1e-6 1e-18 2e-9 rcache}

finish
