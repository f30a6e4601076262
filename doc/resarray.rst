Resistor array
==============

``domlay::resarray`` draws groups of identical poly resistor units in one
row inside a p-substrate tie ring, and writes the schematic from the same
parameters. Each unit is a vertical strip: the resistor body between two
contacted ends, with a metal1 pad over each end. The units of all groups are
interleaved along the row so that the centroids of the groups meet at the
middle of the row, and dummy units at both ends give every unit of a group
the same neighbours. A group is either a chain of units in series or a set
of units in parallel, and the groups follow one another from port A through
the taps T1, T2 and so on to port B.

The placement splits each group into pairs and puts half of them on each
side of the middle. From the outside in, the next place goes to the group
whose pairs are least placed so far, relative to its own count, and the
units left over from odd counts take the middle. Groups of 1 and 4 units
give ``2 2 1 2 2``, groups of 2 and 2 give ``1 2 2 1``, and groups of 3 and
2 give ``1 2 1 2 1``. Only one group can have an odd count for the centroids
to meet exactly. With more, the odd units sit side by side in the middle in
group order, and the centroids of those groups move off the middle.

A series group runs along the row from its leftmost unit to its rightmost,
and turns at every unit, so that each node inside the group joins two ends
on the same side of the row. A parallel group joins all its units from one
side to the other. Each group starts on the side where the group before it
ended. Every net of the units gets one horizontal metal2 track, ``track``
wide, above the row for the top ends and below it for the bottom ends, with
the first track of each side nearest the row. Each unit rises from both
pads on metal1, as wide as the pads, through all the tracks of that side,
and meets its own track through a via1 array across the whole crossing. The
metal1 of every unit is the same shape, and only the height of its two via
arrays differs. The dummies' risers run on to the ring, which ties both
their ends to SUB. Every track is labelled with its net at its middle, and
the ports are A, the taps, B and the ring's SUB.

The ring is ``domlay::guard`` of type n, the p-substrate tie, with the
metal clearance of the other generators from the wiring, and the resistor's
own space (``tap_space`` below) from the poly of the outer strips.

Wiring resistance
-----------------

The ratio at the ports includes the wiring, so the wiring adds about the
same resistance to every unit. Each unit has the same pads, risers and via
arrays, so its ends differ only in the height of the track that they meet.
A riser as wide as its pad makes that height matter little. One track
further out lengthens a gallery unit's riser by 6.28 um of metal1 5.79 um
wide on SKY130, 0.136 ohm at Magic's 0.125 ohm a square, and by 3.24 um of
3.96 um on SG13G2, 0.090 ohm at 0.110 ohm a square. Both are about 0.01 %
of the unit. Every via array of a gallery array has the same number of
cuts, 324 on SKY130 and 48 on SG13G2, counted with KLayout in the GDS
that ``.ci/run`` drew at commit 9145033, whose layouts are those of
0f3d0ef.

What remains comes from the tracks, along which each group's current runs
between its units. A series group's inner tracks are in series with it,
and a parallel group's current spreads along both its tracks, so the
group's resistance gains a few track sections. The track resistance
between neighbouring units is the metal2 sheet resistance times the pitch
over ``track``, 0.13 ohm for the gallery units of both kits. The error of a
parallel group grows with this resistance over that of the group, so
narrower tracks or units of lower resistance need a check of the ratio.

The labels sit at the middle of each track, where the figures below hold.
A connection at either end of the port tracks changes little. With the
labels drawn at the left and then at the right end of every track, the
largest error was 0.047 % on SKY130 and 0.044 % on SG13G2, in
rarray_4x1_parallel at ff_cold, from ``signoff run
signoff/domlay_KIT.toml --only drc,lvs,pex,spec`` on the layouts of commit
0f3d0ef with only the label position changed.

Kits
----

Each kit's rule table has a section of resistor arrays after its wells and
taps. ``res.entries`` lists the resistors that the generator can draw under
the names that its model parameter takes, one entry of keys each, so another
poly resistor of a kit is one more entry. The keys of an entry are the same
on both kits.

