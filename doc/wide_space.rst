Wide-metal spacing check on SG13G2
==================================

``checks/ihp_wide_space.py`` measures the wide-metal spacing rules of the
IHP SG13G2 layout rules on the top cell of a GDS, read flat. Each rule asks
for a larger space between two facing lines where at least one of them is
wider than a width over a parallel run longer than a length. The kit's
KLayout deck leaves these rules out in its precheck mode, and for TopMetal2
it leaves out every line inside an IND area. The check measures them
everywhere, IND areas included, and gives each violation with its space,
width, run and place.

.. code-block:: sh

   make python
   PYTHONPATH=build/python python3 checks/ihp_wide_space.py build/sg13g2/CELL.gds

Rules
-----

The rules are those of sections 5.16, 5.17 and 5.25 of the SG13G2 Layout
Rules Rev. 0.4, as the kit's KLayout deck states them in
``rule_decks/beol/5_16_metal1.drc``, ``5_17_metaln.drc`` and
``5_25_topmetal2.drc``. The values are those of the deck's
``sg13g2_tech_default.json``, and the script holds them in one table in nm.
Only the drawing datatype 0 of each layer is read, as in the deck.

.. list-table::
   :header-rows: 1

   * - Rule
     - Layer (GDS)
     - One line wider than (um)
     - Parallel run more than (um)
     - Least space (um)
   * - M1.e
     - Metal1 8/0
     - 0.30
     - 1.0
     - 0.22
   * - M1.f
     - Metal1 8/0
     - 10.0
     - 10.0
     - 0.60
   * - Mn.e
     - Metal2 to Metal5 (10/0, 30/0, 50/0, 67/0)
     - 0.39
     - 1.0
     - 0.24
   * - Mn.f
     - Metal2 to Metal5
     - 10.0
     - 10.0
     - 0.60
   * - TM2.bR
     - TopMetal2 134/0
     - 5.0
     - 50.0
     - 5.0

Both thresholds are strict, as the rule text has them. A line of exactly the
width is not wide, and a run of exactly the length does not make the rule
apply. A space of exactly the least space passes.

Measurement
-----------

The check merges each layer and finds its wide parts as the deck does, by an
opening by half the width. The layer shrinks by half the width and grows back
by as much, and what it gives is cut to the metal. A line of exactly the
width shrinks to nothing, and a line 5 nm wider is kept whole.

KLayout's space check on the merged layer gives every pair of facing edges
nearer than the least space, between two lines and across a notch of one
line. The check measures each pair itself in whole-number arithmetic, in a
frame along one of the two edges. It takes the part of the edge that the
other edge faces at less than the least space, and keeps the stretches where
at least one of the two edges bounds a wide part. The space is measured
square to the edge of the frame.

The stretches of one pair of lines join into one run where they meet end to
end, so a run goes on past a step in either line. Metal lying between the two
lines over part of the run hides them from each other there and splits the
run. A run does not go round a bend, so each side of an octagonal coil is a
run of its own. A rule applies to a run longer than its length, and the run
is a violation when its least space is below the rule's space.

The width of a violation is measured across the wide line, along the normal
to its edge from the middle of its wide stretch at the least space. Where
both lines are wide, the larger width is given.

Spaces and runs are compared with the rule exactly on parallel edges at any
angle. Where the two edges are not parallel, the end of the run at the least
space is found to 1e-6 nm. The metal between two lines is looked for in
their gap rounded to the 1 nm grid and shrunk by 2 nm. The opening is exact
on lines along x and y. KLayout rounds the shrunk edges of a line at 45
degrees to the grid. In a trial a TopMetal2 line at 45 degrees 0.66 nm wider
than 5 um was not found wide, and one 1.37 nm wider was. On the 5 nm drawing
grid such a line is 4.999 um or 5.003 um wide, never in between, and the
check tells the two apart.

Output
------

