# Hand noise parameters against .sp over a fixed list of device points,
# and the bulk network's drain noise against the card's closed form

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib check.tcl]
source [file join $here lib model_rg.tcl]
lappend auto_path $root
package require mandrel
mandrel::kit::use ihp-sg13g2
source [file join $root sizing library.tcl]
set cases [file join $here cases noise_points]
set deck [file join $root sizing device.sp]
set corners [::bsnim::spice::corners [file join $root signoff lna.limits.toml]]

# Read the fixed list: name type wf nf density vds corner on each line.
# A short row, a value that is not a number, an unknown type or corner,
# or an empty list fails.
proc read_points {path corners} {
    if {![file isfile $path]} {
        error "points: no file $path"
    }
    set names [lmap corner $corners {dict get $corner name}]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set points {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count != 7} {
            error "points: line $number of $path does not hold 7 fields"
        }
        lassign $line name type wf nf density vds corner
        if {$type ni {nmos pmos}} {
            error "points: line $number of $path has type '$type'"
        }
        foreach {what value} [list wf $wf nf $nf density $density vds $vds] {
            if {![string is double -strict $value] || $value <= 0} {
                error "points: line $number of $path has $what '$value', not a positive number"
            }
        }
        set index [lsearch -exact $names $corner]
        if {$index < 0} {
            error "points: line $number of $path names the unknown corner '$corner'"
        }
        lappend points [dict create name $name type $type wf $wf nf $nf density $density vds $vds \
            corner [lindex $corners $index]]
    }
    if {[llength $points] == 0} {
        error "points: no point in $path"
    }
    return $points
}

# The worst of a list of {name value}: the largest magnitude
proc worst {pairs} {
    set best ""
    foreach pair $pairs {
        if {$best eq "" || abs([lindex $pair 1]) > abs([lindex $best 1])} {
            set best $pair
        }
    }
    return $best
}

# Bulk term within 10% of the simulated share
proc bulk_agrees {card sim} {
    expr {abs($card / $sim - 1) <= 0.10}
}

# Reading the list
expect_error points_missing_fails "*no file*absent.txt*" [list read_points [file join $cases absent.txt] $corners]
expect_error points_empty_fails "*no point*" [list read_points [file join $cases empty.txt] $corners]
expect_error points_garbled_fails "*density '5O'*" [list read_points [file join $cases garbled.txt] $corners]
expect_error points_short_row_fails "*does not hold 7 fields*" [list read_points [file join $cases short_row.txt] $corners]
expect_error points_unknown_corner_fails "*unknown corner 'slow_cold'*" \
    [list read_points [file join $cases unknown_corner.txt] $corners]

# The worst pick, in both orders
report worst_either_order [expr {[worst {{a 0.1} {b -0.3} {c 0.2}}] eq {b -0.3} \
    && [worst {{c 0.2} {b -0.3} {a 0.1}}] eq {b -0.3}}] "worst of three"

# Agreement bounds: Re{Zopt*} within 20%, NFmin within 0.3 dB. The terms
# of eq. 13 need Gn and Im{Zopt*}, which are held equal here.
proc np {re nfmin} {
    dict create zopt_conj [list $re -100.0] gn 1e-3 nfmin_db $nfmin
}
foreach {name re nfmin ok} {
    re_plus_20.0pct   60.0  1.0 1
    re_minus_20.0pct  40.0  1.0 1
    re_plus_20.1pct   60.05 1.0 0
    re_minus_20.1pct  39.95 1.0 0
    nfmin_plus_0.299  50.0  1.299 1
    nfmin_minus_0.299 50.0  0.701 1
    nfmin_plus_0.301  50.0  1.301 0
    nfmin_minus_0.301 50.0  0.699 0
} {
    set a [::bsnim::agreement [np $re $nfmin] [np 50.0 1.0]]
    report agreement_$name [expr {[dict get $a ok] == $ok}] \
        "Re{Zopt*} $re ohm and NFmin $nfmin dB against 50 ohm and 1 dB: ok [dict get $a ok]"
}
report bulk_agrees_edges [expr {[bulk_agrees 1.099 1.0] && [bulk_agrees 0.901 1.0] \
    && ![bulk_agrees 1.101 1.0] && ![bulk_agrees 0.899 1.0]}] "10% edges of the bulk term"

