Octagonal interleaved coil
==========================

``domlay::coil`` draws the octagonal interleaved transformer of Monolithic
Transformers for RF Electronics (sections 3.1.6, 4.1 and appendix A) on the
kit's two top metals, as a transformer with four ports or as a T-coil with
three. The rings are concentric regular octagons indexed from the inside, and
they alternate between the two windings. The secondary holds the outermost
ring, so with N_S = N_P + 1 it holds the innermost one too. On SKY130 the
windings are drawn on metal5, the crossings use metal4 underneath, and
via4 joins the two. On SG13G2 they are TopMetal2, TopMetal1 and TopVia2.

Each winding is a symmetric coil. Every ring but the innermost two is split
into a left and a right half by gaps on its bottom and top sides. The
innermost two rings are closed on the top side. A crossing window joins four
rings k to k + 3 on one side: the strips of the winding of ring k join its
right half to the left half of ring k + 2 on the winding layer, and its left
half to the right half of ring k + 2 on the underpass, and the strips of the
other winding do the same for rings k + 1 and k + 3. Each winding thus
crosses itself once and the other winding twice, once on each layer, which is
the double-cross pattern of figure 3.2 of that document. Windows with k a
multiple of 4 lie on the bottom side and the others on the top side, so the
windows alternate as they go outward.

With N_P + N_S even, both windings end on the same side, and the leads of
the inner of the two outermost rings leave through the gap of the outer one.
With N_P + N_S odd, the last window joins only the secondary, the secondary's
leads leave on the other side, and the primary's leads leave under the
outermost ring on the underpass. The ports are then on opposite sides, as in
figure 4.2 of that document.

Every lead of a transformer ends on the underpass. A lead on the winding
layer stops at a landing beyond the outermost ring, one S out from it, and
the underpass runs on from the landing for two W to the port, which is the
last W of the lead. The section of one W next to the port is marked as a
resistor of the underpass metal at each winding's first port (P1 and S1)
and left plain at the second. The metal of both ends is the same, so the
coil stays its own mirror image, and only the marker tells the ends apart.

In T-coil mode A is the primary and B the secondary, and N_S must equal
N_P. A bar on the underpass, one S beyond the outermost ring, joins the
second end of A to the first end of B, so that the current circulates in the
same sense in both halves. The centre tap leaves the bar at A's end on the
underpass. The leads of A and B and the tap go to the other layer at a row
of landings beyond the bar, by the larger of S and the underpass spacing,
and run on for two W to their ports. The ports thus lie as the SG13G2 deck
wants the pins of its inductor3, the ends on the underpass and the tap on
the winding layer between them. Each half passes one via at the bar, and
the bar's length, about 2 W + 2 S, adds to B's half. The bar, the leads above
it and their landings form the one asymmetric region, which the geometry
record names.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Mode
     - Layer
     - Function
   * - P1, P2
     - transformer
     - underpass
     - Primary. The current from P1 to P2 circulates counterclockwise.
   * - S1, S2
     - transformer
     - underpass
     - Secondary. The current from S1 to S2 circulates counterclockwise, so
       P1 and S1 carry the dots.
   * - A, B
     - tcoil
     - underpass
     - Ends of the T-coil. A is the inner winding, B the outer one.
   * - CT
     - tcoil
     - winding layer
     - Centre tap, from A's end of the bar between the halves.

A winding's first port is the lead from which its current circulates
counterclockwise: the left lead where the leads leave on the top side and
the right lead where they leave on the bottom side.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - mode
     - transformer
     - transformer or tcoil
   * - np, ns
     - 2, 2
     - Turns of the primary and the secondary. ns must be np or np + 1, and
       equal to np for a T-coil.
   * - w, s
     - 1.6, 1.6 on SKY130 and 2, 2 on SG13G2
     - Wire width and spacing in um, at least the winding layer's least
       width and space (met5.1 and met5.2 on SKY130, TM2.a and TM2.b on
       SG13G2), which are the defaults
   * - din
     - 40
     - Inner opening in um, across the flats of the innermost ring

The generator refuses every other input with a message that names the
limit: a turn ratio outside N_S = N_P or N_P + 1, an odd total in T-coil mode,
a width or spacing below the kit's rule, on SG13G2 a spacing below the 5 um
of TM2.bR for a width above 5 um and a width of 30 um or more (see Wide
metal below), and an opening below the least opening described below.

Grid and symmetry
-----------------

Every coordinate is a whole number of 5 nm grid steps. Each ring's diagonal
edges lie on lines x + u = d, with u the distance from the centre on that
side and d a whole number of steps. The offsets are taken from the inside
out, each the nearest whole number to d = a sqrt 2 that keeps the diagonal
width at least W and the diagonal gap at least S, where a is the edge's
distance from the centre. Horizontal and vertical sides are exact.

The right half of each ring and the strips on the winding layer are computed
once. The left half and the underpass strips are derived from them by
negating x, and the top side from the bottom by negating y. Inside a crossing
window the mirror image of the winding layer is the underpass. Every ring end
in a window carries a landing: a pad on both layers with a via4 array, on the
winding layer's strip as well as on the underpass strip, so that the via
layer is its own mirror image. On the winding layer's side the landing's via
is in parallel with the metal5 it sits under.

Magic fills a via area with an array of cuts centred on the grid, and where
the margin is an odd number of steps it puts the extra step on the right. A
landing whose cut area is an odd number of steps wide would then come out
one step off its mirror image. This happened on the primary's lead under the
last ring of a coil with an odd total and an odd W in steps. The generator
therefore takes one step off such a cut area on the side away from the axis.
The SKY130 gallery holds six such coils with an odd total, and
tcoil_2x2_w3p355 with an odd W and an even total, and
``tests/test_coil_geometry.py`` draws a 2:2 transformer and a T-coil of odd
W, so that both parities of the ring count are compared with their mirror
image.

Least opening
-------------

The least opening is where the widest landing of the innermost window, or a
lead of the two innermost rings, still ends before the inner corner of its
ring's side. The generator computes it by bisection on the half opening, with
the strip offset of each window chosen so that its landings lie as near the
axis as the spacing to the other winding's strips allows. It does not use the
figure of about 6 (W + S) from section 4.4 of the thesis, which is a guide
only.