The check prints one line for each violation, with the rule, the layer, the
space and the least space, the width and the rule's width, the run and the
rule's length, and the box of the run's gap in um. The lines are sorted by
space, least first, so the order of the shapes in the file does not change
them. The first 20 are printed and a note counts the rest. Notes then name the
layers without shapes and, for each rule and layer without a violation, the
number of wide parts and the least space of a wide line. That least space is
searched in runs within twice the rule's space. The last line is
``CELL: ihp_wide_space pass`` or ``CELL: ihp_wide_space fail, N findings``,
where N counts every violation.

The check exits with 0 on a pass, 1 on a fail and 2 when it can't run. It
can't run when the file is missing or does not begin with a GDS header
record, when KLayout can't read it, when it has no top cell or more than
one, when its database unit is not 1 nm, when none of the six layers holds a
shape, and when the measurement itself fails.

``make checks`` runs the check on every cell line of ``gallery/sg13g2.tcl``,
whatever its generator, and fails when the gallery lists no cell.

The kit's KLayout deck
----------------------

The deck measures the separation between the metal and its wide part with
projection limits of the length plus 1 nm, so it too treats both thresholds
as strict. It was run on the test cases below, written out as GDS, with

.. code-block:: sh

   klayout -b -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc \
       -rd input=CASE.gds -rd report=CASE.lyrdb -rd tables="metal1 metaln topmetal2" \
       -rd no_feol=true -rd no_beol=true -rd run_mode=flat -rd threads=1

which runs the metal rules with the wide-metal ones among them. Its results
differ from the check's only where the table says.

.. list-table::
   :header-rows: 1

   * - Case
     - Deck
     - Check
   * - Space, width and run at each threshold and one step past it, on
       Metal1, Metal2 and TopMetal2 outside IND
     - same
     - same
   * - The same on TopMetal2 inside IND
     - passes all
     - fails one step past each threshold
   * - Neighbour 0.2 um from a wide line for 0.6 um, then 0.21 um for 0.6 um
     - passes, each edge is 0.6 um long
     - fails, a run of 1.2 um
   * - Notch 0.2 um wide and 4 um deep in one wide line
     - passes
     - fails
   * - Narrow line between a wide line and a farther one
     - flags both lines
     - flags the narrow line only

Tests
-----

``tests/test_ihp_wide_space.py`` draws each case in KLayout at test time. The
threshold cases run for each rule, Mn.e and Mn.f on each of Metal2 to
Metal5, and TM2.bR once without and once under an IND area. The wide line
has twice the rule's width, the run is twice the rule's length and the space
is 5 nm below the rule's, but for the value that the case moves.

.. list-table::
   :header-rows: 1

   * - Case
     - Passes
     - Fails
   * - Space
     - the least space
     - 5 nm less
   * - Width of the wide line
     - 5 nm less than the rule's width, and the rule's width
     - 5 nm more
   * - Run
     - 5 nm less than the rule's length, and the rule's length
     - 5 nm more
   * - Two neighbours 10 nm and 5 nm below the least space, in both orders in
       the file
     -
     - the nearer one is listed first
   * - An M1.e space of 0.200 um and an M1.f space of 0.595 um, in both
       orders in the file
     -
     - the M1.e space is listed first
   * - A line 2 um wide and one 2.21 um from its left edge from y = 5 um to
       8 um
     -
     - space 0.210 um, width 2.000 um and run 3.000 um within 1 nm of the
       hand calculation
   * - A neighbour at 0.2 um for 0.6 um that steps to 0.21 um or 0.22 um for
       0.6 um
     - the step to 0.22 um
     - the step to 0.21 um, a run of 1.2 um
   * - A line 0.215 um from a wide line for 2 um, with and without a narrow
       line between them over its top 1.1 um
     -
     - the far line without the narrow one, and the narrow one alone with it
   * - A notch 0.2 um wide in a U of wide lines
     -
     - a run of 4 um
   * - Two TopMetal2 lines at 45 degrees, the wide one 7.071 um wide, at a
       space of 7070 / sqrt(2) nm or 7075 / sqrt(2) nm
     - 5.003 um
     - 4.999 um, width 7.071 um, run 84.853 um
   * - The same at 4.999 um, the wide one 7070 / sqrt(2) nm or
       7075 / sqrt(2) nm wide
     - 4.999 um wide
     - 5.003 um wide
   * - 25 neighbours at 0.2 um
     -
     - 25 findings, 20 listed
   * - Missing file, text file, truncated GDS, no top cell, two top cells, no
       metal
     -
     - exit 2
   * - Every cell of ``gallery/sg13g2.tcl`` in ``build/sg13g2``
     - each
     - a cell whose GDS is missing

