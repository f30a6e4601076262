Guard ring
==========

``domlay::guard`` draws a closed, contacted tie ring around a box. Type n
gives the p-substrate tie that surrounds NMOS devices, and type p the n-well
tie that surrounds PMOS devices, with the n-well grown over the ring by the
kit's well enclosure of a tap. The tap, the local interconnect and metal1
each form a closed ring, and the contacts run along each side.

The generators that use it place the ring at a clearance of the largest of
the diffusion-to-tap, metal1 and poly spacings from everything they draw, and
label the ring B on metal1.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - type
     - n
     - n for a p-substrate tie, p for an n-well tie
   * - width
     - 0.29
     - Ring width in um, at least a contact with the kit's diffusion
       enclosure on both sides (0.29 um on SKY130)
   * - net
     - B
     - The label on the ring

The planted fault ``tests/faults/guard_ring_removed.patch`` removes every
shape of the ring. ``signoff run`` catches it in lvs, because the ring is the
only body tie of the mirrors.