.. list-table:: Least opening D_in in um on SKY130, from ``domlay::coil::least_opening``
   :header-rows: 1

   * - W, S (um)
     - N_P + N_S = 2
     - 3
     - 4 and more
   * - 1.6, 1.6
     - 20.61
     - 28.26
     - 22.3
   * - 2.0, 1.6
     - 23.68
     - 32.13
     - 24.23
   * - 10, 10
     - 128.96
     - 144.82
     - 103.42
   * - 15, 10
     - 167.25
     - 193.13
     - 127.56
   * - 20, 10
     - 205.54
     - 241.41
     - 151.7

With four or more rings the innermost full window sets the limit, and with
two or three rings the leads of the inner ring do. Of the thesis's grid
(S 10 um, D_in 120, 135 and 150 um, seven to twelve rings), every point at
W 10 um is drawn, W 15 um is refused at D_in 120 um, and W 20 um is refused
at all three openings, because its landings and strips keep the full width W
where the thesis's crossings narrow to W / sqrt 2.

Wide metal
----------

Large metal4 on SKY130
~~~~~~~~~~~~~~~~~~~~~~

Rule met4.5a of the drc section of the sky130A Magic technology file holds
metal4 that lies within 0.4 um of large metal4, and is not large itself, 0.4
um from other such metal4. Large metal4 is what remains of metal4 after a
shrink by 1.5 um and a grow by 1.5 um (the layer m4_huge of the file's drc
output style), that is every part that a square wider than 3 um covers. The
deck applies the rule, in its full style only, to two pieces of one shape as
well.

Inside a crossing window each underpass strip is a bar of width W on its
first ring, a 45-degree diagonal, and a bar of width W on its last ring. Each
bar is a trapezoid whose short edge runs from the end of its landing to
where the diagonal begins. Where that edge is shorter than 3 um, the large
part of the bar stops short of it and leaves a sliver along it, and it
meets the diagonal's edge along a run of h in each axis, with h = W + L - 6
um for a short edge L. The sliver and the metal beside the diagonal are then
1.414 h apart across that corner of the large part, which fails met4.5a
where this is less than 0.4 um. With the landings that the spacing alone
gives, L is about the 1.42 um landing plus 0.414 W, so the band is W from
3.24 to 3.44 um on every coil whose landings take that value. Below it no
large part forms in the bar, and above it the sliver lies far enough from
the diagonal.

.. list-table:: Short edge and gap of the window strips before the fix, from the generator of commit e27ac89
   :header-rows: 1

   * - Coil
     - W (um)
     - L (um)
     - 1.414 h (um)
     - met4.5a at e27ac89
   * - 3:4 transformer, S 2 um, D_in 120 um
     - 3.25
     - 2.77
     - 0.028
     - 10 errors
   * - 3:4 transformer, S 2 um, D_in 120 um
     - 3.3
     - 2.79
     - 0.127
     - 10 errors
   * - 3:4 transformer, S 2 um, D_in 120 um
     - 3.45
     - 2.85
     - 0.424
     - passes
   * - 2:2 T-coil, S 4.03 um, D_in 90 um
     - 3.2
     - 2.75
     - none, as h < 0
     - passes
   * - 2:2 T-coil, S 4.03 um, D_in 90 um
     - 3.355
     - 2.81
     - 0.233
     - 3 errors
   * - 4:4 T-coil, S 4.03 um, D_in 66.82 um
     - 3.355
     - 2.81
     - 0.233
     - 11 errors

The drc column is from ``signoff run build/met4trial/trial.toml --only drc
-v`` on the three coils of the issue and the transformer at W 3.45 um, drawn
by the generator of commit e27ac89 into ``build/met4trial`` with a
configuration that lists them and was not kept, and for W 3.25 and 3.2 um
from the sweep on that generator below. The same run on the four coils drawn
at commit 05a81f4 passes. A Magic script, not kept, that ran the deck's full
style on the 2:2 T-coil's GDS alone and listed the large metal4 marked two
corners, each with a box of 47 by 47 grid steps beside the large part, about
1.414 h. In signoff's run, where the cell is placed elsewhere, Magic marked a
third corner that the run on the cell alone passed, because its check of
45-degree shapes depends on how it splits them into tiles.

Where W is at least coil.underpass_large_width (3.005 um, met4.5a), the
generator moves each landing of a window out until every bar's short edge is
at least that width. The large part then covers the bar's whole width, and
the metal within 0.4 um of it at each end of a strip is one piece. The least
opening grows with the landings, from 32.44 to 32.97 um for the 3:4
transformer at W 3.3 um and S 2 um, and from 42.51 to 42.99 um for the 2:2
T-coil at W 3.355 um and S 4.03 um. No coil narrower than 3.005 um changes,
and the records of every gallery coil of both kits are the same as at commit
e27ac89, because the wider ones have short edges above 3.005 um already.
SG13G2's table leaves the key empty, as TopMetal1 has no such rule.

``tests/test_coil_large_metal.py`` finds every bar's short edge on the
underpass of the drawn geometry, as a horizontal edge that ends at a convex
corner of 135 degrees. It holds each at least 3.005 um on three coils of the
band, one of which has a short edge of exactly 3.005 um, and at W 3.005 um,
and at 2.665 um at W 3.0 um, one grid step below the rule. A SKY130 table
with the key left empty leaves them at 2.79 um on the 3:4 transformer at W
3.3 um, and a table without the key is refused with the key's name.

Slits on SG13G2
~~~~~~~~~~~~~~~

The SG13G2 deck that signoff runs, the kit's KLayout deck, has no rule on
metal near wide TopMetal1. Its rules for TopMetal1 are TM1.a and TM1.b, the
density rules, and Slt.c.TM1 (and Slt.c.TM2 on TopMetal2) of its extra rules,
under which metal wider than 30 um needs slits. The deck finds such metal as
what survives a shrink by 15 um. The generator draws no slits, which the
kit's LVS deck would also measure as the coil's spacing, and it refuses a W
of 30 um or more from coil.slit_width, naming Slt.c.TM1 and Slt.c.TM2. A W
of exactly 30 um fails too, at 18 places on TopMetal2, most of them at the
diagonals, which the grid draws a fraction of a step wider than W, and at
two corners of a crossing window on TopMetal1. W 29.995 um passes. SKY130's
table leaves the key empty.

