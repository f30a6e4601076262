cell mirror_n_1x4 mirror {type n w 4.0 l 4.0 ratio 4 dummies 2}
cell mirror_p_1x4 mirror {type p w 4.0 l 4.0 ratio 4 dummies 2}
cell mirror_n_1x1_min mirror {type n w 0.42 l 0.15 ratio 1 dummies 0 guard 0.29}
cell mirror_p_1x3 mirror {type p w 1.0 l 0.5 ratio 3 dummies 1}
cell nmos_4f mos {type n w 1.0 l 0.5 fingers 4 dummies 1}
cell pmos_3f mos {type p w 2.0 l 0.15 fingers 3 dummies 0}
