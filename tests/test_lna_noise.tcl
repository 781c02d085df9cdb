# LNA noise bench and its Lane fit

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib check.tcl]
source [file join $here lib bench_deck.tcl]
source [file join $root sizing library.tcl]
source [file join $here lib sp_noise.tcl]

set kit ihp-sg13g2
set pdk_root [::bsnim::spice::pdk_root]
set models [file join $pdk_root $kit libs.tech ngspice models]
set cases [file join $here cases lna_noise]
set bench [file join $root blocks lna bench noise.sp]
set lane [file join $root blocks lna bench lane.tcl]
set work [file join $root build tests lna_noise]
file delete -force $work
file mkdir $work

proc db {factor} {
    expr {10 * log10($factor)}
}

# Admittance of an impedance given as {R X}
proc admittance {impedance} {
    lassign $impedance r x
    set magnitude [expr {double($r * $r + $x * $x)}]
    list [expr {$r / $magnitude}] [expr {-$x / $magnitude}]
}

# F of a source admittance from Fmin (dB), Rn and Zopt
proc noise_factor {source fmin_db rn zopt} {
    lassign $source gs bs
    lassign [admittance $zopt] gopt bopt
    expr {pow(10, $fmin_db / 10.0) + $rn / $gs * (($gs - $gopt) ** 2 + ($bs - $bopt) ** 2)}
}

# Write one noise file of rows {frequency gs bs factor}
proc write_noise {path rows {header "frequency gs bs factor"}} {
    set channel [open $path w]
    puts $channel $header
    foreach row $rows {
        puts $channel [join [lmap value $row {
            expr {[string is double -strict $value] ? [format %.12e $value] : $value}
        }] " "]
    }
    close $channel
}

# Source impedances of the synthetic sets, after the 50 ohm direct one
set others {{25 0} {100 0} {50 50} {50 -50} {25 25} {25 -25}}

# Write a synthetic set. points holds, for each frequency, Fmin (dB), Rn,
# Zopt and an offset (dB) added to the direct run's F. Returns the folder.
proc write_set {name frequencies points impedances {reverse 0}} {
    set folder [file join $::work $name]
    file mkdir $folder
    set files [list noise_direct.txt]
    for {set index 1} {$index <= [llength $impedances]} {incr index} {
        lappend files noise_source_$index.txt
    }
    set order [lsearch -all $frequencies *]
    if {$reverse} {
        set impedances [lreverse $impedances]
        set order [lreverse $order]
    }
    set sources [concat [list {50 0}] $impedances]
    foreach file $files source $sources {
        set ys [admittance $source]
        set rows {}
        foreach index $order {
            lassign [lindex $points $index] fmin_db rn zopt offset
            set factor [noise_factor $ys $fmin_db $rn $zopt]
            if {$file eq "noise_direct.txt"} {
                set factor [expr {$factor * pow(10, $offset / 10.0)}]
            }
            lappend rows [list [lindex $frequencies $index] {*}$ys $factor]
        }
        write_noise [file join $folder $file] $rows
    }
    return $folder
}

