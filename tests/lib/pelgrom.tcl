# Mismatch by Pelgrom's law, and the spread of a sample

# Relative sigma of one unit of w by l um at gm/Id, from the kit table's
# coefficients of the type: threshold, current factor, width and length
proc pelgrom_unit {type gm_id w l} {
    set area [expr {$w * $l}]
    set threshold [expr {$gm_id * [mandrel::kit::card $type.avt] / sqrt($area)}]
    set factor [expr {[mandrel::kit::card $type.abeta] / sqrt($area)}]
    set width [expr {[mandrel::kit::card $type.sigw] / $w}]
    set length [expr {[mandrel::kit::card $type.sigl] / $l}]
    expr {sqrt($threshold ** 2 + $factor ** 2 + $width ** 2 + $length ** 2)}
}

# Mean and sample sigma of a list
proc spread {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($sum / ($count - 1))}]
}

# Hold the kit table's mismatch coefficients of the type to the model
# library at path, one case each named prefix_KEY; a missing library
# fails every case
proc check_mismatch_cards {type path prefix} {
    set text [expr {[file isfile $path] ? [read_text $path] : ""}]
    foreach {key parameter scale} {avt delvto_mm 1 abeta factuo_mm 1 sigw dw_mm 1e6 sigl dl_mm 1e6} {
        set found [regexp -line "^\\.param\\s+sg13g2_lv_${type}_$parameter\\s*=\\s*(\\S+)" $text -> value]
        set table [mandrel::kit::card $type.$key]
        report ${prefix}_$key [expr {$found && [near [expr {$value * $scale}] $table]}] \
            "library [expr {$found ? $value : {missing}}], table $table"
    }
}
