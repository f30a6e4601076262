cell mirror_n_1x4 mirror {type n w 4.0 l 4.0 ratio 4 dummies 2}
cell mirror_p_1x4 mirror {type p w 4.0 l 4.0 ratio 4 dummies 2}
cell mirror_n_1x1_min mirror {type n w 0.42 l 0.15 ratio 1 dummies 0 guard 0.29}
cell mirror_p_1x3 mirror {type p w 1.0 l 0.5 ratio 3 dummies 1}
cell nmos_4f mos {type n w 1.0 l 0.5 fingers 4 dummies 1}
cell pmos_3f mos {type p w 2.0 l 0.15 fingers 3 dummies 0}
cell nmos_2f_ring_0p55 mos {type n w 5.84 l 2.89 fingers 2 dummies 1 bus 0.7 guard 0.55}
cell pmos_2f_ring_0p55 mos {type p w 5.84 l 2.89 fingers 2 dummies 1 bus 0.7 guard 0.55}
cell nmos_2f_ring_0p595 mos {type n w 5.84 l 2.89 fingers 2 dummies 1 bus 0.5 guard 0.595}
cell pmos_2f_ring_0p595 mos {type p w 5.84 l 2.89 fingers 2 dummies 1 bus 0.5 guard 0.595}
cell mirror_n_1x3_ring_0p575 mirror {type n w 2.33 l 3.03 ratio 3 dummies 1 bus 0.605 guard 0.575}
cell mirror_p_1x3_ring_0p575 mirror {type p w 2.33 l 3.03 ratio 3 dummies 1 bus 0.605 guard 0.575}
cell mirror_n_1x1_ring_0p6 mirror {type n w 5.02 l 3.175 ratio 1 dummies 1 bus 0.775 guard 0.6}
cell mirror_p_1x1_ring_0p6 mirror {type p w 5.02 l 3.175 ratio 1 dummies 1 bus 0.775 guard 0.6}
cell nmos_2f_ring_1p0 mos {type n w 5.84 l 2.89 fingers 2 dummies 1 bus 0.7 guard 1.0}
cell pmos_2f_ring_1p0 mos {type p w 5.84 l 2.89 fingers 2 dummies 1 bus 0.7 guard 1.0}
cell nmos_2f_ring_3p5 mos {type n w 2.0 l 0.5 fingers 2 dummies 1 bus 0.5 guard 3.5}
cell pmos_2f_ring_3p5 mos {type p w 2.0 l 0.5 fingers 2 dummies 1 bus 0.5 guard 3.5}
cell coil_1x1 coil {mode transformer np 1 ns 1 w 2.0 s 1.6 din 40}
cell coil_2x2 coil {mode transformer np 2 ns 2 w 2.0 s 1.6 din 60}
cell coil_2x3 coil {mode transformer np 2 ns 3 w 2.0 s 1.6 din 60}
cell tcoil_2x2 coil {mode tcoil np 2 ns 2 w 2.0 s 1.6 din 50}
cell coil_1x2_w4p715 coil {mode transformer np 1 ns 2 w 4.715 s 4.935 din 153.930}
cell coil_4x5_w10p995 coil {mode transformer np 4 ns 5 w 10.995 s 6.110 din 90.475}
cell coil_3x4_w4p415 coil {mode transformer np 3 ns 4 w 4.415 s 3.780 din 105.635}
cell coil_1x2_w8p585 coil {mode transformer np 1 ns 2 w 8.585 s 7.420 din 164.620}
cell coil_2x3_w4p105 coil {mode transformer np 2 ns 3 w 4.105 s 5.855 din 170.140}
cell coil_1x2_w4p105 coil {mode transformer np 1 ns 2 w 4.105 s 3.0 din 80}
cell tcoil_2x2_w3p355 coil {mode tcoil np 2 ns 2 w 3.355 s 4.03 din 90}
cell ccpair_n_one_row ccpair {type n w 4.0 l 2.0 fingers 8 rows 1 dummies 2}
cell ccpair_p_one_row ccpair {type p w 4.0 l 2.0 fingers 8 rows 1 dummies 2}
cell ccpair_n_two_rows ccpair {type n w 4.0 l 2.0 fingers 8 rows 2 dummies 2}
cell ccpair_p_two_rows ccpair {type p w 4.0 l 2.0 fingers 8 rows 2 dummies 2}
cell ccpair_n_min ccpair {type n w 0.42 l 0.15 fingers 4 rows 1 dummies 1}
cell mirror_n_1x3_bus_4p0 mirror {type n w 1.0 l 0.15 ratio 3 dummies 1 bus 4.0}
cell carray_1x1 caparray {w 12.0 l 12.0 groups {4 4} rows 2 dummies 1}
cell carray_1x2 caparray {w 12.0 l 12.0 groups {2 4} rows 2 dummies 1}
cell rarray_1x1 resarray {model res_xhigh_po w 5.73 l 3.2 groups {2 2} connect series}
cell rarray_1x4 resarray {model res_xhigh_po w 5.73 l 3.2 groups {1 4} connect series}
cell rarray_4x1_parallel resarray {model res_xhigh_po w 5.73 l 3.2 groups {1 4} connect {series parallel}}