Coil sweep
~~~~~~~~~~

``make coil_sweep`` draws the coils of ``gallery/KIT_sweep.tcl`` for each kit
into ``build/coil_sweep/KIT`` with their schematics and records, adds the
inductor layers to the SG13G2 coils as ``make`` does, writes a signoff
configuration ``sweep.toml`` that lists them, and runs ``signoff run
build/coil_sweep/KIT/sweep.toml --only drc`` on each. It fails when any cell
fails drc, and prints each point that the generator refuses. Its points are
W from 3.0 to 3.5 um in steps of 0.05 um, as a 3:4 transformer at S 2 um and
D_in 120 um and as a 2:2 T-coil at S 4.03 um and D_in 90 um, on both kits.
SG13G2 adds the 2:2 T-coil at S 5 um and D_in 200 um with W of 29.9, 29.95,
29.995, 30 and 30.005 um. SKY130 adds the three coils of the parameter draw
that found the band, r_coil_sky_10, x_w3p300 and t2_w3p355.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ``make coil_sweep`` at commit b2e4366
     - drc passes on 22 of 22 SKY130 cells and 25 of 25 SG13G2 cells. W 30
       and 30.005 um are refused on SG13G2.
   * - ``make coil_sweep`` at commit 6ce08a8, with the three coils of the
       draw added
     - drc passes on 25 of 25 SKY130 cells and 25 of 25 SG13G2 cells
   * - The same, SKY130 only, on a copy of commit ba38ea0 with
       ``domlay/coil.tcl`` of commit e27ac89
     - drc passes on 14 of 22 cells. W 3.25, 3.3, 3.35 and 3.4 um fail
       met4.5a in both series.
   * - The same, SG13G2 only, on a copy of commit 4bda509 with
       coil.slit_width left empty, where the sweep was still listed in
       ``domlay/domlay.tcl``
     - W 30 and 30.005 um fail Slt.c.TM1 and Slt.c.TM2, and the other 25
       cells pass
   * - ``signoff run build/met4wide/wide.toml --only drc`` at commit cec53aa,
       on 180 SKY130 coils drawn at their least opening by a script that
       was not kept: 1:1, 1:2 and 2:3 transformers and 2:2 and 3:3 T-coils,
       at S 1.6, 2.5, 3 and 5 um and W 3.005, 3.1, 3.24, 3.3, 3.44, 3.6,
       3.8, 4 and 4.25 um
     - drc passes on 180 of 180 cells
   * - The same coils drawn by the generator of commit e27ac89
     - drc passes on 148 of 180 cells. Every coil with a crossing window,
       all but the 1:1 transformer, fails met4.5a at W 3.24 and 3.3 um at
       all four spacings.

The T-coil tcoil_2x2_w3p355 of the SKY130 gallery lies in the band. At
commit aa11bbd, ``signoff run build/met4trial/gallery.toml --only
drc,lvs,pex,spec -v``, with a configuration that lists it alone and was not
kept, passed drc, lvs (22 devices and 3 ports) and pex (163.6 fF of wiring).
Its spec check failed, because that configuration had no mirror and pair
benches and the coil bench, given no cells, looks for every gallery coil.
The coil bench run by hand on that run's netlist with the cell named gave
rdc_err_pct 0.83 for A to CT and 0.86 for CT to B (7.74 and 8.51 ohm in the
netlist), and cap_err_pct 22.9 (135.2 fF in the netlist, 104.2 fF in the
model). With the model's Magic share, which the bench compares since commit
40d0d7a, the error is 1.23 % (133.54 fF in the model, ``signoff run
signoff/domlay_sky130.toml -D polarity=n --only pex,spec`` at commit
b5e3f93). The three coil checks pass on it. The whole configuration, ``signoff
run signoff/domlay_sky130.toml -D polarity=n`` at commit b2e4366, passed
drc, lvs and pex on all 34 cells and the six faults, gave the same three
figures for this coil, and ended SIGNOFF OPEN on the rows of
signoff/pending.

LVS recognition
---------------

On SKY130 each winding is recognised as a chain of sky130_fd_pr__res_generic_m5
resistors. A metal5 resistor marker (rm5) covers each horizontal and
vertical side of a ring, from the end of its landing or lead to the inner
corner of the side, wherever that length is at least W. The 45-degree sides,
corners, crossings, landings and leads stay plain metal, because Magic
extracts no device from rm5 on a 45-degree side. The schematic holds one
resistor for each marker with its w and l, chained in the order of the
current from the winding's first port to its second. In T-coil mode the
chain runs from A through CT to B.

A transformer's schematic also holds one metal4 resistor
(sky130_fd_pr__res_generic_m4, W by W) at the start of each winding's chain,
from the marked section at its first port. The metal5 chain of a winding
reads the same from both ends, because the winding is its own mirror image,
and signoff merges series resistors of one model into one device before
netgen compares. Without the metal4 section an exchange of P1 with P2, or of
S1 with S2, left the extracted netlist unchanged and passed lvs, which would
let a coil with the sign of its coupling flipped pass. With it, the merged
netlist keeps the metal4 device at the first port, and an exchange fails.

The scheme was first tried by hand on a copy of coil_2x2 at commit 54ff4fe,
with a metal4 section 2 um wide and 4 um long after a via4 landing on every
lead, and rm4 over the sections of P1 and S1 only. The KLayout script that
made the copy was not kept in the repository. These runs were made.

.. list-table::
   :header-rows: 1

   * - Layout
     - Command
     - Result
   * - The copy as drawn
     - ``signoff run build/lab_polar/config.toml --only drc,lvs``
     - drc and lvs pass
   * - The copy with P1 and P2 exchanged, and with S1 and S2
     - the same with ``--only lvs``, one configuration for each
     - lvs fails. Port P1 has a res_generic_m5 end where the schematic has
       res_generic_m4, and P2 the reverse.
   * - coil_2x2 without sections, P1 and P2 exchanged, and S1 and S2
     - the same with ``--only lvs``
     - lvs passes
   * - The copy with sections of 2 um and 0.3 um
     - as above
     - drc and lvs pass as drawn, and both exchanges fail