# Run the post script on a folder, by argument or through SIGNOFF_DIR.
# Returns its status, figures, progress rows and error text.
proc run_lane {folder {through argument}} {
    set command [list [info nameofexecutable] $::lane]
    if {$through eq "argument"} {
        lappend command $folder
    }
    set errors [file join $::work lane.err]
    set status 0
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$through eq "environment"} {
        set ::env(SIGNOFF_DIR) $folder
    }
    try {
        set output [exec {*}$command 2> $errors]
    } trap CHILDSTATUS {output details} {
        set status [lindex [dict get $details -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    } finally {
        unset -nocomplain ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
    set figures [dict create]
    set progress [dict create]
    set unread {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[regexp {^(\S+) GHz: NF (\S+) dB at 50 ohm, NFmin (\S+) dB, Rn (\S+) ohm, Zopt ([-0-9.]+)([-+][0-9.]+)j ohm$} \
                $line -> ghz nf nfmin rn ropt xopt]} {
            dict set progress [format %.3f $ghz] [dict create nf $nf nfmin $nfmin rn $rn ropt $ropt xopt $xopt]
        } elseif {[string trim $line] ne ""} {
            lappend unread $line
        }
    }
    set error_text [string trim [read_text $errors]]
    dict create status $status figures $figures progress $progress unread $unread \
        errors $error_text output $output
}

# Expect the post script to fail with one line that matches pattern and
# to print nothing else
proc expect_lane_failure {name run pattern} {
    set errors [dict get $run errors]
    set ok [expr {[dict get $run status] != 0 && [string trim [dict get $run output]] eq ""
        && [llength [split $errors \n]] == 1 && [string match $pattern $errors]}]
    report $name $ok "status [dict get $run status], output '[dict get $run output]', errors '$errors'"
}

# Expect figures within tolerance (dB) of the values given
proc expect_lane_figures {name run expected tolerance} {
    if {[dict get $run status] != 0} {
        report $name 0 "failed: [dict get $run errors]"
        return
    }
    set wrong {}
    dict for {figure value} $expected {
        if {![dict exists $run figures $figure]} {
            lappend wrong "no $figure"
        } elseif {abs([dict get $run figures $figure] - $value) > $tolerance} {
            lappend wrong "$figure [dict get $run figures $figure], $value expected"
        }
    }
    if {[llength [dict get $run unread]] > 0} {
        lappend wrong "unread lines [dict get $run unread]"
    }
    report $name [expr {[llength $wrong] == 0}] [join $wrong {; }]
}

# Expected figures of a synthetic set and where each worst lies
proc expected_figures {points} {
    set nf {}
    set gap {}
    set error {}
    foreach point $points {
        lassign $point fmin_db rn zopt offset
        set value [expr {[db [noise_factor {0.02 0} $fmin_db $rn $zopt]] + $offset}]
        lappend nf $value
        lappend gap [expr {$value - $fmin_db}]
        lappend error [expr {abs($offset)}]
    }
    set figures [dict create]
    set places [dict create]
    foreach figure {nf_max_db nf_gap_max_db fit_error_db} values [list $nf $gap $error] {
        set worst [tcl::mathfunc::max {*}$values]
        dict set figures $figure $worst
        dict set places $figure [lsearch -exact $values $worst]
    }
    list $figures $places
}

set frequencies {2.4e9 3.9e9 5.4e9}
set points {
    {2.5 12 {45 15} 0}
    {1.5 20 {50 -10} 0}
    {1.0 40 {70 30} 0}
}

# Recover Fmin, Rn, Zopt and F at 50 ohm with the points in two orders
puts "Lane fit of synthetic sets"
foreach {name reverse} {recover_forward 0 recover_reverse 1} {
    set run [run_lane [write_set $name $frequencies $points $others $reverse]]
    expect_lane_figures ${name}_figures $run [lindex [expected_figures $points] 0] 0.01
    set wrong {}
    foreach frequency $frequencies point $points {
        lassign $point fmin_db rn zopt
        set key [format %.3f [expr {$frequency / 1e9}]]
        if {![dict exists $run progress $key]} {
            lappend wrong "no line at $key GHz"
            continue
        }
        set row [dict get $run progress $key]
        if {abs([dict get $row nfmin] - $fmin_db) > 0.01} {
            lappend wrong "NFmin [dict get $row nfmin] dB at $key GHz, $fmin_db dB stated"
        }
        if {abs([dict get $row rn] - $rn) > 0.01 * $rn} {
            lappend wrong "Rn [dict get $row rn] at $key GHz, $rn stated"
        }
        if {hypot([dict get $row ropt] - [lindex $zopt 0], [dict get $row xopt] - [lindex $zopt 1]) > 0.1} {
            lappend wrong "Zopt [dict get $row ropt] [dict get $row xopt] at $key GHz, $zopt stated"
        }
    }
    report ${name}_parameters [expr {[llength $wrong] == 0}] [join $wrong {; }]
}

# Pick each worst at the first and at the last frequency. The direct
# run's F is off the fit by the last number of each point.
set first {
    {2.5 12 {45 15} 0.15}
    {1.5 20 {50 -10} 0.05}
    {1.0 40 {70 30} -0.10}
}
foreach {name points} [list worst_first $first worst_last [lreverse $first]] {
    lassign [expected_figures $points] expected places
    set run [run_lane [write_set $name $frequencies $points $others]]
    puts "$name: places $places, expected $expected, read [dict get $run figures]"
    foreach figure {nf_max_db nf_gap_max_db fit_error_db} {
        set place [expr {[dict get $places $figure] == 0 ? "first" : "last"}]
        expect_lane_figures ${name}_${figure}_at_$place $run [dict create $figure [dict get $expected $figure]] 0.001
    }
}
lassign [expected_figures $first] - places
report worst_cases_cover_both_ends [expr {[dict get $places nf_max_db] == 0 && [dict get $places nf_gap_max_db] == 2
    && [dict get $places fit_error_db] == 0}] "places $places"

# Fit four points, one more than the least
set run [run_lane [write_set four_points $frequencies $first [lrange $others 0 3]]]
expect_lane_figures four_points $run [lindex [expected_figures $first] 0] 0.001

# Fail on three points
expect_lane_failure three_points [run_lane [write_set three_points $frequencies $first [lrange $others 0 2]]] \
    "lane: 3 source points, the fit needs at least four"

# Fail on points that all lie on the real axis, and on points as near it
# as the bench's unused reactances put them
expect_lane_failure real_points_only [run_lane [write_set real_points $frequencies $first {{25 0} {100 0} {200 0} {12.5 0}}]] \
    "lane: the source points at * do not determine the fit"
expect_lane_failure near_real_points [run_lane [write_set near_real_points $frequencies $first {{25 -5e-5} {100 -5e-5} {200 -5e-5} {12.5 -5e-5}}]] \
    "lane: the source points at * do not determine the fit"

# Fail on a point given twice among four
expect_lane_failure repeated_point [run_lane [write_set repeated_point $frequencies $first {{25 0} {100 0} {50 50} {50 50}}]] \
    "lane: the source points at * do not determine the fit"

# Fail on a missing column
set folder [write_set missing_column $frequencies $first $others]
set rows [lmap line [lrange [split [string trim [read_text [file join $folder noise_source_2.txt]]] \n] 1 end] {
    lreplace $line 2 2
}]
write_noise [file join $folder noise_source_2.txt] $rows "frequency gs factor"
expect_lane_failure missing_column [run_lane $folder] "lane: noise_source_2.txt has no column bs"

# Fail on garbled numbers
foreach {name garbled} {garbled_number 1.2.3e0 nan_number nan empty_field {}} {
    set folder [write_set $name $frequencies $first $others]
    set path [file join $folder noise_source_3.txt]
    set lines [split [string trim [read_text $path]] \n]
    set row [lindex $lines 2]
    lset lines 2 [expr {$garbled eq "" ? [lrange $row 0 2] : [lreplace $row 3 3 $garbled]}]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    expect_lane_failure $name [run_lane $folder] "lane: noise_source_3.txt line 3*"
}

# Fail on a missing direct run, on a missing folder and on no folder
set folder [write_set missing_direct $frequencies $first $others]
file delete [file join $folder noise_direct.txt]
expect_lane_failure missing_direct [run_lane $folder] "lane: no file */noise_direct.txt"
expect_lane_failure missing_folder [run_lane [file join $work nowhere]] "lane: no folder *"
expect_lane_failure no_folder [run_lane "" none] "lane: no folder given and no SIGNOFF_DIR"

# Read the folder from SIGNOFF_DIR
set run [run_lane [write_set signoff_dir $frequencies $first $others] environment]
expect_lane_figures signoff_dir $run [lindex [expected_figures $first] 0] 0.001

# Fail on frequencies that differ between files
set folder [write_set shifted_frequency $frequencies $first $others]
set path [file join $folder noise_source_4.txt]
set lines [split [string trim [read_text $path]] \n]
lset lines 2 [lreplace [lindex $lines 2] 0 0 [format %.12e 3.901e9]]
set channel [open $path w]
puts $channel [join $lines \n]
close $channel
expect_lane_failure shifted_frequency [run_lane $folder] "lane: the files hold different frequencies*"
set folder [write_set short_file $frequencies $first $others]
set path [file join $folder noise_source_5.txt]
set lines [split [string trim [read_text $path]] \n]
set channel [open $path w]
puts $channel [join [lrange $lines 0 end-1] \n]
close $channel
expect_lane_failure short_file [run_lane $folder] "lane: the files hold different numbers of frequencies"

# Fail on a direct run that is not at 50 ohm
set folder [write_set direct_not_50 $frequencies $first $others]
set path [file join $folder noise_direct.txt]
set rows [lmap line [lrange [split [string trim [read_text $path]] \n] 1 end] {
    lreplace $line 1 1 0.0201
}]
write_noise $path $rows
expect_lane_failure direct_not_50 [run_lane $folder] "lane: the direct run's source is not 50 ohm at *"

# Fail on a fit with no real Gopt: F = A + B (Gs + Bs^2/Gs) + C/Gs + D Bs/Gs
# with C/B = 1e-4 S^2 below Bopt^2 = 4e-4 S^2
set folder [file join $work no_real_gopt]
file mkdir $folder
foreach file {noise_direct.txt noise_source_1.txt noise_source_2.txt noise_source_3.txt noise_source_4.txt noise_source_5.txt noise_source_6.txt} \
        source [concat [list {50 0}] $others] {
    lassign [admittance $source] gs bs
    set factor [expr {1.2 + 10 * ($gs + $bs * $bs / $gs) + 0.001 / $gs - 0.4 * $bs / $gs}]
    write_noise [file join $folder $file] [lmap frequency $frequencies {list $frequency $gs $bs $factor}]
}
expect_lane_failure no_real_gopt [run_lane $folder] "lane: the fit gives no real Gopt at *"


# Deck as signoff runs it: a corner's sections, the parameters and a stub
proc write_deck {folder stub corner} {
    global models cases bench
    lassign $corner process res temp
    set header [list "* noise bench on [expr {$stub eq {} ? {no cell} : $stub}]" \
        ".lib [file join $models cornerMOSlv.lib] mos_$process" \
        ".lib [file join $models cornerRES.lib] res_$res" \
        ".lib [file join $models cornerCAP.lib] cap_$res" \
        ".lib [file join $models cornerHBT.lib] hbt_typ" \
        ".temp $temp" \
        ".param vdd=1.2"]
    if {$stub ne ""} {
        lappend header ".include [file join $cases $stub.spice]"
    }
    bench_deck $folder $bench $header
}

# Run the bench and its post script in a folder of its own. Returns the
# run's error, its time in seconds, the post script's run and the deck's
# output.
proc run_bench {tag stub corner} {
    global pdk_root kit work
    set folder [file join $work $tag]
    write_deck $folder $stub $corner
    set problem ""
    set started [clock milliseconds]
    if {[catch {::bsnim::spice::execute $folder deck.sp [auto_execok ngspice] $pdk_root $kit $tag} message]} {
        set problem $message
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set run [run_lane $folder]
    puts [format "%-22s %.2f s, %s" $tag $seconds [expr {$problem eq "" ? [dict get $run figures] : "failed: $problem"}]]
    flush stdout
    dict create problem $problem seconds $seconds lane $run folder $folder \
        output [::bsnim::spice::printed $folder]
}

set typical {tt typ 27}
set slow_hot {ss wcs 85}

# Check the files the bench writes on the input stage
puts "Noise bench on stub cells"
set stage [run_bench stage_typical stage $typical]
set folder [dict get $stage folder]
set names [lsort [lmap path [glob -nocomplain -directory $folder noise_*.txt] {file tail $path}]]
report bench_files [expr {$names eq {noise_direct.txt noise_source_1.txt noise_source_2.txt noise_source_3.txt noise_source_4.txt noise_source_5.txt noise_source_6.txt}}] \
    "files $names"
set wrong {}
foreach name $names {
    set lines [split [string trim [read_text [file join $folder $name]]] \n]
    if {[lrange [lindex $lines 0] 0 end] ne "frequency gs bs factor"} {
        lappend wrong "$name header '[string trim [lindex $lines 0]]'"
    }
    set frequency_list [lmap line [lrange $lines 1 end] {lindex $line 0}]
    if {[llength $frequency_list] != 31 || abs([lindex $frequency_list 0] - 2.4e9) > 1
            || abs([lindex $frequency_list end] - 5.4e9) > 1 || abs([lindex $frequency_list 1] - 2.5e9) > 1} {
        lappend wrong "$name frequencies [lindex $frequency_list 0] to [lindex $frequency_list end] in [llength $frequency_list]"
    }
}
report bench_file_format [expr {[dict get $stage problem] eq "" && [llength $wrong] == 0}] \
    "[dict get $stage problem] [join $wrong {; }]"

# Check the direct run's source at 50 ohm and the others around it at 3.6 GHz
set wrong {}
foreach {name impedance} {noise_direct.txt {50 0} noise_source_1.txt {25 0} noise_source_2.txt {100 0}
        noise_source_3.txt {50 50} noise_source_4.txt {50 -50} noise_source_5.txt {25 25} noise_source_6.txt {25 -25}} {
    set row [::bsnim::spice::at [::bsnim::spice::table [file join $folder $name]] 3.6e9]
    lassign [admittance $impedance] gs bs
    if {hypot([dict get $row gs] - $gs, [dict get $row bs] - $bs) > 1e-3 * hypot($gs, $bs)} {
        lappend wrong "$name Ys [dict get $row gs] [dict get $row bs], $gs $bs for $impedance ohm"
    }
}
report bench_sources_at_3.6GHz [expr {[llength $wrong] == 0}] [join $wrong {; }]

# Print no name = number line from the deck itself
set lines [regexp -all -inline -line {^\s*\w+\s*=\s*\S+\s*$} [dict get $stage output]]
report bench_prints_no_figure [expr {[llength $lines] == 0}] "printed $lines"


# Check the 3.01 dB pad against F = 1 + (L - 1) T/290 at 27 and 85 C
foreach {tag corner temp} [list pad_typical $typical 27 pad_slow_hot $slow_hot 85] {
    set run [run_bench $tag pad $corner]
    set hand [db [expr {1 + ($temp + 273.15) / 290.0}]]
    if {[dict get $run problem] ne ""} {
        report ${tag}_nf 0 [dict get $run problem]
        continue
    }
    puts [format "%s: hand %.4f dB, bench %s" $tag $hand [dict get $run lane figures]]
    expect_lane_figures ${tag}_nf [dict get $run lane] [dict create nf_max_db $hand] 0.01

    # Zopt of a matched pad is 50 ohm, so NF meets NFmin
    expect_lane_figures ${tag}_gap [dict get $run lane] {nf_gap_max_db 0 fit_error_db 0} 0.01
    set row [dict get $run lane progress 3.600]
    report ${tag}_zopt [expr {hypot([dict get $row ropt] - 50, [dict get $row xopt]) < 0.5}] \
        "Zopt [dict get $row ropt] [dict get $row xopt] ohm at 3.6 GHz"

    # Compare Rn with the hand value: the output's open-circuit noise with
    # the input shorted, 4kT (a + a b/(a + b)), over the open-circuit gain
    # b/(a + b) squared gives 18.75 ohm at the pad's temperature
    set rn_hand [expr {18.75 * ($temp + 273.15) / 290.0}]
    report ${tag}_rn_hand [expr {abs([dict get $row rn] - $rn_hand) < 0.01 * $rn_hand}] \
        "fit Rn [dict get $row rn], hand $rn_hand ohm"

    # Compare NFmin and Rn with ngspice's .sp, NFmin also with the hand value
    set sp [lindex [sp_noise [file join $cases pad.spice] [expr {$temp == 27 ? "typical" : "slow_hot"}] 3.6e9 \
        [file join $work ${tag}_sp]] 0]
    puts [format "%s .sp: NFmin %.4f dB, Rn %.3f ohm, Zopt %.2f%+.2fj ohm; fit: NFmin %s dB, Rn %s ohm" $tag \
        [dict get $sp nfmin_db] [dict get $sp rn_ohm] [dict get $sp ropt] [dict get $sp xopt] [dict get $row nfmin] [dict get $row rn]]
    report ${tag}_sp_nfmin_hand [expr {abs([dict get $sp nfmin_db] - $hand) < 0.01}] \
        ".sp NFmin [dict get $sp nfmin_db] dB, hand $hand dB"
    report ${tag}_sp_rn [expr {abs([dict get $row rn] - [dict get $sp rn_ohm]) < 0.01 * [dict get $sp rn_ohm]}] \
        "fit Rn [dict get $row rn], .sp [dict get $sp rn_ohm] ohm"
}

# Compare the input stage's fit at 3.6 GHz with ngspice's .sp, at the
# typical corner and at the hot one
proc compare_sp {tag run corner} {
    global cases work
    if {[dict get $run problem] ne "" || [dict get $run lane status] != 0} {
        report ${tag}_sp_nfmin 0 "[dict get $run problem] [dict get $run lane errors]"
        return
    }
    set row [dict get $run lane progress 3.600]
    set sp [lindex [sp_noise [file join $cases stage.spice] $corner 3.6e9 [file join $work ${tag}_sp]] 0]
    puts [format "%s 3.6 GHz .sp: NFmin %.4f dB, Rn %.3f ohm, Zopt %.2f%+.2fj ohm; fit: NFmin %s dB, Rn %s ohm, Zopt %s%+.2fj ohm" \
        $tag [dict get $sp nfmin_db] [dict get $sp rn_ohm] [dict get $sp ropt] [dict get $sp xopt] \
        [dict get $row nfmin] [dict get $row rn] [dict get $row ropt] [dict get $row xopt]]
    report ${tag}_sp_nfmin [expr {abs([dict get $row nfmin] - [dict get $sp nfmin_db]) < 0.1}] \
        "fit [dict get $row nfmin] dB, .sp [dict get $sp nfmin_db] dB"
    report ${tag}_sp_rn [expr {abs([dict get $row rn] - [dict get $sp rn_ohm]) < 0.01 * [dict get $sp rn_ohm]}] \
        "fit [dict get $row rn] ohm, .sp [dict get $sp rn_ohm] ohm"
    set zopt [expr {hypot([dict get $sp ropt], [dict get $sp xopt])}]
    report ${tag}_sp_zopt [expr {hypot([dict get $row ropt] - [dict get $sp ropt], [dict get $row xopt] - [dict get $sp xopt]) < 0.01 * $zopt}] \
        "fit [dict get $row ropt] [dict get $row xopt], .sp [dict get $sp ropt] [dict get $sp xopt] ohm"
    expect_lane_figures ${tag}_fit_error [dict get $run lane] {fit_error_db 0} 0.01
}
compare_sp stage_typical $stage typical
compare_sp stage_slow_hot [run_bench stage_slow_hot stage $slow_hot] slow_hot

# Read the pad's .sp noise parameters at two frequencies at the cold corner
set hand [db [expr {1 + (273.15 - 40) / 290.0}]]
if {[expect_value sp_noise_two_frequencies {sp_noise [file join $cases pad.spice] fast_cold {2.4e9 5.4e9} [file join $work pad_fast_cold_sp]} sp_rows]} {
    set read [lmap row $sp_rows {format "%.4g GHz %.4f dB" [expr {[dict get $row frequency] / 1e9}] [dict get $row nfmin_db]}]
    report sp_noise_two_frequencies [expr {[llength $sp_rows] == 2 && [dict get [lindex $sp_rows 0] frequency] == 2.4e9
        && [dict get [lindex $sp_rows 1] frequency] == 5.4e9
        && abs([dict get [lindex $sp_rows 0] nfmin_db] - $hand) < 0.01 && abs([dict get [lindex $sp_rows 1] nfmin_db] - $hand) < 0.01}] \
        "read $read, hand $hand dB"
}

# Fail the .sp run on an unknown corner, a missing netlist and a netlist
# without the cell
expect_error sp_noise_unknown_corner "sp_noise: no corner 'nokit_hot' in *" \
    [list sp_noise [file join $cases pad.spice] nokit_hot 3.6e9 [file join $work sp_unknown_corner]]
expect_error sp_noise_missing_netlist "sp_noise: no netlist *" \
    [list sp_noise [file join $cases nowhere.spice] typical 3.6e9 [file join $work sp_missing_netlist]]
expect_error sp_noise_no_cell "sp_noise: ngspice *" \
    [list sp_noise [file join $cases no_cell.spice] typical 3.6e9 [file join $work sp_no_cell]]

# Fail the bench without its cell
set run [run_bench missing_cell "" $typical]
report missing_cell [expr {[dict get $run problem] ne "" && [dict get $run lane status] != 0
    && [dict size [dict get $run lane figures]] == 0}] "problem '[dict get $run problem]', figures [dict get $run lane figures]"

finish
