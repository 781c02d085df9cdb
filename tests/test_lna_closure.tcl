# The LNA closure study's band figures: the worst of each row picked in
# either order of the rows, NF referred to a 290 K source, and a missing
# figure or an empty table refused

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib check.tcl]
source [file join $root sizing library.tcl]
source [file join $root blocks lna study band.tcl]

proc row {f s11 s21 nf nfmin} {
    dict create frequency $f s11_db $s11 s21_db $s21 nf_db $nf nfmin_db $nfmin
}
# Two rows whose worst figures lie in different rows: S11 and NF in the
# first, S21 and NF - NFmin in the second
set a [row 2.4e9 -9.9 12.0 3.0 2.0]
set b [row 5.4e9 -10.1 11.9 2.9 1.5]
foreach {order rows} [list forward [list $a $b] backward [list $b $a]] {
    set w [::closure::band $rows 16.85]
    report worst_s11_$order [expr {[lindex [dict get $w s11] 1] == 2.4e9 && [near [lindex [dict get $w s11] 0] -9.9]}] \
        "s11 [dict get $w s11]"
    report worst_s21_$order [expr {[lindex [dict get $w s21] 1] == 5.4e9 && [near [lindex [dict get $w s21] 0] 11.9]}] \
        "s21 [dict get $w s21]"
    report worst_nf_$order [expr {[lindex [dict get $w nf] 1] == 2.4e9}] "nf [dict get $w nf]"
    report worst_gap_$order [expr {[lindex [dict get $w gap] 1] == 5.4e9}] "gap [dict get $w gap]"
}
# At 16.85 C (290 K) the figures stay as ngspice gives them; a 3 dB pad
# that ngspice reads 3.0103 dB at 85 C is 1 + 358.15/290 = 2.2350, or
# 3.4928 dB, from a 290 K source
set w [::closure::band [list [row 3.6e9 -20 10 3.0103 3.0103]] 16.85]
report nf_at_290K_unchanged [near [lindex [dict get $w nf] 0] 3.0103 1e-6] "nf [dict get $w nf]"
set w [::closure::band [list [row 3.6e9 -20 10 3.0103 3.0103]] 85]
report nf_pad_referred_at_85C [near [lindex [dict get $w nf] 0] 3.4928 1e-4] "nf [dict get $w nf]"
expect_error band_empty_fails "*no rows*" {::closure::band {} 27}
expect_error band_missing_nfmin_fails "*no nfmin_db*" \
    {::closure::band [list [dict create frequency 1e9 s11_db -10 s21_db 10 nf_db 3]] 27}
finish