.. list-table::
   :header-rows: 1

   * - Key
     - SKY130
     - SG13G2
   * - name
     - res_xhigh_po
     - rppd
   * - model, width_models
     - a model for each width, sky130_fd_pr__res_xhigh_po_0p35 to _5p73
     - rppd at any width
   * - layer, end_layer, contact
     - uhrpoly, xpc, xpc
     - pres, poly, polycont
   * - w_min, l_min
     - 0.35 um (P+ poly.1a), 0.5 um
     - 0.5 um (Rppd.a), 0.5 um (Rppd.e)
   * - end_length, contact_space
     - 2.16 um (licon.1c + li.5), 0
     - 0.43 um, 0.2 um (Rppd.c)
   * - space, tap_space
     - 0.48 um, 0.48 um (poly.9)
     - 0.42 um (Sal.b), 0.52 um (Rppd.d + EXTB.c)
   * - length_delta
     - 0.16 um
     - 0
   * - sheet_mohm, end_mohm
     - 2000 ohm, 20.576 + 331.73 / w - 46.62 / w2 ohm
     - 260 ohm, 70 / w ohm

Magic's sky130A technology extracts the body type uhrpoly (xres) as
res_xhigh_po and xhrpoly (ppres) as res_high_po. The generator draws
uhrpoly. Magic extracts a body 0.16 um longer than drawn, so the body is
drawn 0.16 um shorter than l. On SKY130 the xpc end is its own contact, and
Magic fills it with the slotted licon cuts of the precision resistor.

On SG13G2 the contact row keeps exactly Rppd.c's 0.2 um from the body,
because Magic's salicide block ends with the body, and its cuts are squares
(CntB.h1). Magic writes no EXTBlock (111/0) over an rppd, and without it
neither the kit's deck nor Magic's GDS reader sees a resistor. The layouts
step of the Makefile therefore runs ``domlay/resblock.py`` on every resistor
array. It draws EXTBlock 0.18 um (Rppd.d) around the poly and the body of
each resistor that PolyRes (128/0) marks, and closes gaps up to EXTB.b's
0.31 um. The entry's block keys are empty on SKY130, where the script leaves
the GDS as it is.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - A
     - metal2 track
     - First end of group 1
   * - T1 ... T(n-1)
     - metal2 track
     - Tap k between group k and group k + 1
   * - B
     - metal2 track
     - Last end of the last group. A one-group array lies between A and B
   * - SUB
     - metal1, guard ring
     - Substrate tie, the body terminal of every unit, and both ends of the
       dummies

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - model
     - res_xhigh_po on SKY130, rppd on SG13G2 (``res.default``)
     - A resistor of the kit's table
   * - w, l
     - least width, 2.0
     - Unit width and length in um, l as the model takes it. A kit with
       width-specific models takes only their widths
   * - groups
     - {1 1}
     - Unit count of each group, each at least 1
   * - connect
     - series
     - series or parallel, one word for all groups or one for each
   * - dummies
     - 1
     - Dummy units at each end, 0 or more
   * - track
     - 6.0 on SKY130, 3.0 on SG13G2 (``res.track``)
     - Width of each metal2 track in um, at least a via1 with its metal
       enclosure and at most the widest metal2 line without slots
   * - guard
     - 0.29 on SKY130, 0.30 on SG13G2 (``default.guard``)
     - Width of the guard ring in um

``domlay::resarray::check`` refuses an empty group list, a group of no
units or of a count that is not a whole number, a w or l below the kit's
least value, a w that no width-specific model has, a connect word other
than series or parallel, a connect list whose length is neither 1 nor that
of the groups, an unknown model, a negative dummy count, and a track
narrower than a via1 with its metal enclosure or wider than the kit's
widest metal2 without slots (Slt.c on SG13G2), and names the
parameter, the value, the rule and the kit. The schematic holds one
subcircuit instance a unit, the dummies included, with w and l and SUB as
the body terminal.

Gallery
-------

The units are about 1.2 kohm, the size of the SKY130 TIA's feedback
resistor, so that the parallel array's second group (about 300 ohm) is near
its low-range branch. On SKY130 the unit is res_xhigh_po at w 5.73 um and l
3.2 um, 1194 ohm from the sheet and end resistance of the table. On SG13G2
it is rppd at w 4.0 um and l 18.0 um, 1188 ohm by the table (1184 ohm from
the model, which adds 12 nm to the width). It has four times the area of a
2.0 by 9.0 um unit of about the same resistance, because a trial with that
unit (``signoff sim`` on the extracted netlists, with B at 0 V) missed the
stretch mismatch row at -1.84 %.

.. list-table::
   :header-rows: 1

   * - Cell
     - groups
     - connect
     - Drawn ratio of group 2 to group 1
     - Area on SKY130, SG13G2 (um2), from the lvs report of the runs under
       Figures
   * - rarray_1x1
     - {2 2}
     - series
     - 1
     - 1534, 991
   * - rarray_1x4
     - {1 4}
     - series
     - 4
     - 2062, 1253
   * - rarray_4x1_parallel
     - {1 4}
     - series parallel
     - 1/4
     - 1217, 940

