# Coils across the band of met4.5a, W from 3.0 to 3.5 um in steps of
# 0.05 um, as a 3:4 transformer at S 2 um and a 2:2 T-coil at S 4.03 um.
for {set step 0} {$step <= 10} {incr step} {
    set w [format %.2f [expr {3.0 + 0.05 * $step}]]
    set name [string map {. p} $w]
    cell sweep_3x4_w$name coil [list mode transformer np 3 ns 4 w $w s 2.0 din 120]
    cell sweep_t2x2_w$name coil [list mode tcoil np 2 ns 2 w $w s 4.03 din 90]
}

# the three coils of the parameter draw that found the band
cell r_coil_sky_10 coil {mode tcoil np 4 ns 4 w 3.355 s 4.030 din 66.820}
cell x_w3p300 coil {mode transformer np 3 ns 4 w 3.300 s 2.000 din 120}
cell t2_w3p355 coil {mode tcoil np 2 ns 2 w 3.355 s 4.030 din 90}
