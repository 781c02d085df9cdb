# Maxwell's formula for coaxial circles

# Radii a and b and axial distance d in um, M in H; K(k) and E(k) by the
# arithmetic-geometric mean, E from the sum of 2^(n-1) c_n^2
proc maxwell {a b d} {
    set k2 [expr {4.0 * $a * $b / (($a + $b) ** 2 + $d ** 2)}]
    set k [expr {sqrt($k2)}]

    # Run the mean from 1 and the complementary modulus
    set x 1.0
    set y [expr {sqrt(1.0 - $k2)}]
    set weight 0.5
    set sum [expr {$weight * $k2}]
    for {set n 1} {$n <= 30} {incr n} {
        set c [expr {($x - $y) / 2.0}]
        set y [expr {sqrt($x * $y)}]
        set x [expr {$x - $c}]
        set weight [expr {2 * $weight}]
        set sum [expr {$sum + $weight * $c * $c}]
        if {abs($c) < 1e-17} {
            break
        }
    }
    set K [expr {acos(-1) / (2.0 * $x)}]
    set E [expr {$K * (1.0 - $sum)}]

    # Take the radii in m
    set radius [expr {sqrt($a * $b) * 1e-6}]
    expr {4e-7 * acos(-1) * $radius * ((2.0 / $k - $k) * $K - 2.0 / $k * $E)}
}
