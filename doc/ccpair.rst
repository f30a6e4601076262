Common-centroid pair
====================

``domlay::ccpair`` draws a matched pair of transistors A and B with a common
source, for differential pairs and matched loads. The unit is two fingers
that share a drain column, as in the mirror. A row holds ABBA groups of
units, so A and B have the same centroid along the row and their fingers see
the same neighbours on average. With ``rows 2`` a second row is added below
the first. It is the first row mirrored about the source track with A and B
exchanged, so it reads BAAB, and A and B also share their centroid across the
rows. Dummy fingers at both ends of each row have gate, source and drain on S,
and the pair sits inside its guard ring.

For one row with four fingers a side and two dummies at each end the fingers
run ``d d A A B B B B A A d d``.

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
tracks are the mirror images of the first row's. The two tracks of a net meet
on metal1 beside the array, DA and GA on the left and DB and GB on the right.
The whole cell is then the same after a half turn with A and B exchanged, so
A and B have the same wiring. One row is mirror-symmetric about its centre,
and there A's tracks are nearer the row than B's.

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
     - 1 for ABBA, 2 for ABBA over BAAB
   * - dummies
     - 2
     - Dummy fingers at each end of each row, 0 or more
   * - bus
     - 0.5
     - Width of the metal2 tracks in um
   * - guard
     - 0.29
     - Width of the guard ring in um

``domlay::ccpair::check`` refuses a finger count that leaves a row without
whole ABBA groups, a row count other than 1 or 2, a W or L below the kit's
least value, and a bus as wide as the kit's wide-metal width. It also refuses
a length whose column pitch can't hold a gate stub's via pad beside a source
strap with the metal1 space between them. On SKY130 the least length, 0.15
um, gives a pitch of 0.44 um against 0.415 um needed.

Source via pads of neighbouring columns that come closer than the metal1
space are joined into one pad. This happens where a dummy's source column
stands next to the first unit's at short lengths.
