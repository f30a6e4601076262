cell mirror_n_1x4 mirror {type n w 4.0 l 4.0 ratio 4 dummies 2}
cell mirror_p_1x4 mirror {type p w 4.0 l 4.0 ratio 4 dummies 2}