The generator then took the scheme with a section of one W.
``tests/test_coil_lvs.py`` runs signoff's lvs on coil_2x2 and coil_2x3 as
drawn, which must pass, and with P1 and P2 or S1 and S2 exchanged, which
must fail. The ports_swapped fault below plants the exchange in the
generator. The port check below catches it as well.

On SG13G2 the T-coil is one inductor3 of the kit's KLayout LVS deck, which
signoff uses for every cell that holds an inductor. The rule table's
coil.recognition is inductor there, and the generator draws no resistor
markers. One IND marker (27/0) covers the coil and its leads up to one W
short of each port. The last W of each lead inside the marker carries a pin
(27/2) with its text (27/25), LA and LB on the underpass leads of A and B and
LC on the winding-layer lead of CT, and the text inductor3 (63/0) lies at the
coil's centre. Magic writes none of these layers but the marker, and that
only with a marker of its own beside it, so ``domlay/inductor.py`` adds all
of them to the GDS from the geometry record after Magic has written it.

The deck sorts a device's pins by x, so the schematic's terminals follow the
leads from left to right, then the substrate under the marker. The deck
measures w and s as the least width and space of TopMetal2 under the
marker, nr_r as the number of TopMetal2 pieces there, and d as the coil's
width across the side opposite the pins less 2 (nr_r - 1) s and 2 nr_r w. On
the generator's coils w and s are W and S. ``domlay::coil::winding_pieces``
counts the pieces from the plan: the rings' pieces as the window strips join
them, and the tap's lead above its landing. nr_r is thus one more than the
number of rings, and d is D_in less 2 S and 2 W. The schematic of tcoil_2x2
is

.. code-block:: spice

   .subckt tcoil_2x2 A B CT
   L1 A CT B sub inductor3 w=2u s=2u d=32u nr_r=5
   .ends tcoil_2x2

The trial drew four T-coils with the generator of commit d9d29f8 into
build/trial and judged them with a configuration ``build/trial/trial.toml``
that lists them with their ports, which was not kept. The shorted-turn runs
used a patched clone of the same commit. The tap then went on from A's lead
on the winding layer, so the rings alone made the pieces and d was D_in.
When the tap moved to the bar's underpass, the gallery's lvs passed again
with nr_r one more and d less 2 S and 2 W, as above.

.. list-table::
   :header-rows: 1

   * - Layout
     - Command
     - Result
   * - T-coils 1:1 (W 2, S 2, D_in 25.78 um, the least), 2:2 (2, 2,
       28.48), 3:3 (3, 2.5, 60) and 2:2 (6, 2, 80)
     - ``signoff run build/trial/trial.toml --only drc,lvs``
     - drc passes. The deck extracts one inductor3 each with w and s as
       drawn, nr_r 2, 4, 6 and 4, and d equal to D_in, and lvs passes. A
       first run, whose schematics took d from three sides of the outline,
       failed on d alone.
   * - The same with the project's extraction and spice.include
     - ``signoff run build/trial/trial.toml --only pex,lvs``
     - pex passes
   * - The gallery with the shorted_turn patch, a TopMetal2 bridge
     - ``signoff run signoff/domlay_sg13g2.toml --only lvs`` on a patched
       copy
     - lvs fails on every T-coil, with nr_r one less than the schematic's
   * - The gallery with the shorted_turn_underpass patch, a TopMetal1
       bridge with a via to each ring
     - ``signoff run signoff/domlay_sg13g2.toml --only drc,lvs`` on a
       patched copy
     - drc and lvs pass on every T-coil. The deck cuts TopMetal1 and
       TopMetal2 under the marker out of its connectivity, and the bridge
       changes no measured value.

The transformer has no device in the kit. The deck makes one inductor or
inductor3 per merged marker region with exactly two or three pins, and none
of its devices has four terminals. A marker for each winding, drawn to
follow that winding's metal, would meet the other winding's marker at every
crossing, where one passes over the other, and the two would merge into one
region with four pins. No scheme of the project's own was tried, because
reading the deck's extractor (``custom_extractor.lvs`` of the kit) showed
this. A transformer gets the marker alone,
and its schematic holds each winding as the kit's two-terminal inductor
with its drawn values. The deck then extracts no device and cuts the leads
off the coil, and lvs fails with every port unlabelled. Its rows stay in
signoff/pending under 'tool:', and the coil connectivity check stands in for
lvs on every SG13G2 coil.

Geometry record
---------------

The layout step writes ``build/KIT/CELL.json`` beside each coil's GDS. Its
coordinates are in nm with the centre of the coil at the origin.

.. list-table::
   :header-rows: 1

   * - Key
     - Contents
   * - mode, np, ns, w_nm, s_nm, din_nm, grid_nm
     - The parameters as drawn
   * - axis_x_nm
     - The mirror axis
   * - layers
     - Magic name and GDS layer of the winding, underpass, via, marker and
       port_marker layers, and the label layers of the first two
   * - segments
     - Every straight centre-line segment: start and end, width, layer,
       kind (straight or diagonal), winding, ring and the path it belongs
       to. Each winding's segments run in the order of its current from the
       first port to the second, start to end. A diagonal's width is its
       perpendicular width.
   * - vias
     - Every landing: its pad, which is drawn on both layers, and its via
       box, with winding and ring
   * - ports
     - Name, layer and box of each port label
   * - resistors
     - Each marker with its layer and the w and l of its schematic resistor,
       in the order of the schematic
   * - windows
     - The boxes of the crossing windows
   * - asymmetric
     - The boxes of the T-coil's asymmetric region, empty for a
       transformer
   * - inductor
     - Where the kit recognises the coil as an inductor, the marker's box,
       the device's name (empty for a transformer) and each pin with its
       name, port, layer and box, and null elsewhere. The layers then hold
       the inductor, inductor_pin and device_text layers too.

A path's outline is its centre line offset by half the width on both sides,
with mitred joins and square ends. The union of these outlines with the pads
is the drawn winding and underpass metal, which ``tests/test_coil_geometry.py``
checks by XOR on every gallery coil.

Layout checks
-------------

Three KLayout Python scripts in ``checks/`` compare a drawn coil with its
geometry record, and ``make checks`` runs all three on every coil of each
kit's gallery as part of ``make test``. By hand they run after ``make
python``, which installs the packages of ``requirements.txt`` into
``build/python`` where python3 lacks them.

