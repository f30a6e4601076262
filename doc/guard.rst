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

Guard ring check
----------------

``checks/guard_ring.py`` requires every device of a cell to lie inside a
closed, contacted tie ring of the type that the device needs. It reads the
top cell of each GDS flat, with the GDS layers that the kit's rule table
gives under the ``check`` keys, and prints one line for each cell.
``make guard_rings`` runs it on every cell of the gallery of each kit, and
``make checks`` and ``make test`` run that target. A gallery that lists no
cell fails the target.

.. code-block:: sh

   make guard_rings
   PYTHONPATH=build/python python3 checks/guard_ring.py build/KIT/rules.json build/KIT/CELL.gds ...

Devices
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Device
     - Found as
     - Ring it needs
   * - PMOS gate
     - poly over diffusion, inside n-well
     - n-well tie
   * - NMOS gate
     - poly over diffusion, outside n-well
     - p-substrate tie
   * - Poly resistor body
     - a shape on a layer of ``check.resistor_gds``
     - p-substrate tie
   * - MIM capacitor
     - a shape on a layer of ``check.mim_gds``
     - p-substrate tie

Each merged piece of gate, resistor body or capacitor is one device. A gate
is poly over diffusion less the resistor bodies, and a gate that lies partly
in n-well is split at the well's edge. The resistor layer is the body of the
resistor on both kits. Magic writes the body of a SKY130 poly resistor as
poly under the poly.res marker, from its types uhrpoly (res_xhigh_po),
xhrpoly (res_high_po) and npres (res_generic_po) alike, and the body of an SG13G2 one (rppd, rhigh and rsil) as PolyRes
without GatPoly, which it writes only at the two ends. Metal resistors, the
coils' markers, diodes, varactors, bipolar transistors and the SKY130 poly
short layer (66/15) are not devices of this check. A cell with no device
passes and says so.

Rings
~~~~~

A tap is a piece of the tap layer that no gate overlaps. On SG13G2, where
diffusion and tap are both Activ, a piece of Activ that GatPoly crosses is
thus device diffusion and a piece without GatPoly is a tap. A p-substrate tie is tap under the
p+ implant and outside n-well. An n-well tie is tap outside the p+ implant
and inside n-well, because Magic writes no nSD on SG13G2.

A ring is a piece of tie with a hole, and it holds each device that lies
wholly inside the hole, its edges included. A gap in the tap of one grid
step leaves no hole and so no ring, and so does a gap in the implant or a
ring that crosses the edge of the n-well.

A side of a ring is an edge of its hole. The side's band is the part of the
tie, joined to the side, that the side sweeps as it moves straight out of
the hole. On a rectangular ring the band of a side is that side's strip
between the inner corners, as wide as the ring, and the corner squares
belong to no side. A side is contacted when at least one contact cut lies
wholly inside its band and wholly under the wiring layer, which is the
first layer over a contact. A ring is contacted when every side is, so a
ring whose hole has more than four edges needs a cut on every edge,
short steps included.

A device passes when at least one ring of the type it needs holds it and is
contacted. Whether the ring's wiring reaches the body net is left to lvs.

.. list-table:: GDS layers of the ``check`` keys, from the cifoutput section of each kit's Magic technology file
   :header-rows: 1

   * - Key
     - SKY130
     - SG13G2
   * - ``check.diff_gds``
     - diff 65/20
     - Activ 1/0
   * - ``check.tap_gds``
     - tap 65/44
     - Activ 1/0
   * - ``check.poly_gds``
     - poly 66/20
     - GatPoly 5/0
   * - ``check.nwell_gds``
     - nwell 64/20
     - NWell 31/0
   * - ``check.psd_gds``
     - psdm 94/20
     - pSD 14/0
   * - ``check.contact_gds``
     - licon 66/44
     - Cont 6/0
   * - ``check.wiring_gds``
     - li 67/20
     - Metal1 8/0
   * - ``check.resistor_gds``
     - poly.res 66/13
     - PolyRes 128/0
   * - ``check.mim_gds``
     - capm 89/44, capm2 97/44
     - MIM 36/0

