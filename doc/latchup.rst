Latch-up check on SG13G2
========================

``checks/ihp_latchup.py`` measures rule LU.b of the IHP SG13G2 layout rules
on the top cell of a GDS, read flat. SG13G2 Layout Rules Rev. 0.4, section
7.2.2, gives LU.b as the largest space from any portion of N+Activ inside
PWell to a pSD-PWell tie, 20.00 um. The check finds every part of the N+
active in PWell that lies farther than 20 um from the nearest contacted
substrate tie, and gives each such area with its box and its farthest
distance.

.. code-block:: sh

   make python
   PYTHONPATH=build/python python3 checks/ihp_latchup.py build/sg13g2/CELL.gds

Layer reading
-------------

The check reads these layers, numbered as in chapter 2, Layer Table, of the
layout rules. The kit's KLayout layer properties give the same numbers.

.. list-table::
   :header-rows: 1

   * - Layer
     - GDS
   * - Activ
     - 1/0
   * - Cont
     - 6/0
   * - nSD, nSD:block
     - 7/0, 7/21
   * - Metal1
     - 8/0
   * - pSD
     - 14/0
   * - NWell
     - 31/0
   * - PWell, PWell:block
     - 46/0, 46/21

Section 4.2 of the layout rules, Special Layer Configuration, derives the
layers that LU.b names, and the check follows it.

.. list-table::
   :header-rows: 1

   * - Layer
     - Derivation
   * - PWell
     - NOT (NWell OR PWell:block) OR PWell:drawing
   * - nSD
     - NOT (pSD OR nSD:block) OR nSD:drawing
   * - Measured N+ area
     - Activ AND nSD AND PWell
   * - Substrate tie
     - Activ AND pSD AND PWell, in pieces that share area with Cont AND
       Metal1

The N+ area keeps the channel under GatPoly, because the derivation of
N+Activ does not take GatPoly out and the p-well under a gate needs its tie
as much as the well under the source and drain. N+ active in NWell is an
n-well tie and is not measured, and nor is N+ active under PWell:block.
Activ:filler is not read.

A substrate tie counts only where a Cont under Metal1 lands on it. Section 4.2
derives the tie without a contact, but LU.c1 and LU.d1 measure the tie from
its Cont, and P+ active that no contact reaches holds the well at no
potential. Whether the Metal1 goes to ground is left to LVS.

Measurement
-----------

The check grows the ties by 20 um and takes the grown ties from the N+ area.
KLayout's ``Region.sized`` can't grow by a circle. At a square tie corner it
leaves one of three shapes, none of which is the circle of 20 um.

.. list-table::
   :header-rows: 1

   * - Sizing mode
     - Corner shape
     - Reach at 45 degrees
     - Error
   * - 0
     - a chord from 20 um along x to 20 um along y
     - 14.142 um
     - fails N+ active within the limit
   * - 1
     - a cut tangent to the circle
     - 20.000 um, and 21.648 um at 22.5 degrees
     - passes N+ active past the limit
   * - 2 to 5
     - the square corner
     - 28.284 um
     - passes N+ active past the limit

The check grows the ties instead by the convex hull of the points of the 1 nm
database grid that lie within 20 um of the origin. A grid point at exactly
20 um, such as 12 um by 16 um, is a corner of the hull, and the hull's edges
stay within 0.3 nm of the circle. The ties grown by the hull are the union of
a hull at every tie corner and a band along every tie edge. KLayout's own
``Region.minkowski_sum`` gives the same union, but it took 63 s for one
square ring and the hull of 2548 corners.

A boolean of grid polygons loses an area that lies less than about 1 nm past
the grown ties. A corner on the 5 nm drawing grid can lie that close past
20 um, as 11.005 um by 16.7 um lies 0.0006 nm past it. The check therefore
takes the N+ area less the ties grown by 19.995 um, and measures the corners
of each remaining area exactly in whole-number arithmetic. An area is a
violation when one of its corners lies farther than 20 um from the nearest
tie, or when part of it lies outside the ties grown by 20 um. The farthest
distance of an area is the larger of its farthest corner and the least
growth of the ties, in 1 nm steps, that covers it. The second finds a
farthest point inside the area, as in the middle of a guard ring. Distances
are rounded up to the nm.

A corner of an N+ area is thus measured exactly, and every other point to
about 1 nm. An N+ edge that passes less than 1 nm beyond the limit between
two ties is not found.

Output
------

The check prints one line for each violating area with its box in um and its
farthest distance, then the worst distance with its box, and a last line
``CELL: ihp_latchup pass`` or ``CELL: ihp_latchup fail, N findings``. A pass
names the number of N+ areas and ties. A cell with N+ active in PWell and no
contacted substrate tie fails on every N+ area. A cell with active but no N+
active in PWell passes and says that nothing was measured.

