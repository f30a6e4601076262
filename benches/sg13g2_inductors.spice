* The kit has no model for its inductors. These stand-ins are resistive
* only, 1 mohm a half, so that no inductance enters a netlist twice. The
* extracted netlist of a coil carries each winding's resistance beside the
* device, and a bench that needs the coil's inductance inserts the model
* builder's inductors and coupling.
.subckt inductor3 la lc lb sub w=2u s=2u d=20u nr_r=2
Rla la lc 1m
Rlb lc lb 1m
.ends inductor3

.subckt inductor p m sub w=2u s=2u d=20u nr_r=2
Rpm p m 1m
.ends inductor