# Interpolation of the noise list: exact at a point, linear between two,
# the gate noise on the f^2 law between them; outside and garbled fail
set points {{2.4e9 2.0 4.0 0.30} {5.4e9 4.0 27.0 0.50}}
set at [::bsnim::noise_at $points 2.4e9]
report noise_at_point [expr {[dict get $at sid] == 2.0 && [dict get $at sig] == 4.0 && [dict get $at cigid] == 0.30}] $at
#   3.9 GHz is halfway: sid 3.0, cigid 0.40; sig/f^2 is 4/2.4^2 = 0.69444
#   at 2.4 GHz and 27/5.4^2 = 0.92593 at 5.4 GHz, halfway 0.81019, so sig
#   is 0.81019 * 3.9^2 = 12.323
set at [::bsnim::noise_at [lreverse $points] 3.9e9]
report noise_at_between [expr {[near [dict get $at sid] 3.0] && [near [dict get $at cigid] 0.40] \
    && [near [dict get $at sig] 12.3229 1e-4]}] $at
expect_error noise_at_below_fails "*no noise figures*" [list ::bsnim::noise_at $points 2.3e9]
expect_error noise_at_above_fails "*no noise figures*" [list ::bsnim::noise_at $points 5.5e9]
expect_error noise_at_garbled_fails "*not a number*" [list ::bsnim::noise_at {{2.4e9 2.0 x 0.3} {5.4e9 4.0 27.0 0.5}} 3.9e9]

# A run whose correlation has the wrong sign fails
set fake [dict create op {gm 1e-2 gds 1e-3 gmb 1e-3 rg 5.0 vdss 0.2 vds 0.5 sid_op 1e-22 sig1k 1e-39 cigid_op 0.4 cjd 1e-14} \
    y {{frequency 3.6e9 y11_re 0 y11_im 1e-3 y12_re 0 y12_im -1e-4}} \
    noise {{frequency 3.6e9 sid 1e-22 sib 1e-24 sig 1e-25 c_re 0 c_im -0.3}}]
expect_error measured_negative_correlation_fails "*correlation*-0.3 j*" [list ::bsnim::measured $fake 3.6e9 {3.6e9}]

# Runs that cannot be made
set base [file join $root build tests noise_points]
file delete -force $base
set typical [lindex $corners 0]
expect_error device_nokit_fails "*kit 'nokit'*" \
    [list ::bsnim::spice::device $deck $typical nmos 2 30 3e-3 0.55 [::bsnim::spice::folder $base nokit] nokit]
expect_error device_missing_deck_fails "*no deck*" \
    [list ::bsnim::spice::device [file join $cases absent.sp] $typical nmos 2 30 3e-3 0.55 \
        [::bsnim::spice::folder $base deck] ihp-sg13g2]
expect_error device_type_fails "*nmos or pmos*" \
    [list ::bsnim::spice::device $deck $typical nfet 2 30 3e-3 0.55 [::bsnim::spice::folder $base type] ihp-sg13g2]

# The kit table holds the card's bulk network
foreach type {nmos pmos} {
    set card [join [::model_rg::card_text [file join [::model_rg::pdk_root] ihp-sg13g2 libs.tech ngspice models] $type] \n]
    set differ {}
    foreach key {rbulko rwello} {
        if {![regexp -nocase "\\m$key\\s*=\\s*'rfmode\\s*\\*\\s*(\[0-9.eE+-\]+)\\s*\\*\\s*ng/w'" $card -> value]} {
            lappend differ "$key not of the form rfmode * value * ng/w"
        } elseif {![near $value [mandrel::kit::card $type.$key] 1e-9]} {
            lappend differ "$key card $value table [mandrel::kit::card $type.$key]"
        }
    }
    report card_bulk_$type [expr {[llength $differ] == 0}] [join $differ "; "]
}

