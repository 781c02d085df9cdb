# Worst band figures of a closure study run, from the rows of its band
# table (blocks/lna/study/closure.sp); needs the sizing library

namespace eval ::closure {}

# Rows of band.txt at a circuit temperature temp (C): NF and NFmin are
# referred from ngspice's source at the circuit's temperature to a 290 K
# source (F - 1 scales by T/290). Returns a dict of the worst S11 and NF
# (greatest), S21 (least) and NF - NFmin (greatest), each {value f}, and
# rows, each row with nf and nfmin added. No rows, or a row without one
# of the figures, fails.
proc ::closure::band {rows temp} {
    if {[llength $rows] == 0} {
        error "band: no rows"
    }
    set worst [dict create]
    set out {}
    foreach row $rows {
        foreach key {frequency s11_db s21_db nf_db nfmin_db} {
            if {![dict exists $row $key]} {
                error "band: a row has no $key"
            }
        }
        set f [dict get $row frequency]
        set nf [expr {10 * log10([::bsnim::at_290 [expr {10 ** ([dict get $row nf_db] / 10.0)}] $temp])}]
        set nfmin [expr {10 * log10([::bsnim::at_290 [expr {10 ** ([dict get $row nfmin_db] / 10.0)}] $temp])}]
        foreach {key value sense} [list s11 [dict get $row s11_db] 1 s21 [dict get $row s21_db] -1 \
                nf $nf 1 gap [expr {$nf - $nfmin}] 1] {
            if {![dict exists $worst $key] || $sense * ($value - [lindex [dict get $worst $key] 0]) > 0} {
                dict set worst $key [list $value $f]
            }
        }
        dict set row nf $nf
        dict set row nfmin $nfmin
        lappend out $row
    }
    dict set worst rows $out
    return $worst
}