Output
~~~~~~

Each line is ``guard_ring pass CELL: ...`` or ``guard_ring fail CELL: ...``
in the order of the files given. A pass counts the devices of each kind. A
fail groups the devices by kind and finding and gives the boxes of the
first three, lowest first, in um. A finding says that the devices lie in
no closed ring of their type, in a ring of the other type only, or in a
ring of their type whose side, given as an edge in um, has no contact cut.
A cell that can't be
checked fails with the reason: a missing file, a file that is not GDS or
that KLayout can't read, no top cell or more than one, a database unit
other than 1 nm, a rule table that is missing or not JSON, or a ``check``
key that is missing or holds no GDS layer. The check exits with 1 when any
cell fails, with 0 when every cell passes, and with 2 when it is given no
cell or Python has no klayout module.

Tests
~~~~~

``tests/test_guard_ring.py`` draws each case in KLayout at test time with
the layers of each kit's rule table, on a ring of 0.3 um around a box of
4 um. The cases of unusable input use the SKY130 table, and the others run
on both kits. Lengths are in um.

.. list-table::
   :header-rows: 1

   * - Case
     - Passes
     - Fails
   * - p-substrate tie around an NMOS, n-well tie around a PMOS
     - closed and contacted
     - a gap of 0.005 in the tap
   * - p-substrate tie around an NMOS
     -
     - no cuts, cuts without wiring, one side without a cut (each of the
       four)
   * - Cut on the bottom side, from the inner edge, the outer edge and
       either end of the side
     - flush with each
     - past each by 0.005
   * - Wiring over a cut
     - the cut's box
     - 0.005 short of it
   * - NMOS in an n-well tie, PMOS in a p-substrate tie
     -
     - both
   * - MIM capacitor at the hole's edge
     - flush with it
     - over it by 0.005
   * - NMOS, resistor body and MIM capacitor
     - inside a p-substrate tie
     - beside the ring, inside an n-well tie
   * - Two nested rings, one contacted, drawn in both orders
     - inner or outer contacted
     - neither
   * - Two NMOS outside the ring, drawn in both orders
     -
     - listed lowest first
   * - Two cells, one with a gap, in both orders
     - the closed one
     - the open one, exit 1
   * - Magic's uhrpoly, xhrpoly and mimcap on SKY130 and pres and mimcap
       on SG13G2, painted with a ring of ``domlay::guard``
     - inside the ring
     - beside it
   * - Every gallery cell of both kits
     - all
     -
   * - ``guard_ring_removed.patch`` applied to a copy of ``domlay/``, every
       gallery cell that draws transistors
     -
     - all
   * - GDS missing, truncated, a text file, with no top cell or two, and
       rule table without each key, with a bad layer, missing or truncated
     -
     - cannot be checked, exit 1
   * - No cell given
     -
     - exit 2

Results
~~~~~~~

``make guard_rings`` at commit 10b6984 passed every cell of both galleries.

.. list-table::
   :header-rows: 1

   * - Kit
     - Cells
     - With NMOS gates
     - With PMOS gates
     - Gates
     - With no device
   * - SKY130
     - 35
     - 13
     - 11
     - 223
     - 11 coils
   * - SG13G2
     - 33
     - 17
     - 10
     - 289
     - 6 coils

The planted fault ``tests/faults/guard_ring_removed.patch`` removes every
shape of the ring, its n-well included. ``signoff run
signoff/domlay_KIT.toml -D polarity=n --only lvs,faults`` at commit 10b6984
passed the faults check on both kits, 7 of 7 faults on SKY130 and 8 of 8 on
SG13G2, and both entries of this fault were caught. As
``guard_ring_removed``, ``make guard_rings KITS=KIT`` failed every cell that
draws transistors, 24 on SKY130 and 27 on SG13G2, and passed the coils. Each
finding was of gates in no closed p-substrate tie ring, in the p-type cells
too, whose gates count as NMOS gates once their n-well is gone. As
``guard_ring_removed_lvs``, lvs failed, because the ring is the only body
tie of every cell that draws transistors.
