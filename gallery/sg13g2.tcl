cell mirror_n_1x4 mirror {type n w 4.0 l 4.0 ratio 4 dummies 2}
cell mirror_p_1x4 mirror {type p w 4.0 l 4.0 ratio 4 dummies 2}
cell mirror_n_1x1_min mirror {type n w 0.3 l 0.13 ratio 1 dummies 0}
cell mirror_p_1x3 mirror {type p w 1.0 l 0.5 ratio 3 dummies 1}
cell nmos_4f mos {type n w 1.0 l 0.5 fingers 4 dummies 1}
cell pmos_3f mos {type p w 2.0 l 0.13 fingers 3 dummies 0}
cell nmos_2f_ring_0p305 mos {type n w 2.0 l 0.5 fingers 2 dummies 1 guard 0.305}
cell pmos_2f_ring_0p305 mos {type p w 2.0 l 0.5 fingers 2 dummies 1 guard 0.305}
cell mirror_n_1x3_ring_0p655 mirror {type n w 2.0 l 0.5 ratio 3 dummies 1 guard 0.655}
cell mirror_p_1x3_ring_0p655 mirror {type p w 2.0 l 0.5 ratio 3 dummies 1 guard 0.655}
cell nmos_2f_ring_0p66 mos {type n w 2.0 l 0.5 fingers 2 dummies 1 guard 0.66}
cell pmos_2f_ring_0p66 mos {type p w 2.0 l 0.5 fingers 2 dummies 1 guard 0.66}
cell mirror_n_1x1_ring_1p02 mirror {type n w 2.0 l 0.5 ratio 1 dummies 1 guard 1.02}
cell mirror_p_1x1_ring_1p02 mirror {type p w 2.0 l 0.5 ratio 1 dummies 1 guard 1.02}
cell nmos_2f_ring_3p5 mos {type n w 2.0 l 0.5 fingers 2 dummies 1 guard 3.5}
cell pmos_2f_ring_3p5 mos {type p w 2.0 l 0.5 fingers 2 dummies 1 guard 3.5}
cell ccpair_n_one_row ccpair {type n w 4.0 l 2.0 fingers 8 rows 1 dummies 2}
cell ccpair_p_one_row ccpair {type p w 4.0 l 2.0 fingers 8 rows 1 dummies 2}
cell ccpair_n_two_rows ccpair {type n w 4.0 l 2.0 fingers 8 rows 2 dummies 2}
cell ccpair_p_two_rows ccpair {type p w 4.0 l 2.0 fingers 8 rows 2 dummies 2}
cell ccpair_n_min ccpair {type n w 0.3 l 0.13 fingers 4 rows 1 dummies 1}
cell nmos_4f_bus_1p0 mos {type n w 1.0 l 0.5 fingers 4 dummies 1 bus 1.0}
cell nmos_4f_bus_2p0 mos {type n w 1.0 l 0.5 fingers 4 dummies 1 bus 2.0}
cell mirror_n_1x4_bus_1p0 mirror {type n w 4.0 l 4.0 ratio 4 dummies 2 bus 1.0}
cell mirror_n_1x4_bus_2p0 mirror {type n w 4.0 l 4.0 ratio 4 dummies 2 bus 2.0}
cell ccpair_n_one_row_bus_1p0 ccpair {type n w 4.0 l 2.0 fingers 8 rows 1 dummies 2 bus 1.0}
cell ccpair_n_two_rows_bus_2p0 ccpair {type n w 4.0 l 2.0 fingers 8 rows 2 dummies 2 bus 2.0}
cell tcoil_1x1 coil {mode tcoil np 1 ns 1 w 2.0 s 2.0 din 25.78}
cell tcoil_2x2 coil {mode tcoil np 2 ns 2 w 2.0 s 2.0 din 40}
cell tcoil_3x3_w4 coil {mode tcoil np 3 ns 3 w 4.0 s 3.0 din 80}
cell coil_2x2 coil {mode transformer np 2 ns 2 w 2.0 s 2.0 din 40}
cell coil_2x3 coil {mode transformer np 2 ns 3 w 2.0 s 2.0 din 40}
cell tcoil_2x2_w6 coil {mode tcoil np 2 ns 2 w 6.0 s 5.0 din 100}
cell carray_1x1 caparray {w 14.0 l 14.0 groups {4 4} rows 2 dummies 1}
cell carray_1x2 caparray {w 14.0 l 14.0 groups {2 4} rows 2 dummies 1}
cell rarray_1x1 resarray {model rppd w 4.0 l 18.0 groups {2 2} connect series}
cell rarray_1x4 resarray {model rppd w 4.0 l 18.0 groups {1 4} connect series}
cell rarray_4x1_parallel resarray {model rppd w 4.0 l 18.0 groups {1 4} connect {series parallel}}
