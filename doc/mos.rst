MOS finger row
==============

``domlay::mos`` draws a row of fingers in one diffusion strip, with each
source and drain column shared by its two neighbouring fingers. It is the
device array that the mirror places, and it also draws a single device with
ports D, G, S and B inside its guard ring.

Every column is contacted over the whole finger width and strapped on metal1,
through the local interconnect on SKY130 and directly on SG13G2.
Source columns join a metal1 bus below the row. Drain columns and the gate
each get a metal2 track above the row, with the drain track lowest. Active
gates join a poly bus above the row, and dummy gates join poly buses below
the row that are contacted to the source at the outer columns.

Every metal2 track is at least as long as the kit's least metal2 area asks
for at its width (``m2.min_area``), so a track that serves a single column
grows about its middle. A top gate that no track takes keeps the metal1 pad
of its contact alone, and the pad grows away from the row to the least
metal1 area (``m1.min_area``). Neither case occurs in the gallery, where
every track spans more than one via and the gate always has a track.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - D
     - metal2
     - Drain
   * - G
     - metal2
     - Gate, contacted past the last column
   * - S
     - metal1
     - Source, and every terminal of the dummies
   * - B
     - metal1
     - Body, on the guard ring

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - type
     - n
     - n for nfet_01v8, p for pfet_01v8 on SKY130, and sg13_lv_nmos and
       sg13_lv_pmos on SG13G2
   * - w, l
     - 1.0, 0.5
     - Finger width and length in um, at least the kit's least W and L
   * - fingers
     - 4
     - Active fingers, at least 1
   * - dummies
     - 1
     - Dummy fingers at each end, shorted to S
   * - bus
     - 0.5 on SKY130, 0.3 on SG13G2
     - Width of the source bus and of the metal2 tracks in um
   * - guard
     - 0.29 on SKY130, 0.30 on SG13G2
     - Width of the guard ring in um

An odd finger count ends on a drain column, which a dummy can't share, so
dummies need an even finger count. A bus narrower than a via with its metal2
enclosure is refused. So is a bus as wide as the kit's wide-metal width or
wider (3.005 um on SKY130, rule met1.3b, and 0.305 um on SG13G2, rule M1.e),
because the row keeps only the ordinary metal spacing around its bus and
tracks. On SG13G2 a bus may therefore be 0.29 to 0.30 um.

The default bus and guard ring widths are the keys ``default.bus`` and
``default.guard`` of the kit's rule table. Both pass the checks of their kit,
and a cell that gives neither takes them.

Gallery
-------

.. list-table::
   :header-rows: 1

   * - Cell
     - Kit
     - Type
     - W and L of a finger (um)
     - Fingers
     - Dummies
   * - nmos_4f
     - SKY130, SG13G2
     - n
     - 1.0, 0.5
     - 4
     - 1
   * - pmos_3f
     - SKY130
     - p
     - 2.0, 0.15
     - 3
     - 0
   * - pmos_3f
     - SG13G2
     - p
     - 2.0, 0.13
     - 3
     - 0

The cells of both kits with a ring in their name are listed on the guard ring
page.
