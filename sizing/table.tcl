# Reading the device table that sizing/characterise.tcl writes

namespace eval ::bsnim::table {
    # Keys that every pair and stage-2 record must hold
    variable pair_keys {wn wp pair_id v_gn v_gp v_out
        sp_nfmin_db_lo sp_rn_lo sp_sopt_re_lo sp_sopt_im_lo
        sp_nfmin_db_mid sp_rn_mid sp_sopt_re_mid sp_sopt_im_mid
        sp_nfmin_db_hi sp_rn_hi sp_sopt_re_hi sp_sopt_im_hi}
    foreach dev {n p} {
        foreach key {gm_um gds_um gmb_um cgs_um cgd_um cjd_um rg_um sid_op_um sig1k_um cigid_op vdss vds} {
            lappend pair_keys ${dev}_$key
        }
        foreach tag {lo mid hi} {
            lappend pair_keys ${dev}_sid_${tag}_um ${dev}_sig_${tag}_um ${dev}_cig_$tag ${dev}_sib_${tag}_um
        }
    }
    unset dev key tag
    variable stage2_keys {vcas_need i2 vg2 vx m2_vds m2_vdss m2_gm m2_gds
        m3_vgs m3_vds m3_vdss m3_gm m2_cgd m2_cgs m2_cin m2_gin source_vsd source_vdss
        vcas_need_low m2_vdss_low m3_vgs_low source_vdss_low}
    variable resistor_keys {feed_r feed_c feed_cc rf_r rf_c rf_cc}
}

# Read the table into a dict: settings, corners (name -> temp, vdd),
# pairs (corner -> candidate -> record), stage2 (corner -> candidate ->
# record), resistors (corner -> record). A
# missing file, an unknown line, a missing key or a value that is not a
# number fails.
proc ::bsnim::table::read {path} {
    if {![file isfile $path]} {
        error "device table: no file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set result [dict create settings {} corners {} pairs {} stage2 {} resistors {} settings_text ""]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[regexp {^# Run: (.*)$} $line -> run]} {
            dict set result settings_text $run
        }
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count < 2} {
            error "device table: unreadable line $number of $path"
        }
        set words $line
        switch -- [lindex $words 0] {
            setting {
                expect_count $words 3 $number $path
                dict set result settings [lindex $words 1] \
                    [::bsnim::number [lindex $words 2] "device table line $number"]
            }
            corner {
                expect_count $words 4 $number $path
                dict set result corners [lindex $words 1] [dict create \
                    temp [::bsnim::number [lindex $words 2] "device table line $number"] \
                    vdd [::bsnim::number [lindex $words 3] "device table line $number"]]
            }
            pair {
                expect_count $words 4 $number $path
                set record [record [lindex $words 3] $::bsnim::table::pair_keys $number $path]
                dict set result pairs [lindex $words 1] [lindex $words 2] $record
            }
            stage2 {
                expect_count $words 4 $number $path
                set record [record [lindex $words 3] $::bsnim::table::stage2_keys $number $path]
                dict set result stage2 [lindex $words 1] [lindex $words 2] $record
            }
            resistors {
                expect_count $words 3 $number $path
                set record [record [lindex $words 2] $::bsnim::table::resistor_keys $number $path]
                dict set result resistors [lindex $words 1] $record
            }
            default {
                error "device table: unknown entry '[lindex $words 0]' on line $number of $path"
            }
        }
    }
    if {[dict size [dict get $result corners]] == 0} {
        error "device table: no corners in $path"
    }
    dict for {corner values} [dict get $result corners] {
        foreach kind {pairs stage2 resistors} {
            if {![dict exists $result $kind $corner]} {
                error "device table: corner $corner has no $kind record in $path"
            }
        }
    }
    return $result
}

proc ::bsnim::table::expect_count {words count number path} {
    if {[llength $words] != $count} {
        error "device table: line $number of $path has [llength $words] fields, not $count"
    }
}

proc ::bsnim::table::record {values keys number path} {
    if {[catch {dict size $values}]} {
        error "device table: line $number of $path holds no key-value list"
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "device table: line $number of $path has no $key"
        }
        ::bsnim::number [dict get $values $key] "device table line $number, $key"
    }
    return $values
}

# The two devices of a pair record as totals, with width wn and wp, and
# each one's noise list at the frequencies of the sizing
proc ::bsnim::table::devices {record} {
    set out {}
    foreach dev {n p} width [list [dict get $record wn] [dict get $record wp]] {
        set d [dict create width $width]
        foreach key {gm gds gmb cgs cgd cjd sid_op sig1k} {
            dict set d $key [expr {[dict get $record ${dev}_${key}_um] * $width}]
        }
        dict set d rg [expr {[dict get $record ${dev}_rg_um] / $width}]
        foreach key {cigid_op vdss vds} {
            dict set d $key [dict get $record ${dev}_$key]
        }
        set points {}
        set bulk {}
        foreach f $::bsnim::setting::frequencies tag {lo mid hi} {
            lappend points [list $f [expr {[dict get $record ${dev}_sid_${tag}_um] * $width}] \
                [expr {[dict get $record ${dev}_sig_${tag}_um] * $width}] [dict get $record ${dev}_cig_$tag]]
            lappend bulk [list $f [expr {[dict get $record ${dev}_sib_${tag}_um] * $width}]]
        }
        dict set d noise $points
        dict set d bulk $bulk
        lappend out $d
    }
    return $out
}