.. code-block:: sh

   PYTHONPATH=build/python python3 checks/coil_symmetry.py build/sky130/coil_2x2.gds build/sky130/coil_2x2.json
   PYTHONPATH=build/python python3 checks/coil_ports.py build/sky130/coil_2x2.gds build/sky130/coil_2x2.json
   PYTHONPATH=build/python python3 checks/coil_connectivity.py build/sky130/coil_2x2.gds build/sky130/coil_2x2.json

The symmetry check mirrors the layout about the line x = ``axis_x_nm``. The
windows and the asymmetric boxes of the record are taken together with their
mirror images, and nothing is compared inside the asymmetric boxes. The
port_marker layer is not compared, because its markers are at the first
ports only.

.. list-table::
   :header-rows: 1

   * - Where
     - Layer
     - Must equal
   * - Outside the windows and the asymmetric boxes
     - winding, underpass, via and marker, each
     - its own mirror image
   * - Inside the windows, less the asymmetric boxes
     - underpass
     - the mirror image of the winding
   * - Inside the windows, less the asymmetric boxes
     - via
     - its own mirror image
   * - The whole cell
     - every vertex of every shape
     - a multiple of ``grid_nm`` in x and y

The port check reads every text of the cell. Each port of the record must
have exactly one text of its name on the label layer of its port layer, inside
the port's box and on drawn metal of that layer. A text whose name is not a
port of the record, or a port's name on another layer, is a finding, so an
exchange of P1 and P2 fails. Where the record has an inductor, each of its
pins must have one text of its name on the pin label layer inside its box,
on a pin shape over metal of its layer, and the device's name must lie once
on its text layer inside the marker.

Each check prints one line for each finding, with the boxes in um of the
first three differing regions, and a last line ``CELL: coil_symmetry pass``
or ``CELL: coil_symmetry fail, N findings``. It exits with 0 on a pass, 1 on a
fail and 2 when it can't run. It can't run when the GDS or the record is
missing or unreadable, the record is not a JSON object or lacks a key that
the check reads, the GDS has more than one top cell or one of another name,
or its database unit is not 1 nm, and when python3 can't import klayout. The
symmetry and connectivity checks also refuse a layout with no winding shapes,
or with no underpass or via shapes where the record lists vias.

``tests/test_coil_checks.py`` runs both checks on the gallery coils and on
copies changed in one place each. A winding vertex moved by one grid step
outside and inside a window, a via moved by one grid step, a transformer
record without windows and a T-coil record without its asymmetric boxes fail
the symmetry check. Exchanged P1 and P2 texts, a text moved out of its box, a
second text of a port and a text of an unlisted name fail the port check,
and so do an SG13G2 T-coil's pin text moved out of its box or renamed and its
device text removed. Both checks pass on every SG13G2 gallery coil.
``tests/test_coil_geometry.py`` holds the refused inputs, the XOR of the
rendered record with the drawing, the measurement of every diagonal width
and gap, and an XOR of the via layer with its mirror image and of each metal
layer with its mirror image outside the windows, on the gallery coils and on
eight more sets drawn in the test. Three of these are at their least
opening, two at the thesis's W 10 um, S 10 um and D_in 120 um, and two have
an odd W in grid steps with an even total.

Connectivity check
~~~~~~~~~~~~~~~~~~

The connectivity check traces the winding, underpass and via layers of the
drawing and compares its nets with the nets of the record. On SG13G2 the
kit's LVS deck takes TopMetal1 and TopMetal2 under the inductor marker IND
out of its connectivity (``topmetal1_con`` and ``topmetal2_con`` in
``libs.tech/klayout/tech/lvs/rule_decks/general_derivations.lvs`` of the
kit), so lvs does not trace the metal under the marker, and this check is
the connectivity check there. It reads no other layer than the three, so the
marker layers 27/0, 27/2 and 27/25 and the text on 63/0 are not read.

The record is rendered as metal. Each path is drawn as its mitred outline at
its width on its layer, each landing pad on both layers and each via cut box
on the via layer. KLayout's LayoutToNetlist traces the rendering and the
drawing alike, with the via layer joining the two metal layers where it
overlaps both.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Finding
   * - Drawn metal and vias outside the rendering that touch or overlap the
       rendered metal of either layer
     - ``LAYER outside the record touches the coil``, with its boxes
   * - The drawn nets at the centre of each port box
     - Two ports of one winding on different nets, or ports of P and S on one
       net. The three ports of a T-coil must share one net.
   * - The nets of the probes after the cuts, in the rendering and in the
       drawing
     - ``short`` where probes share a drawn net and not a net of the record,
       ``open`` where they share a net of the record and not a drawn net

A bridge between two turns of one winding leaves every port on its net, so
both the rendering and the drawing are cut across every segment of the
record with the same cuts, on that segment's layer. A cut is one grid step
thick and reaches S / 4 beyond each edge of the segment, so it touches no
other metal of its layer. It lies at the middle of the segment, or at the
place nearest the middle that keeps one grid step clear of every via cut box.
The record gives a landing's cuts as one box and Magic draws an array of cuts
inside it, so a cut across the box beside the array would divide the
rendering and the drawing differently. Without the keep-out, coil_2x2,
coil_2x3 and tcoil_2x2 of SKY130 gave false opens at their landings. A probe
lies on the centre line one grid step to each side of each cut, and one at
the centre of each port box. A segment with less than four grid steps of
room gets no cut, and its metal then belongs to the nets of its neighbours,
whose probes lie on both sides of it.

A cut does not always divide a net. Where other metal of the same net passes
beside it on its layer, or a pad on the other layer joins both sides through
vias, the cut is passed in the rendering as well. The check therefore
compares the partition of the probes in the drawing with the partition in
the rendering, and not with one net for each cut. In tcoil_2x2 of SKY130
every one of its 61 cuts divides a net, so the T-coil's one net becomes 62
nets. This count was made by hand from the record and is held in the test.

Each net in a finding is named by its first probe in the order of the
current, with the winding, the ring or, where the segment has no ring, its
path, and the place in um. The check prints the number of cuts, probes and
nets of the record on a line before the findings.

