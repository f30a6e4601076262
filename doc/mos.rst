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

A trial drew two n-type rows of W 1.0 um and L 0.5 um in their guard rings
on each kit with ``domlay::mos::ringed``, into build/trial5, once with the
generator of commit b7590a8 and once with that of its parent e27ac89. The
first row has columns S D S G with the top gate tied to the last column and
only D in up, so D gets a track of one via. The second has columns S D S D
S with only D in up, so the gate keeps its pad alone. A configuration for
each kit and generator listed the two cells with their ports, and was not
kept.

.. list-table::
   :header-rows: 1

   * - Command
     - e27ac89
     - b7590a8
   * - ``signoff run TRIAL_sky130.toml --only drc``
     - the gate pad fails met1.6 (Magic) and m1.6 (KLayout), the track
       passes
     - both pass
   * - ``signoff run TRIAL_sg13g2.toml --only drc``
     - the gate pad fails M1.d and the track fails M2.d (KLayout)
     - both pass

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
enclosure (0.32 um on SKY130 and 0.29 um on SG13G2) is refused. A wider bus
is drawn with the spacing of its width, as the next section describes.

The default bus and guard ring widths are the keys ``default.bus`` and
``default.guard`` of the kit's rule table. Both pass the checks of their kit,
and a cell that gives neither takes them.

Wide buses
----------

A bus keeps the wide-metal spacing of its width from every other net. The
source bus keeps the metal1 space from the drain straps above it and from
the guard ring below it, and each metal2 track keeps the metal2 space from
the next track. The finger row, the mirror and the pair draw their buses
this way. The kits apply these rules only where two lines run side by side
for longer than a length (1 um for M1.e and Mn.e, 10 um for M1.f and Mn.f),
and the generators apply them whatever the run.

.. list-table::
   :header-rows: 1

   * - Kit
     - Layer
     - Bus width (um)
     - Space (um)
     - Rule
   * - SKY130
     - metal1, metal2
     - below 3.005
     - 0.14
     - met1.2, met2.2
   * - SKY130
     - metal1, metal2
     - 3.005 and wider
     - 0.28
     - met1.3b, met2.3b
   * - SG13G2
     - Metal1
     - below 0.305
     - 0.18
     - M1.b
   * - SG13G2
     - Metal1
     - 0.305 to 10.0
     - 0.22
     - M1.e
   * - SG13G2
     - Metal2
     - below 0.395
     - 0.21
     - Mn.b
   * - SG13G2
     - Metal2
     - 0.395 to 10.0
     - 0.24
     - Mn.e
   * - SG13G2
     - Metal1, Metal2
     - 10.005 to 30.0
     - 0.60
     - M1.f, Mn.f

The widths and spaces are the keys ``m1.wide_width``, ``m1.wide_space``,
``m1.wider_width`` and ``m1.wider_space`` of the rule table, and the same
for ``m2``. SKY130 has one wide-metal rule on each layer, and its ``wider``
keys are empty.

The guard ring keeps the metal1 space of the wider of itself and the source
bus, and at least the diffusion-to-tap spacing (0.27 um on SKY130, 0.21 um
on SG13G2).

On SKY130, rule met1.3a asks metal1 that leaves a line wider than 3 um to
keep 0.28 um from other such metal1 over its first 0.28 um (keys
``m1.halo_length`` and ``m1.halo_space``). Source straps of neighbouring
columns are 0.06 um plus L apart, so below an L of 0.22 um two of them
leave such a bus too close to each other. They are joined by metal1 over
those 0.28 um. SG13G2 has no such rule, and its halo keys are empty.

SG13G2 asks for slots in a Metal1 or Metal2 line wider than 30 um (Slt.c).
The generators draw no slots, so a bus wider than 30 um is refused with the
rule and the kit named, and so is a guard ring as wide. SKY130 sets no such
width, and its ``max_width`` keys are empty.

.. list-table::
   :header-rows: 1

   * - Case
     - Message
   * - Bus wider than 30 um on SG13G2
     - ``domlay::mos: bus 30.005 um is wider than 30 um, the widest metal1 line
       without slots (Slt.c on sg13g2)``
   * - Bus too narrow for a via
     - ``domlay::mos: bus 0.285 um is too narrow for a via (V1.a+2*Mn.c and
       Mn.c1-Mn.c on sg13g2)``
   * - Bus that is no width
     - ``domlay::mos: bus 'wide' must be a width in um``

The wide-bus cells of the galleries are n-type, with the default guard ring.

.. list-table::
   :header-rows: 1

   * - Cell
     - Kit
     - Generator and parameters
     - Bus (um)
   * - nmos_4f_bus_1p0, nmos_4f_bus_2p0
     - SG13G2
     - mos, W 1.0 um, L 0.5 um, 4 fingers, 1 dummy
     - 1.0, 2.0
   * - mirror_n_1x4_bus_1p0, mirror_n_1x4_bus_2p0
     - SG13G2
     - mirror, W 4.0 um, L 4.0 um, ratio 4, 2 dummies
     - 1.0, 2.0
   * - ccpair_n_one_row_bus_1p0
     - SG13G2
     - ccpair, W 4.0 um, L 2.0 um, 8 fingers a side, 1 row, 2 dummies
     - 1.0
   * - ccpair_n_two_rows_bus_2p0
     - SG13G2
     - ccpair, W 4.0 um, L 2.0 um, 8 fingers a side, 2 rows, 2 dummies
     - 2.0
   * - mirror_n_1x3_bus_4p0
     - SKY130
     - mirror, W 1.0 um, L 0.15 um, ratio 3, 1 dummy, with two met1.3a
       joins
     - 4.0

The runs below were made at commit 860998e. The figures of the two IHP
checks are on the latch-up and wide-metal spacing pages.

.. list-table::
   :header-rows: 1

   * - Command
     - Result
   * - ``taskset -c 3,4 signoff run signoff/domlay_sg13g2.toml -D
       polarity=n --only drc,lvs``
     - drc passes on all 33 cells. lvs passes on all but the two
       transformers, whose rows stay open in ``signoff/pending``
   * - ``taskset -c 3,4 signoff run signoff/domlay_sky130.toml -D
       polarity=n --only drc,lvs``
     - drc and lvs pass on all 34 cells
   * - ``make checks``
     - LU.b passes on the 27 SG13G2 cells of the mos, mirror and pair
       generators, and the wide-metal spacing check on all 33 SG13G2 cells

A trial with the generator of commit 45ea270 drew further cells into
build/trial2, and they passed drc and lvs in ``signoff run --only drc,lvs``
with a configuration that listed them, which was not kept. On SG13G2 they
were rows with buses of 0.305, 0.39, 0.395 and 10.005 um, a least mirror
and a least pair with 1.0 um buses, a PMOS mirror with a 2.0 um bus and a
two-row PMOS pair with a 0.4 um bus. On SKY130 they were rows with buses of
3.0, 3.005 and 4.0 um, a PMOS mirror and a two-row pair with 3.005 um buses,
all but the 4.0 um row at L 0.15 um. Before the straps were joined, that
PMOS mirror failed met1.3a in Magic at its two pairs of neighbouring source
straps.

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
page, and those with a bus in their name in the section on wide buses.
