Common-centroid pair
====================

``domlay::ccpair`` draws a matched pair of transistors A and B with a common
source, for differential pairs and matched loads. The unit is two fingers
that share a drain column, as in the mirror. A row holds groups of four units
that read ABBA and BAAB in turn, so A and B have the same centroid along the
row. With ``rows 2`` a second row is added below the first. It is the first
row turned half a turn about the centre of the source track, with A and B
exchanged, so a row of one group reads ABBA over BAAB and A and B also share
their centroid across the rows. Dummy fingers at both ends of each row have
gate, source and drain on S, and the pair sits inside its guard ring.

For one row with eight fingers a side and two dummies at each end the units
run ``d A B B A B A A B d``, where d stands for the two dummy fingers at each
end.

Source columns are shared between neighbouring units, so a column between
two units carries the current of two fingers and a column at the end of the
active fingers carries one. The side that holds an end has the lower source
resistance. A row of one group has A at both ends, and in the extracted
netlist of a PMOS row of four fingers a side this gave an offset of 272.6 uV
at tt (``signoff run signoff/domlay_sky130.toml -D polarity=p`` at commit
f858b21, W 4 um and L 1 um). With an even number of groups each side holds
one end, and the row read backwards is the same row with A and B exchanged.
The gallery's one-row pairs have two groups.

Routing
-------

Every column is contacted over the whole finger width and strapped on metal1.
Drain columns go up to two metal2 tracks above the row, DA nearest. The two
gates of each unit join a poly strap below the row, contacted under the
unit's drain column, and a metal1 stub takes it down to the gate tracks GA
and GB. Source columns go down past the gate tracks to a metal2 source track,
the lowest. Each stub and strap meets its track through a via1 at the
column's centre, and every track spans all the vias of its row.

In two rows the source track is shared, and the second row's gate and drain
tracks are the half-turn images of the first row's. The two tracks of a net
meet on metal1 beside the array, DA and GA on the left and DB and GB on the
right. The whole cell is then the same after a half turn with A and B
exchanged, so A and B have the same wiring. In one row A's tracks are nearer
the row than B's, which moves no DC current.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - DA, DB
     - metal2, above the first row
     - Drains of A and B
   * - GA, GB
     - metal2, below the first row
     - Gates of A and B
   * - S
     - metal2, lowest track of the first row
     - Common source, and every terminal of the dummies
   * - B
     - metal1, guard ring
     - Body: the p-substrate tie for type n, the n-well tie for type p

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - type
     - n
     - n or p, the kit's devices in ``mos.n.model`` and ``mos.p.model``
   * - w, l
     - 2.0, 1.0
     - Finger width and length in um, at least the kit's least W and L
   * - fingers
     - 4
     - Fingers of each side, a multiple of 4 in one row and of 8 in two
   * - rows
     - 1
     - 1 or 2
   * - dummies
     - 2
     - Dummy fingers at each end of each row, 0 or more
   * - bus
     - 0.5 on SKY130, 0.3 on SG13G2
     - Width of the metal2 tracks in um
   * - guard
     - 0.29 on SKY130, 0.30 on SG13G2
     - Width of the guard ring in um

``domlay::ccpair::check`` refuses a finger count that leaves a row without
whole ABBA groups, a row count other than 1 or 2, a W or L below the kit's
least value, and on SG13G2 a bus wider than 30 um (Slt.c). A wide bus
keeps the wide-metal spacing of its width between the metal2 tracks, as the
finger row page describes. It also refuses
a length whose column pitch can't hold a gate stub's via pad beside a source
strap with the metal1 space between them. On SKY130 the least length, 0.15
um, gives a pitch of 0.44 um against 0.415 um needed.

Source via pads of neighbouring columns that come closer than the metal1
space are joined into one pad. This happens where a dummy's source column
stands next to the first unit's at short lengths.

Gallery
-------

Both kits have the same pair cells. The one-row and two-row pairs of a type
have the same gate area, 64 um2 a side, and the bench measures both.
``ccpair_n_min`` is drawn at the kit's least W and L to keep that case in DRC
and LVS, and no bench measures it.