# The fixed list: each point at 2.4 and 5.4 GHz, the hand equations with
# the noise currents of its .noise run against .sp of the same device
set worst_re [dict create nmos {} pmos {}]
set worst_nf [dict create nmos {} pmos {}]
set worst_bulk [dict create nmos {} pmos {}]
foreach point [read_points [file join $cases points.txt] $corners] {
    dict with point {}
    set t [expr {[dict get $corner temp] + 273.15}]
    set idrain [expr {$density * 1e-6 * $wf * $nf}]
    set call [list ::bsnim::spice::device $deck $corner $type $wf $nf $idrain $vds \
        [::bsnim::spice::folder $base $name] ihp-sg13g2]
    if {![expect_value run_$name $call run]} {
        continue
    }
    set dev [::bsnim::measured $run $::bsnim::setting::fc $::bsnim::setting::frequencies]

    # Bulk network: the card's closed form against the run at 2.4 GHz
    set f [lindex $::bsnim::setting::frequencies 0]
    set card [::bsnim::bulk_noise $type $wf $nf [dict get $dev gmb] [dict get $dev cjd] $f $t]
    set sim [dict get [::bsnim::spice::at [dict get $run noise] $f] sib]
    report bulk_term_$name [bulk_agrees $card $sim] \
        [format "card %.4g A^2/Hz, run %.4g A^2/Hz (%+.1f%%)" $card $sim [expr {100 * ($card / $sim - 1)}]]
    dict lappend worst_bulk $type [list bulk_term_$name [expr {$card / $sim - 1}]]

    foreach f [list [lindex $::bsnim::setting::frequencies 0] [lindex $::bsnim::setting::frequencies 2]] {
        set hand [::bsnim::noise_parameters [::bsnim::at_frequency $dev $f] $f $t]
        set row [::bsnim::spice::at [dict get $run sp] $f]
        set sim [::bsnim::from_sp [dict get $row sp_nfmin_re] [dict get $row sp_rn_re] \
            [list [dict get $row sp_sopt_re] [dict get $row sp_sopt_im]] $::bsnim::setting::z0 $t]
        set a [::bsnim::agreement $hand $sim]
        set label "${name}_[format %.1f [expr {$f / 1e9}]]GHz"
        set figures [format "Re{Zopt*} hand %.1f, .sp %.1f ohm (%+.1f%%); NFmin hand %.3f, .sp %.3f dB (%+.3f dB)" \
            [lindex [dict get $hand zopt_conj] 0] [lindex [dict get $sim zopt_conj] 0] [expr {100 * [dict get $a zopt_error]}] \
            [dict get $hand nfmin_db] [dict get $sim nfmin_db] [dict get $a nfmin_error_db]]
        puts "  $label: $figures"
        report $label [dict get $a ok] $figures
        dict lappend worst_re $type [list $label [dict get $a zopt_error]]
        dict lappend worst_nf $type [list $label [dict get $a nfmin_error_db]]
    }
}

# Worst of the list for each type
foreach type {nmos pmos} {
    if {[llength [dict get $worst_re $type]] == 0} {
        continue
    }
    lassign [worst [dict get $worst_re $type]] label value
    puts [format "  %s worst Re{Zopt*}: %+.1f%% at %s" $type [expr {100 * $value}] $label]
    lassign [worst [dict get $worst_nf $type]] label value
    puts [format "  %s worst NFmin: %+.3f dB at %s" $type $value $label]
    lassign [worst [dict get $worst_bulk $type]] label value
    puts [format "  %s worst bulk term: %+.1f%% at %s" $type [expr {100 * $value}] $label]
}

finish