The check exits with 0 on a pass, 1 on a fail and 2 when it can't run. It
can't run when the file is missing or does not begin with a GDS header
record, when KLayout can't read it, when it has no top cell or more than
one, when its database unit is not 1 nm, and when the top cell holds no
Activ.

The kit's KLayout deck
----------------------

The kit's KLayout deck derives N+ Activ, P+ Activ and PWell in much the same
way, without nSD:drawing or PWell:drawing, and needs no contact on a tie. It
grows the ties by 20 um in 40 steps of 0.5 um with cut corners and flags an
N+ FET area only when no part of it touches the grown ties, so an N+ area
with one end near a tie passes whatever its length. The layout rules say that
latch-up rules are not checked by default.

Tests
-----

``tests/test_ihp_latchup.py`` draws each case in KLayout at test time.

.. list-table::
   :header-rows: 1

   * - Case
     - Passes
     - Fails
   * - N+ area beside a tie edge, reaching
     - 20.000 um
     - 20.005 um
   * - Far corner of an N+ area from a tie corner, in um
     - 12 by 16, 16 by 12, 14.14 by 14.14, 18.475 by 7.65, 11 by 16.7
     - 12 by 16.005, 16.005 by 12, 14.145 by 14.145, 18.48 by 7.655,
       11.005 by 16.7
   * - N+ bar between two ties, ties apart by
     - 40 um
     - 40.01 um
   * - N+ area filling a guard ring 1 um wide, ring size
     - 40 um
     - 50 um, at 24.000 um
   * - Two N+ areas reaching 25 um and 30 um, in both orders
     -
     - the 30 um area is the worst
   * - N+ area at 45 um in NWell, and without the NWell
     - in NWell
     - without it
   * - Tie with Cont and Metal1, without Cont, without Metal1
     - with both
     - without Cont, and without Metal1
   * - N+ active under GatPoly past the limit
     -
     - at 21.000 um
   * - P+ active far from a tie
     - not measured
     -
   * - Missing file, truncated GDS, text file, no top cell, two top cells,
       no Activ
     -
     - exit 2

Results
-------

``make checks`` at commit e803ec4 ran the check on every SG13G2 gallery cell
of the mos, mirror and pair generators, and every cell passed. The n-type
cells have their N+ active within the guard ring, whose inner edge is the
tie. The p-type cells have N+ active only in their n-well tie, which LU.b
does not measure.

.. list-table::
   :header-rows: 1

   * - Cell
     - N+ areas in PWell
     - Result
   * - mirror_n_1x4
     - 1
     - pass
   * - mirror_p_1x4
     - 0
     - pass, nothing measured
   * - mirror_n_1x1_min
     - 1
     - pass
   * - mirror_p_1x3
     - 0
     - pass, nothing measured
   * - nmos_4f
     - 1
     - pass
   * - pmos_3f
     - 0
     - pass, nothing measured
   * - nmos_2f_ring_0p305
     - 1
     - pass
   * - pmos_2f_ring_0p305
     - 0
     - pass, nothing measured
   * - mirror_n_1x3_ring_0p655
     - 1
     - pass
   * - mirror_p_1x3_ring_0p655
     - 0
     - pass, nothing measured
   * - nmos_2f_ring_0p66
     - 1
     - pass
   * - pmos_2f_ring_0p66
     - 0
     - pass, nothing measured
   * - mirror_n_1x1_ring_1p02
     - 1
     - pass
   * - mirror_p_1x1_ring_1p02
     - 0
     - pass, nothing measured
   * - nmos_2f_ring_3p5
     - 1
     - pass
   * - pmos_2f_ring_3p5
     - 0
     - pass, nothing measured
   * - ccpair_n_abba
     - 1
     - pass
   * - ccpair_p_abba
     - 0
     - pass, nothing measured
   * - ccpair_n_abba_baab
     - 2
     - pass
   * - ccpair_p_abba_baab
     - 0
     - pass, nothing measured
   * - ccpair_n_min
     - 1
     - pass

``make checks`` at commit 860998e ran the check on the 27 SG13G2 cells of
those generators, the six with a bus of 1.0 or 2.0 um among them, and every
cell passed. A wider bus moves the guard ring's lower side away from the
row, but the ring's other sides still reach every part of the N+ active
within 20 um.

.. list-table::
   :header-rows: 1

   * - Cell
     - N+ areas in PWell
     - Result
   * - nmos_4f_bus_1p0, nmos_4f_bus_2p0
     - 1
     - pass
   * - mirror_n_1x4_bus_1p0, mirror_n_1x4_bus_2p0
     - 1
     - pass
   * - ccpair_n_one_row_bus_1p0
     - 1
     - pass
   * - ccpair_n_two_rows_bus_2p0
     - 2
     - pass