Measurement
-----------

``benches/rarray.sp`` serves both kits, because the cell names are the same.
It forces a DC current of 10 uA into A of each array and holds B at half the
supply, near where a TIA's feedback resistor sits, and SUB at 0 V. The ratio of an array is the voltage across group 2
over that across group 1, which is group 2's resistance over group 1's, and
its error is that ratio over the drawn ratio, minus one, in percent. The
deck prints the error's magnitude as ``ratio_err_pct`` once for each array,
in the order rarray_1x1, rarray_1x4, rarray_4x1_parallel, and the signed
errors as ``square_dev_pct``, ``series_dev_pct`` and ``parallel_dev_pct``.
A statistic row takes one value a sample, so ``ratio_dev_pct`` is printed
once, the signed error of the largest magnitude of the three, and the
mismatch row judges the worst array of each sample. Its spread is wider
than that of any one array.

At 10 uA no unit carries more than 12 mV. On the schematic the nominal
error grows in proportion to the current, so it comes from the models'
dependence on voltage, and at 10 uA it lies far below the limit. On the SKY130 schematic
it is 0.00012, 0.0012 and 0.012 % for rarray_1x1 at 1, 10 and 100 uA, from
``signoff sim signoff/domlay_sky130.toml rarray --corner tt --schematic
--samples 0 --at itest=1u,10u,100u`` at commit c1b6eb6.

Figures
-------

The figures below are from ``signoff run signoff/domlay_sky130.toml -D
polarity=n --only drc,lvs,pex,spec`` and the same for SG13G2, at commit
0f3d0ef, on the extracted netlists with parasitics = "rc", which hold the
resistance of the pads, risers, vias and tracks. drc, lvs and pex pass for
the three arrays on both kits.

.. list-table:: Nominal ratio error (%), limit 0.2 % in magnitude
   :header-rows: 1

   * - Kit
     - Corner
     - rarray_1x1
     - rarray_1x4
     - rarray_4x1_parallel
   * - SKY130
     - tt
     - 0.0134
     - 0.0156
     - 0.0442
   * - SKY130
     - ss_hot
     - 0.0120
     - 0.0140
     - 0.0387
   * - SKY130
     - ff_cold
     - 0.0153
     - 0.0180
     - 0.0520
   * - SG13G2
     - tt
     - 0.0082
     - 0.0096
     - 0.0363
   * - SG13G2
     - ss_hot
     - 0.0074
     - 0.0086
     - 0.0327
   * - SG13G2
     - ff_cold
     - 0.0092
     - 0.0107
     - 0.0406

Every error is positive, so group 2 measures high against group 1, and
the wiring sets them. On the schematics, without wiring, the largest is
0.00135 % on SKY130 and 0.00001 % on SG13G2, from ``signoff sim
signoff/domlay_KIT.toml rarray --schematic --samples 0`` at commit 0f3d0ef.

.. list-table:: Mismatch, 40 samples at tt, mean minus and plus 3 sigma (%), stretch limit -1 to +1 %
   :header-rows: 1

   * - Kit
     - ratio_dev_pct (row)
     - rarray_1x1
     - rarray_1x4
     - rarray_4x1_parallel
   * - SKY130
     - -4.72, +4.59 (missed)
     - -2.99, +2.72
     - -3.66, +3.35
     - -2.90, +3.14
   * - SG13G2
     - -0.87, +0.93 (met)
     - -0.56, +0.61
     - -0.67, +0.73
     - -0.51, +0.47

The columns of the three arrays are computed from the signed errors that
the 40 sample runs of that signoff run printed, with the sample standard
deviation. The row's own figure is signoff's.

Special cases
-------------

A series group of one unit and a parallel group of one unit are the same
unit. A group of many units in parallel puts one track on each side across
all of them, and its error grows with their length.

The SKY130 mismatch row, a stretch row, can't be met with units of about
1.2 kohm. The kit's res_xhigh_po model gives each unit a body mismatch of
3.47 % um over the square root of its area, 0.81 % for the 5.73 by 3.2 um
unit, and its 2 kohm per square fixes l over w near 0.56 at 1.2 kohm, with
5.73 um the widest model. Scaling the measured 3 sigma of the worst array
with the square root of the unit area, the row would need units of about
400 um2, about 25 kohm each at w 5.73 um.