.. list-table::
   :header-rows: 1

   * - Cell
     - Type
     - W and L of a finger (um)
     - Fingers a side
     - Rows
     - Dummies
   * - ccpair_n_one_row, ccpair_p_one_row
     - n, p
     - 4.0, 2.0
     - 8
     - 1
     - 2
   * - ccpair_n_two_rows, ccpair_p_two_rows
     - n, p
     - 4.0, 2.0
     - 8
     - 2
     - 2
   * - ccpair_n_min
     - n
     - 0.42, 0.15 on SKY130, 0.3, 0.13 on SG13G2
     - 4
     - 1
     - 1

The cells of both kits are drawn with the kit's default bus and guard ring
widths. The SG13G2 cells ccpair_n_one_row_bus_1p0 and
ccpair_n_two_rows_bus_2p0, with buses of 1.0 and 2.0 um, are listed on the
finger row page, and no bench measures them.

Figures
-------

The benches ``benches/pair_n.sp`` and ``benches/pair_p.sp`` feed each pair
of their type with a 40 uA tail into S, hold GA and both drains at a common
mode of 0.3 V below the supply for NMOS and 0.3 V above ground for PMOS, and
find the GB voltage at
which the two drain currents are equal by twelve secant steps. The offset is
V(GA) minus V(GB) at that point. ``offset_abs_uv`` is its magnitude for each
pair, and ``offset_mv`` is the signed offset of the one-row pair for the
mismatch row. The models' random mismatch depends on gate area and not on
placement, and both pairs of a type have the same area.

The figures below are from ``signoff run signoff/domlay_sky130.toml`` and
``signoff run signoff/domlay_sg13g2.toml``, each with ``-D polarity=n`` and
``-D polarity=p``, on the extracted netlists with parasitics = "rc" at commit
12d356d. All four runs ended SIGNOFF OPEN with the pair rows met and only
rows of parts not yet built open.

.. list-table::
   :header-rows: 1

   * - Kit
     - Cell
     - tt (uV)
     - ss_hot (uV)
     - ff_cold (uV)
   * - SKY130
     - ccpair_n_one_row
     - 0.801
     - 0.807
     - 0.795
   * - SKY130
     - ccpair_n_two_rows
     - 0.058
     - 0.058
     - 0.060
   * - SKY130
     - ccpair_p_one_row
     - 2.584
     - 2.607
     - 2.562
   * - SKY130
     - ccpair_p_two_rows
     - 0.015
     - 0.017
     - 0.013
   * - SG13G2
     - ccpair_n_one_row
     - 0.614
     - 0.614
     - 0.614
   * - SG13G2
     - ccpair_n_two_rows
     - 0.510
     - 0.563
     - 0.445
   * - SG13G2
     - ccpair_p_one_row
     - 0.689
     - 0.696
     - 0.681
   * - SG13G2
     - ccpair_p_two_rows
     - 0.069
     - 0.066
     - 0.074

The limit of the systematic offset is 200 uV at every corner.

.. list-table::
   :header-rows: 1

   * - Kit
     - Cell
     - Mean minus 3 sigma (mV)
     - Mean plus 3 sigma (mV)
     - Limit (mV)
   * - SKY130
     - ccpair_n_one_row
     - -1.55
     - +1.65
     - -5 to +5
   * - SKY130
     - ccpair_p_one_row
     - -3.38
     - +3.72
     - -5 to +5
   * - SG13G2
     - ccpair_n_one_row
     - -2.21
     - +2.36
     - -5 to +5
   * - SG13G2
     - ccpair_p_one_row
     - -1.38
     - +1.30
     - -5 to +5

The mismatch figures come from 40 samples at tt with signoff's fixed seeds.
At commit f858b21 the SKY130 PMOS pair of W 4 um and L 1 um, with 16 um2 a
side, gave a mean plus 3 sigma of 7.59 mV. The gallery's 64 um2 give 3.72
mV, about half, as the square root of the area ratio predicts.
