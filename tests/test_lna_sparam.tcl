# LNA S-parameter bench and its scikit-rf post script on stub cells

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib check.tcl]
source [file join $here lib bench_deck.tcl]
source [file join $root sizing library.tcl]

set kit ihp-sg13g2
set pdk_root [::bsnim::spice::pdk_root]
set cases [file join $here cases lna_sparam]
set work [file join $root build tests lna_sparam]
set bench [file join $root blocks lna bench sparam.sp]
set script blocks/lna/bench/sparam_ac.py
set python build/rf/bin/python
set figure_names {s11_max_db s21_min_db s21_ripple_db mu_min}
set pi [expr {acos(-1)}]
file delete -force $work
file mkdir $work

# Complex numbers as {real imaginary}
proc c+ {a b} {list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]}
proc c- {a b} {list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]}
proc c* {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc c/ {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc cabs {a} {expr {hypot([lindex $a 0], [lindex $a 1])}}
proc cconj {a} {list [lindex $a 0] [expr {-[lindex $a 1]}]}
proc db {a} {expr {20 * log10([cabs $a])}}

# Impedances of a resistor, inductor and capacitor at f
proc resistor {r} {list $r 0.0}
proc inductor {l f} {list 0.0 [expr {2 * $::pi * $f * $l}]}
proc capacitor {c f} {list 0.0 [expr {-1 / (2 * $::pi * $f * $c)}]}
proc parallel {a b} {c/ [c* $a $b] [c+ $a $b]}

# S of a 2-port from its normalised Z as {m11 m12 m21 m22}:
# S = (z - 1)(z + 1)^-1
proc s_of_z {z} {
    lassign $z m11 m12 m21 m22
    set one {1.0 0.0}
    set p11 [c+ $m11 $one]
    set p22 [c+ $m22 $one]
    set det [c- [c* $p11 $p22] [c* $m12 $m21]]
    set i11 [c/ $p22 $det]
    set i12 [c/ [c- {0 0} $m12] $det]
    set i21 [c/ [c- {0 0} $m21] $det]
    set i22 [c/ $p11 $det]
    set n11 [c- $m11 $one]
    set n22 [c- $m22 $one]
    list [c+ [c* $n11 $i11] [c* $m12 $i21]] [c+ [c* $n11 $i12] [c* $m12 $i22]] \
        [c+ [c* $m21 $i11] [c* $n22 $i21]] [c+ [c* $m21 $i12] [c* $n22 $i22]]
}

# S of a T of za in, zs shunt and zb out, at 50 ohm
proc t_network {za zs zb} {
    set scale {0.02 0.0}
    s_of_z [list [c* [c+ $za $zs] $scale] [c* $zs $scale] [c* $zs $scale] [c* [c+ $zb $zs] $scale]]
}

# S of the transconductor stub, from its Y at 50 ohm. S of y is minus
# S of z with z = y.
proc vccs_s {f} {
    set omega [expr {2 * $::pi * $f}]
    set yin [list [expr {1 / 75.0}] [expr {$omega * 0.4e-12}]]
    set yout [list [expr {1 / 150.0}] [expr {$omega * 0.2e-12}]]
    set yf [list [expr {1 / 1000.0}] [expr {$omega * 20e-15}]]
    set gm {0.04 0.0}
    set scale {50.0 0.0}
    set y [list [c* [c+ $yin $yf] $scale] [c* [c- {0 0} $yf] $scale] \
        [c* [c- $gm $yf] $scale] [c* [c+ $yout $yf] $scale]]
    lmap entry [s_of_z $y] {c- {0 0} $entry}
}

# Edwards-Sinsky mu of S as {s11 s12 s21 s22}
proc mu {s} {
    lassign $s s11 s12 s21 s22
    set delta [c- [c* $s11 $s22] [c* $s12 $s21]]
    expr {(1 - [cabs $s11] ** 2) / ([cabs [c- $s22 [c* $delta [cconj $s11]]]] + [cabs [c* $s12 $s21]])}
}

# Write a deck as signoff runs it at the typical corner, the stub from
# the cases or the path given
proc write_deck {folder stub {drop ""}} {
    global cases bench
    set header [list "* sparam bench on [expr {$stub eq {} ? {no cell} : [file tail $stub]}]" \
        {*}[typical_sections] \
        ".param vdd=1.2"]
    if {$stub ne ""} {
        if {[file pathtype $stub] ne "absolute"} {
            set stub [file join $cases $stub.spice]
        }
        lappend header ".include $stub"
    }
    bench_deck $folder $bench $header
    if {$drop ne ""} {
        set path [file join $folder deck.sp]
        set lines [lmap line [split [read_text $path] \n] {
            if {[regexp $drop $line]} continue
            set line
        }]
        set channel [open $path w]
        puts -nonewline $channel [join $lines \n]
        close $channel
    }
}

# Run the deck in its own folder; returns the run's error (empty when it
# ran clean), the figures, the folder and the run time
proc run_bench {tag stub {drop ""}} {
    global pdk_root kit work figure_names
    set folder [file join $work $tag]
    write_deck $folder $stub $drop
    set problem ""
    set started [clock milliseconds]
    if {[catch {::bsnim::spice::execute $folder deck.sp [auto_execok ngspice] $pdk_root $kit $tag} message]} {
        set problem $message
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set output [::bsnim::spice::printed $folder]
    set figures [dict create]
    foreach name $figure_names {
        if {![catch {::bsnim::spice::scalar $output $name} value]} {
            dict set figures $name $value
        }
    }
    if {$problem eq "" && [dict size $figures] != [llength $figure_names]} {
        set problem "$tag: printed [dict keys $figures] only"
    }
    puts [format "%-22s %6.1f s  %s" $tag $seconds [expr {$problem eq "" ? $figures : "failed: $problem"}]]
    flush stdout
    dict create problem $problem figures $figures folder $folder seconds $seconds
}

# Run the post script from the project root as signoff does, on folder
# through SIGNOFF_DIR or as its argument; returns exit status, output and
# ac_error_db when printed
proc run_post {folder {how argument} {program ""}} {
    global root python script
    if {$program eq ""} {
        set program $script
    }
    set here [pwd]
    cd $root
    set command [list $python $program]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$how eq "argument"} {
        lappend command $folder
    } elseif {$how eq "environment"} {
        set ::env(SIGNOFF_DIR) $folder
    }
    set status 0
    if {[catch {exec {*}$command 2>@1} output details]} {
        set code [dict get $details -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    unset -nocomplain ::env(SIGNOFF_DIR)
    cd $here
    set error ""
    regexp -line {^ac_error_db = (\S+)$} $output -> error
    dict create status $status output $output error $error
}

# Expect a clean post run with ac_error_db in a range
proc expect_error_within {name result low high} {
    set error [dict get $result error]
    set ok [expr {[dict get $result status] eq "0" && [string is double -strict $error]
                  && $error >= $low && $error <= $high}]
    puts "  $name: ac_error_db [expr {$error eq {} ? {not printed} : $error}]"
    report $name $ok "status [dict get $result status], output '[dict get $result output]', expected $low to $high"
}

# Expect the post script to fail with one line of reason and no figure
proc expect_post_failure {name result pattern} {
    set output [dict get $result output]
    set lines [split [string trim $output] \n]
    set ok [expr {[dict get $result status] ne "0" && [dict get $result error] eq ""
                  && [llength $lines] == 1 && [string match "sparam_ac: *" $output]
                  && [string match $pattern $output]}]
    puts "  $name: status [dict get $result status], '[string trim $output]'"
    report $name $ok "status [dict get $result status], output '$output'"
}

# Compare printed figures with expected ones
proc expect_figures {name run expected {tolerance 1e-6}} {
    if {[dict get $run problem] ne ""} {
        report $name 0 [dict get $run problem]
        return
    }
    set wrong {}
    dict for {figure value} $expected {
        set got [dict get $run figures $figure]
        puts [format "  %-14s bench %-16s expected %.10g" $figure $got $value]
        if {abs($got - $value) > $tolerance * max(abs($value), 1.0)} {
            lappend wrong "$figure $got, $value expected"
        }
    }
    report $name [expr {[llength $wrong] == 0}] [join $wrong {; }]
}

# Copy a run's output files to a folder of their own
proc copy_run {from tag} {
    set folder [file join $::work $tag]
    file delete -force $folder
    file mkdir $folder
    foreach name {sparam_sp.txt sparam_port1.txt sparam_port2.txt} {
        file copy [file join $from $name] $folder
    }
    return $folder
}

# Read a wrdata table as a header and rows of fields
proc read_table {path} {
    set lines [lmap line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        set line
    }]
    list [lindex $lines 0] [lrange $lines 1 end]
}

proc write_table {path header rows} {
    set channel [open $path w]
    puts $channel $header
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# Change a wrdata table in place: script runs in the caller with the
# table's header and rows in the variables of those names
proc edit_table {path script} {
    upvar 1 header header rows rows
    lassign [read_table $path] header rows
    uplevel 1 $script
    write_table $path $header $rows
}

# Swap two column names in a table's header
proc swap_names {path first second} {
    edit_table $path {
        set header [lmap name $header {
            expr {$name eq $first ? $second : ($name eq $second ? $first : $name)}
        }]
    }
}

# Scale one S column of the .sp table at frequency f by a gain in dB and
# a turn in degrees
proc perturb {path name f gain_db turn_deg} {
    lassign [read_table $path] header rows
    set column [lsearch -exact $header $name]
    set row -1
    for {set index 0} {$index < [llength $rows]} {incr index} {
        if {abs([lindex $rows $index 0] - $f) < 1} {
            set row $index
        }
    }
    if {$column < 0 || $row < 0} {
        error "no $name at $f Hz in $path"
    }
    set fields [lindex $rows $row]
    set value [list [lindex $fields $column] [lindex $fields $column+1]]
    set angle [expr {$turn_deg * $::pi / 180}]
    set factor [expr {10 ** ($gain_db / 20.0)}]
    set value [c* $value [list [expr {$factor * cos($angle)}] [expr {$factor * sin($angle)}]]]
    lset fields $column [format %.12e [lindex $value 0]]
    lset fields [expr {$column + 1}] [format %.12e [lindex $value 1]]
    lset rows $row $fields
    write_table $path $header $rows
}

# Run a case's body, and fail the case where the body itself stops
proc guard {name body} {
    if {[catch {uplevel #0 $body} message]} {
        report $name 0 "could not run: $message"
    }
}

# Check that scikit-rf is installed in the project's own Python
set start_dir [pwd]
cd $root
set installed [expr {[file executable $python]
                     && ![catch {exec $python -c {import skrf; print(skrf.__version__)} 2>@1} version]}]
cd $start_dir
report scikit_rf_installed $installed "no scikit-rf in $python; .ci/setup installs it into build/rf"
if {$installed} {
    puts "  scikit-rf $version in $python"
}

# Run the bench on the transconductor stub and compare .sp, scikit-rf
# from .ac, and the closed form at 3.6 GHz
set vccs [run_bench vccs vccs]
set folder [dict get $vccs folder]
report vccs_clean [expr {[dict get $vccs problem] eq ""}] [dict get $vccs problem]
puts "  deck run time on the transconductor stub [dict get $vccs seconds] s"
set f 3.6e9
set closed [vccs_s $f]
set snippet {
import sys
sys.path.insert(0, "blocks/lna/bench")
import sparam_ac
frequency, s_ac, s_sp = sparam_ac.load(sys.argv[1])
index = abs(frequency - float(sys.argv[2])).argmin()
print(f"{frequency[index]:.10e}")
for s in (s_ac[index], s_sp[index]):
    print(" ".join(f"{x.real:.12e} {x.imag:.12e}" for x in (s[0, 0], s[0, 1], s[1, 0], s[1, 1])))
}
cd $root
set failed [catch {exec $python -c $snippet $folder $f 2>@1} text]
cd $start_dir
if {$failed || [llength [split $text \n]] != 3} {
    report vccs_skrf_against_sp_3.6GHz 0 "no S from sparam_ac.load: $text"
    report vccs_sp_against_closed_form_3.6GHz 0 "no S from sparam_ac.load: $text"
    report vccs_not_reciprocal_not_symmetric 0 "no S from sparam_ac.load: $text"
} else {
    lassign [split $text \n] point ac_line sp_line
    set from_ac {}
    set from_sp {}
    foreach {re im} $ac_line {lappend from_ac [list $re $im]}
    foreach {re im} $sp_line {lappend from_sp [list $re $im]}
    set worst_skrf 0
    set worst_closed 0
    puts [format "  at %.6g GHz:" [expr {$point / 1e9}]]
    foreach name {S11 S12 S21 S22} ac $from_ac sp $from_sp exact $closed {
        puts [format "  %s  scikit-rf from .ac %+.9f %+.9fj  .sp %+.9f %+.9fj  closed form %+.9f %+.9fj" \
            $name {*}$ac {*}$sp {*}$exact]
        set worst_skrf [expr {max($worst_skrf, [cabs [c- $ac $sp]] / [cabs $sp])}]
        set worst_closed [expr {max($worst_closed, [cabs [c- $sp $exact]] / [cabs $exact])}]
    }
    report vccs_skrf_against_sp_3.6GHz [expr {$worst_skrf < 1e-6 && abs($point - $f) < 1}] \
        "relative difference $worst_skrf at $point Hz"
    report vccs_sp_against_closed_form_3.6GHz [expr {$worst_closed < 1e-6}] "relative difference $worst_closed"
    lassign $from_sp s11 s12 s21 s22
    report vccs_not_reciprocal_not_symmetric [expr {[cabs [c- $s21 $s12]] > 0.5 && [cabs [c- $s11 $s22]] > 0.1}] \
        "S21 - S12 [cabs [c- $s21 $s12]], S11 - S22 [cabs [c- $s11 $s22]]"
}

# Check the figures of the transconductor stub against its closed form
# at every point of the sweep, where S21 and S12 differ
set band_db {}
set least_mu inf
for {set point 0} {$point < 2000} {incr point} {
    set f [expr {10e6 * ($point + 1)}]
    set s [vccs_s $f]
    if {$point >= 239 && $point <= 539} {
        lappend band_db [list [db [lindex $s 0]] [db [lindex $s 2]]]
    }
    set least_mu [expr {min($least_mu, [mu $s])}]
}
set s11_band [lmap pair $band_db {lindex $pair 0}]
set s21_band [lmap pair $band_db {lindex $pair 1}]
expect_figures vccs_figures_closed_form $vccs [dict create \
    s11_max_db [tcl::mathfunc::max {*}$s11_band] s21_min_db [tcl::mathfunc::min {*}$s21_band] \
    s21_ripple_db [expr {[tcl::mathfunc::max {*}$s21_band] - [tcl::mathfunc::min {*}$s21_band]}] mu_min $least_mu]

# Read ac_error_db on the clean stub, through SIGNOFF_DIR and as argument
expect_error_within vccs_ac_error_small [run_post $folder environment] 0 1e-4
expect_error_within vccs_ac_error_argument [run_post $folder argument] 0 1e-4

# Reverse the ports in the .ac files: in and out exchanged in both
# runs, only the voltages exchanged, and the runs' files exchanged. The
# last leaves Z = V I^-1 as it was, since it swaps the columns of V and
# I alike.
guard ports_reversed_caught {
    set copy [copy_run $folder ports_reversed]
    foreach port {1 2} {
        set path [file join $copy sparam_port$port.txt]
        swap_names $path v(in) v(out)
        swap_names $path i(Vin) i(Vout)
    }
    expect_error_within ports_reversed_caught [run_post $copy] 1.0 1e9
}
guard voltages_reversed_caught {
    set copy [copy_run $folder voltages_reversed]
    foreach port {1 2} {
        swap_names [file join $copy sparam_port$port.txt] v(in) v(out)
    }
    expect_error_within voltages_reversed_caught [run_post $copy] 1.0 1e9
}
guard runs_exchanged_same_network {
    set copy [copy_run $folder runs_exchanged]
    file rename [file join $copy sparam_port1.txt] [file join $copy swap.txt]
    file rename [file join $copy sparam_port2.txt] [file join $copy sparam_port1.txt]
    file rename [file join $copy swap.txt] [file join $copy sparam_port2.txt]
    expect_error_within runs_exchanged_same_network [run_post $copy] 0 1e-4
}

# Swap S21 and S12 of the .sp data, and the currents' sign, in copies
# of the script
proc script_copy {tag from to} {
    set text [read_text [file join $::root $::script]]
    set changed [string map [list $from $to] $text]
    set path [file join $::work $tag.py]
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
    list $path [expr {$changed ne $text}]
}
lassign [script_copy script_s21_s12_swapped {(1, 0): "s21", (0, 1): "s12"} {(1, 0): "s12", (0, 1): "s21"}] program changed
report script_s21_s12_swap_applied $changed "pattern not found in $script"
expect_error_within script_s21_s12_swapped_caught [run_post $folder argument $program] 1.0 1e9
lassign [script_copy script_current_sign {current[:, 0, column] = -run} {current[:, 0, column] = run}] program changed
report script_current_sign_applied $changed "pattern not found in $script"
expect_error_within script_port1_current_sign_caught [run_post $folder argument $program] 1.0 1e9

# Check the error figure against hand values: magnitude steps put on the
# .sp data at one point each, the worst near the high and then near the
# low band edge, and a 0.5 degree turn. A gain g on .sp reads g dB; a
# turn t reads 20 log10(1 + 2 sin(t / 2)).
guard error_worst_high_edge_past_0.05 {
    set copy [copy_run $folder worst_high_edge]
    perturb [file join $copy sparam_sp.txt] s11 2.4e9 0.03 0
    perturb [file join $copy sparam_sp.txt] s22 5.4e9 0.055 0
    expect_error_within error_worst_high_edge_past_0.05 [run_post $copy] [expr {0.055 - 1e-5}] [expr {0.055 + 1e-5}]
}
guard error_worst_low_edge_inside_0.05 {
    set copy [copy_run $folder worst_low_edge]
    perturb [file join $copy sparam_sp.txt] s21 2.4e9 -0.045 0
    perturb [file join $copy sparam_sp.txt] s12 5.4e9 0.02 0
    expect_error_within error_worst_low_edge_inside_0.05 [run_post $copy] [expr {0.045 - 1e-5}] [expr {0.045 + 1e-5}]
}
guard error_phase_turn {
    set copy [copy_run $folder phase_turn]
    perturb [file join $copy sparam_sp.txt] s21 3.6e9 0 0.5
    set turn [expr {20 * log10(1 + 2 * sin(0.25 * $pi / 180))}]
    puts [format "  a 0.5 degree turn should read %.6f dB" $turn]
    expect_error_within error_phase_turn [run_post $copy] [expr {$turn - 1e-5}] [expr {$turn + 1e-5}]
}

# Fail on missing and garbled inputs
guard post_missing_file {
    set copy [copy_run $folder missing_file]
    file delete [file join $copy sparam_port2.txt]
    expect_post_failure post_missing_file [run_post $copy] "*no file*sparam_port2.txt*"
}
expect_post_failure post_no_folder [run_post "" none] "*SIGNOFF_DIR*"
guard post_missing_column {
    set copy [copy_run $folder missing_column]
    edit_table [file join $copy sparam_port1.txt] {
        set header [lrange $header 0 end-2]
        set rows [lmap row $rows {lrange $row 0 end-2}]
    }
    expect_post_failure post_missing_column [run_post $copy] "*no column i(vout)*"
}
guard post_garbled_number {
    set copy [copy_run $folder garbled_number]
    edit_table [file join $copy sparam_port2.txt] {
        lset rows 150 3 4.2e-0x
    }
    expect_post_failure post_garbled_number [run_post $copy] "*'4.2e-0x'*"
}
guard post_nan {
    set copy [copy_run $folder not_a_number]
    edit_table [file join $copy sparam_sp.txt] {
        lset rows 20 5 nan
    }
    expect_post_failure post_nan [run_post $copy] "*'nan'*"
}
guard post_short_row {
    set copy [copy_run $folder short_row]
    edit_table [file join $copy sparam_port1.txt] {
        lset rows 7 [lrange [lindex $rows 7] 0 end-1]
    }
    expect_post_failure post_short_row [run_post $copy] "*fields*"
}
guard post_empty_file {
    set copy [copy_run $folder empty_file]
    write_table [file join $copy sparam_sp.txt] "" {}
    expect_post_failure post_empty_file [run_post $copy] "*no rows*"
}

# Fail on frequencies that differ between the files
guard post_frequency_moved {
    set copy [copy_run $folder frequency_moved]
    edit_table [file join $copy sparam_port2.txt] {
        lset rows 100 0 [format %.10e [expr {[lindex $rows 100 0] + 10e6}]]
    }
    expect_post_failure post_frequency_moved [run_post $copy] "*sparam_port2.txt has*Hz where*"
}
guard post_row_dropped {
    set copy [copy_run $folder row_dropped]
    edit_table [file join $copy sparam_port1.txt] {
        set rows [lrange $rows 0 end-1]
    }
    expect_post_failure post_row_dropped [run_post $copy] "*300 frequencies, not 301*"
}
guard post_band_short {
    set copy [copy_run $folder band_short]
    foreach name {sparam_sp.txt sparam_port1.txt sparam_port2.txt} {
        edit_table [file join $copy $name] {
            set rows [lrange $rows 0 end-1]
        }
    }
    expect_post_failure post_band_short [run_post $copy] "*not over the band*"
}

# Check the figures on T networks against their closed forms: flat, worst
# at 2.4 GHz with mu least at 20 GHz, worst at 5.4 GHz with mu least at
# 10 MHz
set flat [t_network {10 0} {100 0} {30 0}]
set run [run_bench t_flat t_flat]
expect_figures t_flat_figures $run [dict create \
    s11_max_db [db [lindex $flat 0]] s21_min_db [db [lindex $flat 2]] s21_ripple_db 0 mu_min [mu $flat]]

proc t_low_s {f} {t_network {10 0} [c+ {15 0} [inductor 2e-9 $f]] {30 0}}
set edge [t_low_s 2.4e9]
set other [t_low_s 5.4e9]
set run [run_bench t_low t_low]
expect_figures t_low_figures $run [dict create \
    s11_max_db [db [lindex $edge 0]] s21_min_db [db [lindex $edge 2]] \
    s21_ripple_db [expr {[db [lindex $other 2]] - [db [lindex $edge 2]]}] mu_min [mu [t_low_s 20e9]]]

proc t_high_s {f} {t_network {10 0} [c+ {20 0} [parallel {200 0} [capacitor 2e-12 $f]]] {30 0}}
set edge [t_high_s 5.4e9]
set other [t_high_s 2.4e9]
set run [run_bench t_high t_high]
expect_figures t_high_figures $run [dict create \
    s11_max_db [db [lindex $edge 0]] s21_min_db [db [lindex $edge 2]] \
    s21_ripple_db [expr {[db [lindex $other 2]] - [db [lindex $edge 2]]}] mu_min [mu [t_high_s 10e6]]]

# Run the kit-device stub with KLU and with Sparse, and read its error
set mos [run_bench mos mos]
report mos_clean [expr {[dict get $mos problem] eq ""}] [dict get $mos problem]
expect_error_within mos_ac_error_small [run_post [dict get $mos folder]] 0 1e-4
set sparse [run_bench mos_sparse mos {^\.option klu$}]
set sparse_log [read_text [file join [dict get $sparse folder] run.out]]
report mos_sparse_used [expr {![string match "*Using KLU*" $sparse_log] && [string match "*SPARSE*" $sparse_log]}] \
    "the solver was not switched"
expect_figures mos_klu_against_sparse $sparse [dict get $mos figures] 1e-7

# Fail the bench without its cell, and the post script on what it left
set run [run_bench missing_cell ""]
report deck_missing_cell [expr {[dict get $run problem] ne "" && [dict size [dict get $run figures]] == 0}] \
    "problem '[dict get $run problem]', figures [dict get $run figures]"
expect_post_failure post_after_missing_cell [run_post [dict get $run folder]] "*no file*"

# Time the deck on 400 separate kit MOS instances, a cascode of 200
# fingers each
set path [file join $work many.spice]
set channel [open $path w]
puts $channel "* Stub: a cascode of 200 and 200 separate kit fingers, written by tests/test_lna_sparam.tcl"
puts $channel ".subckt lna vdd vss in out\nCin in g2 10p\nRtop vdd g2 20k\nRbottom g2 vss 10k"
puts $channel "Rcas1 vdd g3 5k\nRcas2 g3 vss 15k\nCcas g3 vss 20p"
for {set finger 1} {$finger <= 200} {incr finger} {
    puts $channel "XM2_$finger mid g2 vss vss sg13_lv_nmos w=1.35u l=0.13u ng=1 rfmode=1"
    puts $channel "XM3_$finger drain g3 mid vss sg13_lv_nmos w=1.35u l=0.13u ng=1 rfmode=1"
}
puts $channel "Lload vdd drain 4n\nRload vdd drain 150\nCout drain out 5p\n.ends"
close $channel
set many [run_bench many_fingers $path]
report many_fingers_clean [expr {[dict get $many problem] eq ""}] [dict get $many problem]
puts "  deck run time on 400 MOS instances [dict get $many seconds] s"
expect_error_within many_fingers_ac_error_small [run_post [dict get $many folder]] 0 1e-4

finish
