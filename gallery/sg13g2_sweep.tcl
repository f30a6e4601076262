# The coils of the SKY130 sweep, W from 3.0 to 3.5 um, where TopMetal1 has
# no rule, and a 2:2 T-coil at S 5 um across the 30 um from which the
# generator refuses a winding, as both coil metals would need slits (Slt.c).
for {set step 0} {$step <= 10} {incr step} {
    set w [format %.2f [expr {3.0 + 0.05 * $step}]]
    set name [string map {. p} $w]
    cell sweep_3x4_w$name coil [list mode transformer np 3 ns 4 w $w s 2.0 din 120]
    cell sweep_t2x2_w$name coil [list mode tcoil np 2 ns 2 w $w s 4.03 din 90]
}
foreach w {29.9 29.95 29.995 30.0 30.005} {
    cell sweep_t2x2_w[string map {. p} $w] coil [list mode tcoil np 2 ns 2 w $w s 5.0 din 200]
}
