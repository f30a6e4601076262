Guard ring
==========

``domlay::guard`` draws a closed, contacted tie ring around a box. Type n
gives the p-substrate tie that surrounds NMOS devices, and type p the n-well
tie that surrounds PMOS devices, with the n-well grown over the ring by the
kit's well enclosure of a tap. The tap and the wiring layers of the kit's
tap stack each form a closed ring, which are the local interconnect and
metal1 on SKY130 and metal1 alone on SG13G2. Contact rows run along each
side, as many as the width holds with the kit's diffusion enclosure on both
edges. Each row is one contact wide and carries its own metal1 contact row
over it where the kit has one, and the rows are spaced by the table's row
spacing.

.. list-table::
   :header-rows: 1

   * - Kit
     - Row spacing (um)
     - One row
     - Two rows from
     - Three rows from
   * - SKY130
     - 0.19 (licon.2 and mcon.2)
     - 0.29 to 0.645 um
     - 0.65 um
     - 1.01 um
   * - SG13G2
     - 0.20 (Cnt.b1)
     - 0.30 to 0.655 um
     - 0.66 um
     - 1.02 um

SG13G2 takes the contact spacing of an array of more than four rows and
columns between the rows, because a wide ring holds such an array.

The rows on the four sides sit at the same offset from the outer edge of the
bottom and left sides and from the inner edge of the top and right sides, and
the rows of the left and right sides stop one contact spacing short of the
rows above and below them. Where the width leaves an odd number of grid steps
beside the rows, the extra step falls on the upper or right edge of each row.

The generators that use it place the ring at a clearance of the largest of
the diffusion-to-tap, metal1 and poly spacings from everything they draw, and
label the ring B on metal1. Where the ring or the source bus inside it is
at least as wide as the kit's wide-metal width, the ring keeps the wide-metal
spacing of the wider of the two instead of the metal1 spacing. That width
is 3.005 um on SKY130 (met1.3b), and 0.305 um on SG13G2 (M1.e), where every
ring wider than the least one keeps it, and 10.005 um on SG13G2 for M1.f.
A ring wider than 30 um is refused on SG13G2, because Slt.c asks for slots
in it.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - type
     - n
     - n for a p-substrate tie, p for an n-well tie
   * - width
     - 0.29 on SKY130, 0.30 on SG13G2
     - Ring width in um, at least a contact with the kit's diffusion
       enclosure on both sides, and at most 30 um on SG13G2. The default is
       this least ring, from the key ``default.guard`` of the kit's rule
       table
   * - net
     - B
     - The label on the ring

Wide rings
----------

Issue 11 found that rings of 0.55 um and wider failed the kit's DRC. The
metal1 contact layer (Magic's viali) was painted over the whole ring, and
Magic fills a contact area with as many cuts as fit, which left the cuts of a
0.55 um ring 0.01 um inside the metal1 edge against 0.03 um (met1.4). A width
with an odd number of grid steps beside the contact also put the side rows
0.165 um from the rows above them (licon.2). The contact layers now stay on
their rows, and the side rows are placed from the rows they meet.

The gallery holds the four failing cells of that issue on both polarities,
a ring of 1.0 um with two contact rows and a ring of 3.5 um that keeps the
wide-metal spacing. All pass drc, lvs and pex in ``signoff run
signoff/domlay_sky130.toml`` with ``-D polarity=n`` and ``-D polarity=p``.

The SG13G2 gallery holds rings of 0.305 um, the first with the wide-metal
spacing, 0.655 um, the widest with one row, 0.66 um, 1.02 um and 3.5 um, on
both polarities. All pass drc, lvs and pex in ``signoff run
signoff/domlay_sg13g2.toml`` with ``-D polarity=n`` and ``-D polarity=p``.

.. list-table::
   :header-rows: 1

   * - Cell (n and p)
     - Generator
     - W and L (um)
     - Bus (um)
     - Ring width (um)
   * - nmos_2f_ring_0p305, pmos_2f_ring_0p305
     - mos, 2 fingers, 1 dummy
     - 2.0, 0.5
     - 0.3
     - 0.305
   * - mirror_n_1x3_ring_0p655, mirror_p_1x3_ring_0p655
     - mirror, ratio 3, 1 dummy
     - 2.0, 0.5
     - 0.3
     - 0.655
   * - nmos_2f_ring_0p66, pmos_2f_ring_0p66
     - mos, 2 fingers, 1 dummy
     - 2.0, 0.5
     - 0.3
     - 0.66
   * - mirror_n_1x1_ring_1p02, mirror_p_1x1_ring_1p02
     - mirror, ratio 1, 1 dummy
     - 2.0, 0.5
     - 0.3
     - 1.02
   * - nmos_2f_ring_3p5, pmos_2f_ring_3p5
     - mos, 2 fingers, 1 dummy
     - 2.0, 0.5
     - 0.3
     - 3.5

The planted fault ``tests/faults/guard_ring_removed.patch`` removes every
shape of the ring. ``signoff run`` catches it in lvs on both kits, because
the ring is the only body tie of the mirrors.