The check does not find a notch that leaves metal across the segment, which
the symmetry check and the XOR of ``tests/test_coil_geometry.py`` compare,
nor metal outside the record that touches no rendered metal. A bridge
between two points of one net of the record is found as metal outside the
record only. Extra metal beside a segment that stands across the segment's
own cut joins the two sides of the cut, and is also reported as a short
within that ring.

``tests/test_coil_connectivity.py`` runs the check on every gallery coil of
each kit. Copies of coil_2x2 and tcoil_2x2 of each kit,
changed in one place, must fail with the findings named below.

.. list-table::
   :header-rows: 1

   * - Change
     - Finding
   * - A winding bridge between P's two leads beside the axis, and between
       rings 0 and 1 of the T-coil on the right side and on the upper right
       diagonal
     - short within one winding, no port finding
   * - A winding bridge between rings 0 and 1 of the transformer, on the side
       and on the diagonal
     - short, and P and S ports on one net
   * - An underpass bridge between the P1 and P2 tails, in the gap and across
       both, between the P1 and S1 tails in the gap, and across the two
       underpass strips of the T-coil's window
     - short
   * - An underpass bridge under rings 0 and 1 of the T-coil, where the
       underpass has no metal
     - underpass outside the record, and no short
   * - A via where P's two window strips cross, and where P crosses S
     - short
   * - A piece removed from the underpass strip of P, the underpass strip of
       B, the bar and the tap's underpass
     - open, and the winding's ports apart
   * - A piece removed from ring 0's diagonal, from ring 1's right side at a
       third of its length and at the check's own cut, and from the tap on the
       winding layer
     - open

Each bridge is also found as metal or a via outside the record. A removal
that leaves one grid step of metal passes, and one that leaves none fails. A
bridge that stops one grid step short of ring 1 names no ring 1, metal one
grid step clear of the outermost ring passes and metal that touches it fails,
and the IND layers and text drawn over the whole coil pass. A missing GDS or
record, a record that is not JSON or not an object or lacks a key, a segment
without a width or of zero width, another mode or cell, an S of less than
four grid steps, and a run without klayout can't run. An S of four grid steps
runs.

Extraction of the plain metal
-----------------------------

``signoff extract signoff/domlay_sky130.toml coil_1x1`` was run at commit
7ae0dcc on the 1:1 coil, whose primary is one whole ring with its leads. The
leads then ended on metal5 and were shorter than now, and no metal4 section
was drawn, so the lengths below are those of that commit. The coils are
extracted with parasitics = "c". The extracted netlist holds the ten
res_generic_m5 devices of the marked sides and wiring capacitance, and no
resistance of the plain metal. A run with parasitics = "rc" on the same cell
made Magic's resistance extraction stop with a segmentation fault (exit
-11), so the plain metal's resistance does not reach the netlist that signoff
simulates on SKY130.

.. list-table:: Primary of coil_1x1, at the typical metal5 sheet resistance of 0.0285 ohm
   :header-rows: 1

   * - Part
     - Squares
     - Resistance (ohm)
   * - Marked sides, in the extracted netlist
     - 30.34
     - 0.865
   * - Whole centre line, from the record
     - 75.97
     - 2.165
   * - Plain metal missing from the netlist
     - 45.63
     - 1.300

The marked squares of the netlist add up to those of the record's resistors,
30.34 for the primary and 32.72 for the secondary. By hand, the primary's
centre line is an octagon of apothem 21 um, whose perimeter of 8 x 2 x 21 x
tan 22.5 degrees is 139.2 um, less its 3.6 um gap and with its two 8.2 um
leads, 152.0 um or 76.0 squares at W 2 um, against 151.98 um in the record.
The netlist thus keeps 40 % of the primary's resistance. Every coil bench
must add the remainder, computed from the record at the typical sheet
resistance, in series with each winding, as the architecture's section 7
plans. The squares count each centre-line segment as its length over its
width, so the corners are counted once along the centre line.

The same netlist puts the capacitance of each marked side on the resistor's
body, which Magic writes as a node of its own tied to ground through 1e15
ohm. In coil_1x1 that is 11.97 fF of the 28.95 fF in the netlist. A bench
or the model builder's coil_cap comparison must count it with the winding
it belongs to.

Extraction on SG13G2
--------------------

Magic extracts no inductor, so signoff simulates the project's own netlist
of each SG13G2 coil, named as its ``extracted`` in
``signoff/domlay_sg13g2.toml``. ``make`` writes it as
``build/sg13g2/CELL.extracted.spice`` with ``domlay/coil_extract.py``, which
works from the GDS, the geometry record and the schematic.

1. A copy of the layout has both coil layers removed from a sliver one grid
   step deep across each lead, on the inside of the marker's edge, so that
   each port's label lies wholly on its lead outside. A text on the lead just
   inside the sliver names the body's net, coil_body for a T-coil and
   coil_body_P and coil_body_S for the windings of a transformer.
2. Magic extracts the copy's capacitance of every size. Its netlist holds
   only capacitors, between the port leads, the bodies and the substrate.
   Magic's resistance extraction, run on a cut copy of tcoil_2x2 in the
   trial, wrote no resistor, so the copy is extracted for capacitance alone,
   and the leads' wiring resistance outside the marker, one square each, is
   not in the netlist.
3. The schematic's inductor lines are written between inner nodes
   (A_coil and so on), each joined to its port by a resistor. For a T-coil
   the resistors at A and B are the resistance of each half and the one at
   CT that of the tap's lead under the marker. For a transformer each end of
   a winding gets half of the winding's resistance.
4. A body's capacitance goes to the ends of its winding. Each half of a
   winding puts half of its share at each of its two ends, the shares in
   proportion to the centre-line lengths under the marker, and the T-coil's
   tap lead puts its whole share on CT. Of a T-coil's body to the substrate,
   A_coil and B_coil thus get a quarter each when the halves are equal, and
   CT_coil a half. A capacitor between a body and one of its own leads is
   mostly the sliver itself and is dropped, since the whole coil has both on
   one net. The substrate is tied to ground by 1 mohm.

The resistance of a winding is the sum over its record segments under the
marker of length over width times the sheet resistance of the segment's
layer, plus one landing wherever the winding changes layer, at the resistance
of one TopVia2 cut over the number of cuts in that landing's pad in the GDS.
The landing at the T-coil's tap, where A ends on the winding layer and B and
the tap start on the underpass, counts for A.
The values are the rule table's coil.winding_sheet_mohm,
coil.underpass_sheet_mohm and coil.via_cut_mohm, 11 and 18 mohm a square and
1100 mohm a cut, from the typical corner of the kit's Magic extraction
rules. The code shares nothing with the model builder.