Results
-------

``make checks`` at commit 573f0c6 ran the check on the 21 SG13G2 gallery
cells, and every cell passed. No cell draws Metal3 to Metal5 or TopMetal2,
no Metal1 line is wider than 10 um and no Metal2 line is wider than 0.39 um.
The Metal1 guard ring of the ten cells with a ring is the only line wider
than 0.30 um, and the source bus below the row faces its inner edge at
exactly 0.220 um. The kit's deck, run with the command above on the same
GDS, reports no violation of any Metal1, Metal2 or TopMetal2 rule.

.. list-table::
   :header-rows: 1

   * - Cells
     - Lines wider than 0.30 um on Metal1
     - Least space, run
     - Result
   * - mirror_n_1x4, mirror_p_1x4, mirror_n_1x1_min, mirror_p_1x3, nmos_4f,
       pmos_3f, and the five ccpair cells
     - none
     -
     - pass
   * - nmos_2f_ring_0p305, pmos_2f_ring_0p305, nmos_2f_ring_0p66,
       pmos_2f_ring_0p66, nmos_2f_ring_3p5, pmos_2f_ring_3p5
     - the guard ring
     - 0.220 um, 3.680 um
     - pass
   * - mirror_n_1x3_ring_0p655, mirror_p_1x3_ring_0p655
     - the guard ring
     - 0.220 um, 8.960 um
     - pass
   * - mirror_n_1x1_ring_1p02, mirror_p_1x1_ring_1p02
     - the guard ring
     - 0.220 um, 5.440 um
     - pass

The five coils of the SG13G2 gallery of main at commit 55b11e5, built in a
copy of that commit, pass as well. Their gallery lines give them widths of 2
and 4 um, and none of their TopMetal2 lines is wider than the 5 um of TM2.bR.
The gallery then gained tcoil_2x2_w6, a T-coil of W 6 um and S 5 um. ``make
checks KITS=sg13g2`` at the commit that added it finds four TopMetal2 parts
wider than 5 um under its IND marker, with a least space of 5.000 um over a
run of 64.660 um, and passes it. The coil generator refuses an S below 5 um
for a W above 5 um on SG13G2, since the kit's deck does not check TM2.bR
under the marker.

``make checks`` at commit 860998e ran the check on the 33 SG13G2 gallery
cells, and every cell passed. The six cells with a bus of 1.0 or 2.0 um
draw the first Metal1 lines wider than 0.30 um that are not a guard ring,
and the first Metal2 lines wider than 0.39 um. Each keeps exactly the least
space of M1.e and Mn.e.

.. list-table::
   :header-rows: 1

   * - Cells
     - M1.e least space, run
     - Mn.e least space, run
     - Result
   * - nmos_4f_bus_1p0, nmos_4f_bus_2p0
     - 0.220 um, 5.440 um
     - 0.240 um, 4.280 um
     - pass
   * - mirror_n_1x4_bus_1p0, mirror_n_1x4_bus_2p0
     - 0.220 um, 61.480 um
     - 0.240 um, 35.330 um
     - pass
   * - ccpair_n_one_row_bus_1p0
     - no Metal1 line wider than 0.30 um
     - 0.240 um, 47.890 um
     - pass
   * - ccpair_n_two_rows_bus_2p0
     - no Metal1 line wider than 0.30 um
     - 0.240 um, 28.850 um
     - pass
