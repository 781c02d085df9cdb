# Coil model

namespace eval mandrel::coil {
    variable mu0 [expr {4e-7 * acos(-1)}]
    variable eps0 8.8541878128e-12
    variable root2 [expr {sqrt(2.0)}]

    # Drawn lengths in um: the leads from the outer turn to the marker's
    # edge, the marker's margin around the coil, and the leads past the
    # marker's edge that carry the port labels
    variable lead 10.0
    variable margin 2.0
    variable stub 4.0
}

# Length of the bridge that joins two turns on TopMetal1, from the middle
# of one via array to the middle of the other, and the length of each via
# array along the trace (um)
proc mandrel::coil::overlap {} {
    expr {2 * [mandrel::kit::rule TV2.c] + [mandrel::kit::rule TV2.a] + 2 * [mandrel::kit::rule TV2.b]}
}

# Centre-line lengths (um) of the TopMetal2 and TopMetal1 paths of a spiral
# between its pins. Every turn of apothem R is a regular octagon of
# perimeter 16 (sqrt 2 - 1) R: the step to the next turn shortens its last
# diagonal by as much as it lengthens the next bottom side.
proc mandrel::coil::lengths {w s dout turns} {
    variable root2
    variable lead
    set pitch [expr {$w + $s}]
    set tan [expr {$root2 - 1}]
    set outer [expr {($dout - $w) / 2.0}]
    set inner [expr {$outer - $turns * $pitch}]
    set sides 0.0
    for {set k 0} {$k < $turns} {incr k} {
        set sides [expr {$sides + 16 * $tan * ($outer - $k * $pitch)}]
    }
    set path [expr {$w / 2.0 + $lead + $sides - $tan * $outer + $tan * $inner + $pitch}]
    set bridged [expr {($turns - 1) * ($s + [overlap])}]
    list [expr {$path - $bridged}] [expr {$dout / 2.0 + $lead - $inner + $bridged}]
}

# Current-sheet inductance of an octagonal spiral (Mohan et al., Simple
# accurate expressions for planar spiral inductances, 1999: c1 1.07,
# c2 2.29, c3 0, c4 0.19 for octagons); diameters across flats in m
proc mandrel::coil::mohan {turns dout din} {
    variable mu0
    if {$din <= 0 || $dout <= $din} {
        error "mandrel::coil::mohan: diameters $dout and $din m do not make a winding"
    }
    set davg [expr {($dout + $din) / 2}]
    set rho [expr {($dout - $din) / ($dout + $din)}]
    expr {$mu0 * $turns ** 2 * $davg * 1.07 / 2 * (log(2.29 / $rho) + 0.19 * $rho ** 2)}
}

# Resistance factor of a strip of thickness t (m) and sheet resistance
# sheet (ohm) at frequency f, with the current in one skin depth under
# one face
proc mandrel::coil::skin {sheet t f} {
    variable mu0
    set rho [expr {$sheet * $t}]
    set delta [expr {sqrt($rho / (acos(-1) * $f * $mu0))}]
    expr {$t / ($delta * (1 - exp(-$t / $delta)))}
}

# TopMetal2 sheet at temperature temp (C) against the typical sheet. A
# deck cannot see the resistor corner, so the sheet follows the
# temperature as the specification's corners pair them: the low sheet at
# -40 C, the typical at 27 C and the high at 85 C, linear between and held
# beyond. Sheet high takes the high sheet at every temperature, for the
# crossings.
proc mandrel::coil::sheet_ratio {temp {sheet corner}} {
    set low [expr {[mandrel::kit::sheet topmetal2.low] / [mandrel::kit::sheet topmetal2]}]
    set high [expr {[mandrel::kit::sheet topmetal2.high] / [mandrel::kit::sheet topmetal2]}]
    switch $sheet {
        high {return $high}
        corner {}
        default {error "mandrel::coil: sheet must be corner or high, got '$sheet'"}
    }
    set t [expr {min(max($temp, -40.0), 85.0)}]
    if {$t < 27.0} {
        return [expr {$low + (1 - $low) * ($t + 40.0) / 67.0}]
    }
    expr {1 + ($high - 1) * ($t - 27.0) / 58.0}
}

# Series resistance at temperature temp (C) against the typical sheet at
# 27 C: the sheet of sheet_ratio and tc1 on top
proc mandrel::coil::factor {temp {sheet corner}} {
    expr {(1 + [mandrel::kit::card metal.tc1] * ($temp - 27.0)) * [sheet_ratio $temp $sheet]}
}

# Oxide between TopMetal2 and the substrate, as a thickness (m) at the
# permittivity of the dielectrics above the field oxide
proc mandrel::coil::oxide {} {
    set field [expr {[mandrel::kit::rule stack.field] * [mandrel::kit::card oxide.er] / [mandrel::kit::card field.er]}]
    set layers 0.0
    foreach key {ild0 met1 ild1 met2 ild2 met3 ild3 met4 ild4 met5 ildtm1 tm1 iltm2} {
        set layers [expr {$layers + [mandrel::kit::rule stack.$key]}]
    }
    expr {($field + $layers) * 1e-6}
}

# Pi-model of a drawn spiral: series L and R, the underpass overlap Cs
# across the terminals, and at each terminal half the oxide capacitance
# in series with the substrate's R and C. The epi layer is taken as the
# substrate path, and the bulk below it as the return.
proc mandrel::coil::model {coil} {
    variable eps0
    set w [expr {[dict get $coil w] * 1e-9}]
    set f [dict get $coil frequency]
    set turns [dict get $coil turns]
    set l [mohan $turns [expr {[dict get $coil dout] * 1e-9}] [expr {[dict get $coil din] * 1e-9}]]
    lassign [lengths [expr {[dict get $coil w] / 1000.0}] [expr {[dict get $coil s] / 1000.0}] \
        [expr {[dict get $coil dout] / 1000.0}] $turns] path2 path1

    # Series resistance at the typical sheets and 27 C
    set tm2 [mandrel::kit::sheet topmetal2]
    set tm1 [mandrel::kit::sheet topmetal1]
    set skin2 [skin $tm2 [expr {[mandrel::kit::rule stack.tm2] * 1e-6}] $f]
    set skin1 [skin $tm1 [expr {[mandrel::kit::rule stack.tm1] * 1e-6}] $f]
    set length2 [expr {$path2 * 1e-6}]
    set length1 [expr {$path1 * 1e-6}]
    set r [expr {$tm2 * $length2 / $w * $skin2 + $tm1 * $length1 / $w * $skin1}]

    # Oxide and substrate under the TopMetal2 trace
    set area [expr {$length2 * $w}]
    set cox [expr {$eps0 * [mandrel::kit::card oxide.er] / [oxide] * $area}]
    set epi [expr {[mandrel::kit::rule stack.epi] * 1e-6}]
    set csub [expr {$eps0 * [mandrel::kit::card silicon.er] / $epi * $area}]
    set rsub [expr {[mandrel::kit::card epi.rho] * 1e-2 * $epi / $area}]

    # Underpass under every turn
    set cs [expr {$turns * ([dict get $coil w] * 1e-3) ** 2 * [mandrel::kit::card tm2_tm1.carea]}]

    dict create l $l r $r r_high [expr {$r * [factor 27.0 high]}] skin $skin2 skin1 $skin1 \
        tm2_length $path2 tm1_length $path1 \
        cs $cs cox [expr {$cox / 2}] csub [expr {$csub / 2}] rsub [expr {2 * $rsub}]
}