``benches/sg13g2_inductors.spice``, the configuration's spice.include, gives
inductor3 and the two-terminal inductor subcircuits of 1 mohm a half and no
inductance, so that a bench that inserts the model builder's inductors
counts them once.

.. list-table:: Resistance of the SG13G2 gallery coils, from ``make`` at commit 9328298
   :header-rows: 1

   * - Cell
     - A or P (ohm)
     - B or S (ohm)
     - CT (ohm)
   * - tcoil_1x1
     - 2.820
     - 2.950
     - 1.152
   * - tcoil_2x2
     - 6.428
     - 6.698
     - 1.152
   * - tcoil_3x3_w4
     - 6.337
     - 6.697
     - 0.590
   * - tcoil_2x2_w6
     - 2.954
     - 3.202
     - 0.406
   * - coil_2x2
     - 6.432
     - 6.630
     -
   * - coil_2x3
     - 6.692
     - 10.022
     -

A landing holds one TopVia2 cut at W 2 um, so each crossing on the underpass
adds 2.2 ohm, and the landings make most of these values. In tcoil_1x1,
where neither winding crosses, each half has two landings, one at its port
and one at the bar, and the tap one. ``tests/test_coil_extract.py`` compares the halves of tcoil_1x1 with
a hand calculation within 0.5 %. It checks on every SG13G2 gallery coil that
the netlist holds the schematic's inductor lines between the inner nodes and
that its capacitance lies within 3 % of Magic's extraction of the whole coil
without the cut. It also checks the capacitance rule on a made-up Magic
netlist and refuses a missing file, a record without a marker, a garbled
record, a Magic netlist line that is not a capacitor and the kit nokit.

Coil bench
----------

``benches/coil.py`` compares the model builder's winding resistance and
capacitance with the extracted netlist of each gallery coil. Both
configurations run it as the command bench coil, with every coil of the
library in its cell list, and signoff judges its figures in the rows
coil_rdc and coil_cap at the typical corner. By hand it runs with the three
variables that signoff sets.

.. code-block:: sh

   SIGNOFF_NETLIST=cells.spice SIGNOFF_HEADER=header.spice SIGNOFF_DIR=out \
       PYTHONPATH=build/python python3 benches/coil.py sky130 [CELL ...] [--build FOLDER] [--rules FILE]

Without cells it measures every coil of ``gallery/KIT.tcl``. The records
and GDS come from ``build/KIT`` and the rule table from ``rules.json`` in
that folder, unless ``--build`` or ``--rules`` names others.

Resistance
~~~~~~~~~~

One ngspice run in batch measures every winding of every coil. The deck
includes the header and the netlist and gives each winding an instance of
its coil of its own. A current source drives 1 mA into the winding's first
port, a 0 V source holds its second port at ground, and the other ports are
tied to ground by 1e12 ohm. The resistance is the voltage at the first port
over 1 mA, and the current back through the 0 V source must be within 1 ppm
of 1 mA.

.. list-table::
   :header-rows: 1

   * - Mode
     - Windings measured
     - Remainder added at
   * - transformer
     - P1 to P2, S1 to S2
     - P1 and S1
   * - tcoil
     - A to CT, CT to B
     - A, B and CT

On SKY130 a resistor in series with each of these ports adds what the
netlist lacks, as described under Extraction of the plain metal. For each
winding of the record it is the centre line's squares on each layer at the
table's sheet resistance, less the squares of the record's marked resistors
of that winding, plus one landing wherever the chain changes layer. A
landing is coil.via_cut_mohm over the number of via cuts that the GDS holds
inside its pad. The T-coil's junction landing counts for A, which ends
there, and the tap's lead and landing for CT. The remainder of coil_1x1 is
2.2202 ohm for P and 2.2884 ohm for S, the hand calculation that
``tests/test_coil_bench.py`` holds and that passed in the CI run at commit
66e8d63. On SG13G2 nothing is added, because
the project's extraction carries each winding whole. The code shares
nothing with the model builder.

Capacitance
~~~~~~~~~~~

The bench reads the capacitors of each coil's subcircuit. A node belongs to
a winding when resistors under 1e12 ohm or inductor lines join it to that
winding's ports, and to the substrate when they join it to ground. The
inductor lines are the kit's inductor and inductor3 instances, whose first
two or three pins are joined and whose last pin is the substrate. A T-coil
is one winding of its three ports.

A resistor body of SKY130 is joined to nothing, and signoff ties it to
ground by 1e15 ohm. signoff names such a net after the lower left corner of
its first tile, in um with n for minus and _ for the point, and its plane
last, as net_20_n8_285_m5. The body of a marked side is a rectangle under
its marker, so the bench gives the node to the winding of the record's
resistor whose box has that lower left corner, within 1 nm, on the layer of
that plane. In every SKY130 gallery coil each body meets exactly one box,
and each box one body.

.. list-table::
   :header-rows: 1

   * - Figure
     - Capacitors counted
   * - substrate
     - Between a node of the coil, floating bodies included, and the
       substrate or ground
   * - between (transformer only)
     - Between a node of P and a node of S

A capacitor between two nodes of one winding counts for neither. In
coil_1x1 of SKY130 the netlist of ``signoff run signoff/domlay_sky130.toml -D
polarity=n`` at commit 66e8d63 holds 1.22 fF between the right sides of
rings 0 and 1, and no capacitor between the lower right diagonals beside
them (net_8_285_n22_m5 of P and net_9_78_n25_6_m5 of S), which run
parallel 1.6 um apart. That diagonal of P carries 1.59 fF to the substrate,
about its area and the whole fringe of both its edges at the table's
values, as if no ring lay beside it.

Output
~~~~~~

For each coil the bench prints one readable line per figure with the
netlist's value, the model's value and the error, then
``rdc_err_pct = N`` for each winding and ``cap_err_pct = N`` for each
capacitance, with N = 100 |model - netlist| / netlist. The model's values
come from ``python3 -m domlay_model build build/KIT/CELL.json
build/KIT/rules.json --json OUT.json``, its keys resistance_ohm and
magic_capacitance_f. The capacitance is thus the model's share that Magic
extracts, with Magic's conventions on 45-degree edges, so that the netlist's
Magic extraction is held to like (``doc/model.rst``). The deck, the ngspice
log and each model JSON stay in ``$SIGNOFF_DIR``.

