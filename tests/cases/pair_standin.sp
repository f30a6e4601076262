* stand-ins for the pair benches: each side draws beta/2 Veff^2 with
* Veff = (Vov + sqrt(Vov^2 + 0.01 V^2)) / 2, the square law above threshold with a
* smooth tail below it, so that the operating point never starts from a side
* without conductance. With beta = 1 mA/V2, 20 uA a side needs 0.2 V of Veff.
* Side A has the signed threshold Vt + split/2 and side B Vt - split/2, with
* Vt = 0.4 V for nfet and -0.4 V for pfet, so in both polarities the offset
* V(GA) - V(GB) at equal drain currents equals the split of the cell.
* Expressions of the B sources use parentheses, because ngspice pastes a braced
* expression into them without its own.
.param vdd=1.8
.param split_n_one_row=0 split_n_two_rows=0 split_p_one_row=0 split_p_two_rows=0
.func side(overdrive) 0.5m * pow((overdrive + sqrt(overdrive * overdrive + 10m)) / 2, 2)

.subckt ccpair_n_one_row DA DB GA GB S B
ba DA S i = side(v(GA, S) - (0.4 + split_n_one_row / 2))
bb DB S i = side(v(GB, S) - (0.4 - split_n_one_row / 2))
.ends ccpair_n_one_row

.subckt ccpair_n_two_rows DA DB GA GB S B
ba DA S i = side(v(GA, S) - (0.4 + split_n_two_rows / 2))
bb DB S i = side(v(GB, S) - (0.4 - split_n_two_rows / 2))
.ends ccpair_n_two_rows

.subckt ccpair_p_one_row DA DB GA GB S B
ba S DA i = side(v(S, GA) + (-0.4 + split_p_one_row / 2))
bb S DB i = side(v(S, GB) + (-0.4 - split_p_one_row / 2))
.ends ccpair_p_one_row

.subckt ccpair_p_two_rows DA DB GA GB S B
ba S DA i = side(v(S, GA) + (-0.4 + split_p_two_rows / 2))
bb S DB i = side(v(S, GB) + (-0.4 - split_p_two_rows / 2))
.ends ccpair_p_two_rows
