capacitor array ratio, charge on each bottom plate as its own top plate moves
.param freq=1meg
.csparam freq={freq}

* Top plates sit at the supply in DC and move by 1 V in AC, bottom plates
* and the substrate stay at 0 V.

* carray_1x1, groups 4 and 4
xone top1_one bottom1_one top2_one bottom2_one 0 carray_1x1
vtop1_one top1_one 0 dc {vdd} ac 1
vtop2_one top2_one 0 dc {vdd} ac 0
vbottom1_one bottom1_one 0 0
vbottom2_one bottom2_one 0 0

* carray_1x2, groups 2 and 4
xtwo top1_two bottom1_two top2_two bottom2_two 0 carray_1x2
vtop1_two top1_two 0 dc {vdd} ac 1
vtop2_two top2_two 0 dc {vdd} ac 0
vbottom1_two bottom1_two 0 0
vbottom2_two bottom2_two 0 0

.control
* first groups driven
ac lin 1 $&freq $&freq
let first_one = imag(i(vbottom1_one)) / (2 * pi * freq)
let first_two = imag(i(vbottom1_two)) / (2 * pi * freq)
* second groups driven
alter vtop1_one ac = 0
alter vtop2_one ac = 1
alter vtop1_two ac = 0
alter vtop2_two ac = 1
ac lin 1 $&freq $&freq
let second_one = imag(i(vbottom2_one)) / (2 * pi * freq)
let second_two = imag(i(vbottom2_two)) / (2 * pi * freq)
let deviation_one = (second_one / ac1.first_one / 1 - 1) * 100
let deviation_two = (second_two / ac1.first_two / 2 - 1) * 100
let error_one = abs(deviation_one)
let error_two = abs(deviation_two)
* A sample's deviation is one value, so the array that deviates most gives it.
let deviation = deviation_one
if abs(deviation_two) > abs(deviation_one)
  let deviation = deviation_two
end
echo "ratio_err_pct = $&error_one"
echo "ratio_err_pct = $&error_two"
echo "ratio_dev_pct = $&deviation"
echo "carray_1x1_dev_pct = $&deviation_one"
echo "carray_1x2_dev_pct = $&deviation_two"
let femto = 1e15
let c1_one = ac1.first_one * femto
let c2_one = second_one * femto
let c1_two = ac1.first_two * femto
let c2_two = second_two * femto
echo "carray_1x1_c1_ff = $&c1_one"
echo "carray_1x1_c2_ff = $&c2_one"
echo "carray_1x2_c1_ff = $&c1_two"
echo "carray_1x2_c2_ff = $&c2_two"
.endc
.end