The bench exits with 2 and the reason on stderr when a variable or file is
missing, the kit is unknown, the netlist lacks a listed coil or has a line
that is no resistor, capacitor or kit inductor, a capacitor line is
garbled, a winding's ports are apart or joined to another winding or to the
substrate, a node belongs to no winding or to two, the record is garbled,
ngspice fails, or the model builder fails or lacks a figure.

``tests/test_coil_bench.py`` holds the hand calculation of the remainder of
coil_1x1 and of the T-coil's tap, a made-up netlist of known R and C with
figures just past both limits, the resistance of an SG13G2 T-coil and
transformer against the sum of their netlist's resistors, the
transformer's capacitance against the sum of its capacitors, a rule table
with the winding layer's sidewall capacitance doubled, which must give a
cap_err_pct above 25 on SG13G2 coil_2x2, and each refusal above.

Gallery
-------

.. list-table:: SKY130 gallery coils, signed off in ``signoff/domlay_sky130.toml``
   :header-rows: 1

   * - Cell
     - Mode
     - N_P:N_S
     - W, S, D_in (um)
     - Outer size (um)
   * - coil_1x1
     - transformer
     - 1:1
     - 2.0, 1.6, 40
     - 51.2 by 58.22
   * - coil_2x2
     - transformer
     - 2:2
     - 2.0, 1.6, 60
     - 85.6 by 92.62
   * - coil_2x3
     - transformer
     - 2:3
     - 2.0, 1.6, 60
     - 92.8 by 106.84
   * - tcoil_2x2
     - tcoil
     - 2:2
     - 2.0, 1.6, 50
     - 75.6 by 86.22
   * - coil_1x2_w4p715
     - transformer
     - 1:2
     - 4.715, 4.935, 153.93
     - 201.96 by 233.53
   * - coil_4x5_w10p995
     - transformer
     - 4:5
     - 10.995, 6.11, 90.475
     - 386.15 by 445.19
   * - coil_3x4_w4p415
     - transformer
     - 3:4
     - 4.415, 3.78, 105.635
     - 212.81 by 240.87
   * - coil_1x2_w8p585
     - transformer
     - 1:2
     - 8.585, 7.42, 164.62
     - 245.81 by 297.83
   * - coil_2x3_w4p105
     - transformer
     - 2:3
     - 4.105, 5.855, 170.14
     - 258.03 by 289.0
   * - coil_1x2_w4p105
     - transformer
     - 1:2
     - 4.105, 3.0, 80
     - 116.63 by 141.89
   * - tcoil_2x2_w3p355
     - tcoil
     - 2:2
     - 3.355, 4.03, 90
     - 141.02 by 160.57

The outer size is the octagon's width across the flats by the height with
the leads, read from the GDS that ``make`` wrote at commit f61c9b8, for
tcoil_2x2, whose leads changed, at commit 9328298, and for tcoil_2x2_w3p355
at commit aa11bbd.
The SG13G2 sizes are from the same commit.

.. list-table:: SG13G2 gallery coils, in ``signoff/domlay_sg13g2.toml``
   :header-rows: 1

   * - Cell
     - Mode
     - N_P:N_S
     - W, S, D_in (um)
     - Outer size (um)
     - lvs
   * - tcoil_1x1
     - tcoil
     - 1:1
     - 2.0, 2.0, 25.78 (the least)
     - 37.78 by 49.68
     - passes
   * - tcoil_2x2
     - tcoil
     - 2:2
     - 2.0, 2.0, 40
     - 68.0 by 79.9
     - passes
   * - tcoil_3x3_w4
     - tcoil
     - 3:3
     - 4.0, 3.0, 80
     - 158.0 by 177.9
     - passes
   * - coil_2x2
     - transformer
     - 2:2
     - 2.0, 2.0, 40
     - 68.0 by 75.9
     - open under 'tool:'
   * - coil_2x3
     - transformer
     - 2:3
     - 2.0, 2.0, 40
     - 76.0 by 91.8
     - open under 'tool:'
   * - tcoil_2x2_w6
     - tcoil
     - 2:2
     - 6.0, 5.0, 100
     - 178.0 by 207.9
     - passes

drc and pex pass on all six. tcoil_2x2_w6 is wider than the 5 um of TM2.bR,
which the generator then holds with an S of at least 5 um, and the project's
wide-metal spacing check measures it under the marker. The six
transformers of SKY130 named by their width have an odd W in grid steps and
an odd total.
Their cut areas came out one step off their mirror image before the
landings were trimmed, as described under Grid and symmetry.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted in ``domlay/coil.tcl``
     - Caught by
   * - coil_asymmetric
     - One vertex of ring 1 moved by one grid step on the right half only
     - The coil symmetry check, run by ``make checks``
   * - shorted_turn
     - A metal5 bridge between rings 0 and 1 across the middle of their
       right sides, which carry markers
     - lvs
   * - shorted_turn_plain
     - A metal5 bridge between rings 0 and 1 across the middle of their
       upper right diagonal sides, which are plain metal
     - lvs
   * - ports_swapped
     - The texts of P1 and P2 exchanged in the layout of every transformer
     - lvs on SKY130, the port check on SG13G2
   * - shorted_turn_underpass
     - An underpass bridge under the middle of the right sides of rings 0
       and 1, with a via up to each ring
     - The coil connectivity check on SG13G2, where lvs passes it

On SKY130 the faults are entries of ``signoff/domlay_sky130.toml`` but
shorted_turn_underpass, and on SG13G2 coil_asymmetric, shorted_turn,
shorted_turn_underpass and ports_swapped are entries of
``signoff/domlay_sg13g2.toml``, caught by ``make checks KITS=sg13g2``. The
kit's deck makes no device for a transformer, so on SG13G2 ports_swapped is
the port check's to catch. There shorted_turn is planted a second time
as shorted_turn_nr_r, which lvs catches because the TopMetal2 bridge joins
two pieces of the winding and the deck's nr_r drops by one.
