Coil model builder
==================

The package ``domlay_model`` (``model/domlay_model``) models a coil of
``domlay::coil`` from its geometry record and the kit's rule table. It gives
the self-inductance of the two windings, Lp and Ls, their mutual inductance M
and coupling k = M / sqrt(Lp Ls), the T-network, the DC resistance between
the ports that each winding joins, the capacitance to the substrate and
between the windings with the share of it that Magic extracts, and the
self-resonant frequency of each winding. The
model that a simulation takes is exactly two inductors and one coupling. The
package needs numpy and the standard library only.

A separate module, ``neumann``, computes Lp, Ls and M again by numerical
integration, and the tests hold the two within 10 % on every gallery coil.

Operation
---------

``make`` exports each kit's rule table as ``build/KIT/rules.json`` and
copies the package into ``build/python``. A coil is then modelled with

.. code-block:: sh

   PYTHONPATH=build/python python3 -m domlay_model build build/KIT/CELL.json build/KIT/rules.json \
       [--json OUT.json] [--spice OUT.spice]

which prints a short report. ``--json`` writes every figure, and
``--spice`` the subcircuit CELL_model. A missing or garbled record or table,
a segment of zero length or width, a winding that does not run unbroken from
its first port to its second, and a landing without a via cut stop the
command with exit 2 and a message that names the fault.

.. list-table:: The subcircuit CELL_model
   :header-rows: 1

   * - Mode
     - Ports
     - Elements
   * - transformer
     - P1 P2 S1 S2
     - Lp from P1 to P2, Ls from S1 to S2, and Kps Lp Ls k
   * - tcoil
     - A B CT
     - Lp from A to CT, Ls from CT to B, and Kps Lp Ls k

.. list-table:: The JSON figures
   :header-rows: 1

   * - Key
     - Contents
   * - inductance_h
     - Lp, Ls, M and k
   * - t_network_h
     - L1, L2 and LM for a transformer, L1, L2 and centre for a T-coil
   * - end_to_end_h
     - For a T-coil, Lp + Ls + 2M, the inductance from A to B with the tap open
   * - resistance_ohm
     - P1-P2 and S1-S2, or A-CT and CT-B
   * - branch_resistance_ohm
     - Each winding's chain, for a T-coil A, B and the tap's lead CT
   * - capacitance_f
     - substrate, the whole coil to the substrate, and between, P to S
   * - magic_capacitance_f
     - The same figures with Magic's conventions on 45-degree edges, the
       share that Magic extracts
   * - remainder_capacitance_f
     - capacitance_f less magic_capacitance_f, the coupling that Magic
       leaves out or underrates (between) and the fringe that 45-degree
       edges shield (substrate, negative)
   * - winding_capacitance_f
     - Each winding's capacitance to the substrate and to the other winding
   * - self_resonance_hz
     - 1 / (2 pi sqrt(L C)) for each winding, with L its self-inductance
       and C its winding capacitance
   * - length_m
     - The centre-line length of each chain

Sign convention and paths
-------------------------

A winding's current runs from its first port to its second: P1 to P2, S1 to
S2, A to CT and CT to B. M is positive when the two currents produce flux in
the same sense, and the coupling Kps takes its sign, so that the dot of each
inductor is at its first node.

The transformer's two paths are the chains P and S of the record. In a
T-coil the halves A and B meet the tap's lead CT at the junction, so Lp is
the path from A through the junction and up the lead to the tap port, and
Ls the path down the lead and on through B. The lead and its via column lie
in both paths, once in each sense, and drop out of Lp + Ls + 2M, which is
therefore the inductance of A and B alone.

.. list-table:: T-network
   :header-rows: 1

   * - Mode
     - L1
     - L2
     - Third branch
   * - transformer, with the common terminal of section 2.2.3 of Monolithic
       Transformers for RF Electronics
     - Lp - M
     - Ls - M
     - LM = M
   * - tcoil, halves in series aiding
     - Lp + M
     - Ls + M
     - centre = -M

Inductance
----------

Every centre-line segment of the record is a straight bar of its width and
the thickness of its layer, at the height of the middle of that layer. The
inductance of a path is the sum over every pair of its bars (Greenhouse's
method). A bar's own inductance is the exact partial self-inductance of a
rectangular bar at uniform current, by the closed form of Hoer and Love's
Exact inductance equations for rectangular conductors, which holds at any
length. A bar that appears in both paths, as the tap's lead does, counts
with its own inductance.

Two parallel bars take the mutual inductance of two filaments at the
geometric mean distance of their rectangular sections, each with its own
width and thickness, at their centre offset across the bars and in height.
The distance is the exact closed form for two rectangles of Grover's
Inductance Calculations (the chapter on geometric mean distances), and holds
for sections side by side, stacked, diagonal, touching or overlapping. Two
pieces of one straight line take the section's own mean distance, and an
underpass below a winding bar takes its offset in height. Beyond 20 section
sizes the sum takes the expansion of the mean distance to second order, which
is within 1e-7 there, because the closed form loses digits to cancellation.

Bars at 45 and 135 degrees, and bars that cross on the two layers, take
Grover's closed form for two straight filaments in any position. Where two
such bars come within two section sizes of each other, as at every corner of
a winding, each is taken as 3 by 3 filaments at the Gauss-Legendre points of
its section. Perpendicular bars give zero.

.. list-table:: Pairs of bars against the Neumann check
   :header-rows: 1

   * - Case
     - Neumann
     - Sum before
     - Sum
   * - Two bars 100 um long, 2 by 3 um, side by side at a 4 um pitch
     - 58.597 pH
     - 59.455 pH (+1.46 %)
     - 58.545 pH (-0.09 %)
   * - The same, 1.26 um thick
     - 59.244 pH
     - 59.455 pH (+0.36 %)
     - 59.277 pH (+0.06 %)
   * - A 2 by 3 um bar 5.3 um above a 2 by 2 um bar, 100 um long
     - 53.796 pH
     - 53.890 pH (+0.17 %)
     - 53.795 pH (0.00 %)
   * - The corner of two 11.5 um bars of 2 by 3 um at 135 degrees
     - 1.108 pH
     - 1.194 pH (+7.75 %)
     - 1.108 pH (+0.03 %)
   * - A bar 3.76 um long, 2 by 3 um, its own inductance
     - 0.9222 pH
     - 1.0166 pH (+10.2 %)
     - 0.9170 pH (-0.56 %)

The sum before is ``greenhouse.inductance`` at commit 93734f8, with Greenhouse's
distance of two thin strips, Grover's long-bar formula
L = (mu0 l / 2 pi) [ln(2l / (w + t)) + 0.50049 + (w + t) / 3l] for a bar's
own inductance and single filaments at every corner. The sum and the check
are ``greenhouse.inductance`` and ``neumann.mutual`` at commit 6c14b89. The
exact inductance of the 3.76 um bar, the integral over its section, is
0.9170 pH, so there the check is 0.57 % high.

Against commit 93734f8 these changes lower Lp by 0.35 to 1.56 % and Ls by
0.31 to 1.39 % on SKY130, and move M by -0.53 to +0.04 %. On SG13G2, with
its 3 um TopMetal2, they lower Lp by 0.98 to 4.11 %, Ls by 0.86 to 3.44 %
and M by 0.21 to 2.63 %, most on tcoil_1x1. The figures compare
``builder.build`` on every gallery coil at the two commits.

Where a path changes layer, its current passes through the via cuts of the
landing there. Each change is a via column in the path, a vertical bar from
the middle of the layer that the path leaves to the middle of the layer it
enters, up or down as the path runs. It stands at the centre of the
landing's cut area and takes that area as its section, because the cuts
carry the current between the layers and the pad beyond them carries none.
At the T-coil's junction the column belongs to A, as its landing does for
the resistance. A column is perpendicular to every planar bar and has no
mutual inductance with them.

.. list-table:: Via columns of the gallery
   :header-rows: 1

   * - Kit
     - Height
     - Section
   * - SKY130
     - 1.56 um, metal4 to metal5
     - 1.18 to 10.76 um a side
   * - SG13G2
     - 5.30 um, TopMetal1 to TopMetal2
     - 1.9 to 6.0 um a side

A column's own inductance is the exact self-inductance of a bar, as for a
planar bar. Grover's long-bar formula would not do, because a column is
about as tall as it is wide, or shorter. Two columns take two filaments at
the geometric mean distance of their sections, by the same closed form as
parallel planar bars. A column that both paths pass, as the T-coil's tap
landing is, counts with its own inductance, negative in M because the paths
pass it in opposite senses.

.. list-table:: A column's own inductance
   :header-rows: 1

   * - Landing
     - Integral over the section
     - Model
     - Model before
     - Grover's bar formula
   * - tcoil_1x1 of SG13G2, 2.0 by 1.9 um, 5.3 um tall
     - 1.7795 pH
     - 1.7795 pH
     - 1.755 pH (-1.4 %)
     - 1.850 pH (+4.0 %)
   * - coil_4x5_w10p995 of SKY130, 10.75 by 10.755 um, 1.5575 um tall
     - 0.0613 pH
     - 0.0613 pH
     - 0.0500 pH (-18 %)
     - 0.988 pH (16 times)

The integral is the quadrature of ``tests/test_neumann.py`` at commit
d169944. The model's figure is that of ``greenhouse.inductance`` at commit
6c14b89, within 1e-8 of the integral, and the model before took two
filaments at the section's mean distance of 0.2235 (w + t), at commit
d169944. Grover's bar formula is worked by hand.

On SKY130 the columns add at most 0.5 % to Lp and Ls and move M by at most
0.11 %. On SG13G2 they add 0.5 to 2.5 % to Lp and Ls of the larger coils,
and move M by less than 0.6 %. On tcoil_1x1 they add 7.7 % to Lp and 7.4 %
to Ls, and take M from 28.62 to 26.81 pH, mostly by the tap column's own
1.76 pH. These figures compare the inductance_h figures that
``python3 -m domlay_model build ... --json`` writes for every gallery coil
at commit e27ac89, before the columns, with the same at commit d169944. ``tests/test_coil_model.py`` holds a column
against the integral over its section, two parallel columns against a hand
calculation, the sign of a shared column, and the columns that tcoil_1x1's
paths pass.

Resistance
----------

A chain's resistance is the sum of length over width times the sheet
resistance of each segment's layer (coil.winding_sheet_mohm and
coil.underpass_sheet_mohm), plus one landing wherever it changes layer. A
landing is coil.via_cut_mohm over the number of cuts in its cut area, which
the builder counts as Magic's squares-grid rule places them, with the
table's border, cut size and space. At the T-coil's junction the landing
counts for A, which ends there. The cut count equals the drawn count on every
landing of the gallery (``tests/test_coil_model.py``).

Capacitance
-----------

Each bar has its area capacitance and the fringe capacitance of its two long
edges to the substrate, at the values of its layer in the rule table. Where
a bar of the same layer runs parallel beside an edge within
coil.sidewall_halo_um, the nearest such bar over each part of the edge
shields its fringe. The edge then keeps (2 / pi) atan(0.02 C_a g) of its
fringe, with C_a the area capacitance in aF/um2 and g the gap in um, which
is how Magic's extractor spreads fringe capacitance.

Two facing edges of the two windings couple by a two-dimensional field solve
of their cross-section (``domlay_model.section``). The two bars, each of its
own width and of the layer's thickness, stand at the layer's bottom over a
ground plane at the substrate, in a uniform dielectric whose permittivity
gives the layer's area capacitance at that height (3.834 for metal5 and
4.101 for TopMetal2). Uniform charge on 16 panels a side, graded towards the
corners, with an image below the ground, gives the coupling per um of run.
Magic's sidewall rule, the sidewall value over the gap plus the offset, is
kept for Magic's share below. On SKY130 the two agree within about 15 %, but
on SG13G2's 3 um TopMetal2 the rule gives 58.4 aF/um at a 2 um gap where the
facing walls alone, as a parallel plate, give 54.4 aF/um and the solve gives
97.0 aF/um. With the rule the whole model read 44 % below FastCap2 between
the windings of SG13G2's coil_2x2 (Field solver check).

.. list-table:: Coupling of two 2 um lines per um of run (``tests/test_section.py``)
   :header-rows: 1

   * - Layer, gap
     - Sidewall rule (aF/um)
     - Cross-section solve (aF/um)
   * - metal5, 1.6 um
     - 73.8
     - 62.9
   * - metal5, 7.4 um
     - 19.6
     - 16.8
   * - TopMetal2, 2 um
     - 58.4
     - 97.0
   * - TopMetal2, 7.4 um
     - 24.5
     - 34.4

The solve gives 3.84 fF for the 60 um metal5 pair of the design at a
permittivity of 3.9, 1 % above the 3.8 fF of FastCap2, and approaches the
conformal map of two thin strips as the ground recedes.

Where the winding layer of one winding crosses the underpass of the other,
the overlap W1 W2 / sin(angle) takes the crossing value instead of the area
capacitance. Each of the two edges of either bar also reaches the other bar
beyond it, over the other bar's width along the edge (W / sin(angle)), by
coil.winding_fringe_underpass_af_um from a winding edge and
coil.underpass_fringe_winding_af_um from an underpass edge. That fringe
spreads as (2 / pi) atan(0.02 C_x d), with C_x the crossing value and d the
distance that the other bar reaches beyond the edge, up to the halo or to
the nearest bar beside the edge on its own layer. A winding edge loses
(2 / pi) atan(0.02 C_a d) of its fringe to the substrate over that length.
These are Magic's sideoverlap rules. The fringe of the chains' end faces at
the ports, 0.16 to 1.5 % of the capacitance to the substrate of a gallery
coil, and the area of the landings' pads beyond the bars, 0.27 to 0.63 %,
are left out. Both shares were computed from the gallery records and the
table's values on the code of commit cc5ec94, with a script outside the
project.

Magic's share
~~~~~~~~~~~~~

Magic's extraction skips every edge that is neither horizontal nor vertical
when it looks for coupling and shielding. The model therefore reports a
second set of figures, magic_capacitance_f, in which a 45-degree bar has its
area and the whole fringe of both edges to the substrate, couples to no
bar beside it, shields none, and sends no fringe to the other layer. Facing
Manhattan edges of the two windings couple there by Magic's sidewall rule.
The rest, remainder_capacitance_f, is the coupling on 45-degree edges that
Magic leaves out, the fringe to the substrate that those edges shield, and
the difference between the cross-section solve and the sidewall rule on
Manhattan edges. capacitance_f is the whole model, and the self-resonance
takes it. The coil bench compares magic_capacitance_f with the extraction.

.. list-table:: Small structures extracted by Magic against the model (``tests/test_coil_model.py``, passed in the CI run at commit 467e831)
   :header-rows: 1

   * - Case
     - Figure compared
     - Agreement
   * - Two parallel lines 100 um long, 2 um wide and 1.6 um apart
     - Magic's share, with Magic's fringe of the four end faces added
     - Within 0.2 %
   * - The same lines at 45 degrees, 1.598 um apart
     - Magic's share, with the end faces added
     - Within 0.2 %, and no capacitance between them in either
   * - Two lines 2 um wide and 1.6 um apart that turn by 45 degrees
       together, with mitred corners
     - Magic's share, with the end faces added
     - Within 0.2 % between them and 0.3 % to the substrate
   * - A winding-layer line over an underpass line of the other winding at
       a right angle, 60 um long and 2 um wide
     - Magic's share, equal to the whole model, with the end faces added
     - Within 0.2 %
   * - The same crossing at 45 degrees
     - Magic's share between the windings
     - Not met, Magic gives 3.8 times the overlap (see below)

At a corner the edge on the outside of the turn runs past the centre
line's corner by (W / 2) tan(turn / 2), and the edge on the inside stops as
far short of it, so a facing pair of edges couples over the overlap of the
drawn edges, as Magic couples it. The diagonal lines and the crossing are
also computed by hand in that file. On the diagonal lines the two shares
differ by exactly the pair's sidewall coupling and the shielding of its two
facing edges.

Neumann check
-------------

``domlay_model.neumann`` shares no code with the sum above. It finds the
via columns of each path with its own code, by the definition of the
Inductance section, and takes a column as a vertical bar with its width
along x and its thickness along y. A change of layer outside every landing,
or inside two, stops it. It splits each bar into a grid of filaments across
its width and thickness and integrates the Neumann double line integral over every pair of filaments by composite
Gauss-Legendre quadrature, with panels graded towards the point where two
filaments come closest. Where a bar meets itself the two grids differ by one
row and one column, so that no two filaments coincide. Bars within two
cross-section sizes of each other take 8 filaments, within eight sizes 4,
and farther bars one. On a bar of 100 by 2 by 3 um it is 0.22 % above the
exact value, and on two filaments at 45 degrees 0.33 % below Grover's
formula, computed at commit 66e8d63 on the cases of
``tests/test_neumann.py``, which hold them within 1 %. On the two columns
of the table above it is 0.47 % and 1.06 % above the integral over the
section, at commit d169944.

``tests/test_coil_agreement.py`` requires the two within 10 % on Lp, Ls and
M, with the same sign of M, on every gallery coil of both kits, and on the
T-coil's inductance from A to B with the tap open. The table below gives the
figures. Lp, Ls and k by Neumann stand beside the model's. With the exact
sections of commit 6c14b89 the sum lies 0.07 to 0.32 % below the check on
every figure, and differs most on SG13G2's tcoil_1x1, by -0.28 % on Lp,
-0.29 % on Ls and -0.32 % on M. At commit 93734f8, with Greenhouse's strip
distance, Grover's long-bar formula and single filaments at the corners, it
was up to 4.0 % above on Lp, 3.3 % on Ls and 2.4 % on M, all on that coil.

On the largest gallery coil, coil_4x5_w10p995 of SKY130 with 138 bars and
18 via columns, the three calls of ``greenhouse.inductance`` for Lp, Ls and M
on the paths of ``builder.paths`` took 0.062 to 0.074 s of processor time and
``neumann.coil`` 25.1 to 26.4 s, a ratio of 340 to 420, in three runs in one
process at commit b5e3f93 on one core with OPENBLAS_NUM_THREADS=1. The first
run's sum is the slowest, because it includes numpy's first calls. The three
calls took 0.088 to 0.099 s in three runs on one core at commit 6c14b89,
whose sum is the same code, so the two ranges show how far the time varies
between runs. At commit 93734f8 they took 0.022 to 0.025 s, and most of the
increase since is the 3 by 3 filaments of the angled bars near each other.
At commit 66e8d63, before the via columns, the sum took 0.015 to 0.022 s and
the Neumann check 15.8 to 16.5 s in three runs on one core with
OPENBLAS_NUM_THREADS=1.

Comparison with the extraction
------------------------------

The coil bench (``benches/coil.py``, described in the coil page) compares the
model's resistance and Magic's share of its capacitance with the netlist
that signoff simulates: signoff's own extraction on SKY130, and the
project's own extraction of ``domlay/coil_extract.py`` on SG13G2. Both are
Magic's. The rows coil_rdc (10 %) and coil_cap (25 %) hold the worst error
of every figure of every gallery coil.

.. list-table:: Worst errors from ``signoff run signoff/domlay_KIT.toml -D polarity=n --only pex,spec`` at commits 40d0d7a and b5e3f93, which gave the same figures
   :header-rows: 1

   * - Kit
     - Resistance
     - Capacitance to the substrate
     - Capacitance between the windings
   * - SKY130
     - 1.50 % (coil_1x2_w8p585)
     - 3.29 % (coil_1x1)
     - 35.0 % (coil_4x5_w10p995)
   * - SG13G2
     - 0.83 % (tcoil_2x2_w6)
     - 3.60 % (coil_2x2)
     - 9.65 % (coil_2x3)

coil_rdc is met on both kits. On SKY130 about 60 % of each winding's
resistance in that comparison is the remainder that the bench adds at the
table's sheet resistance, so the row holds the model to the kit's metal
resistor models only on the marked sides.

coil_cap is met on SG13G2 and not on SKY130, where every coil but
coil_4x5_w10p995 meets it, the next worst being coil_3x4_w4p415 at 14.0 %
between the windings. The model's Magic share of the capacitance to the
substrate lies 0.7 to 3.6 % below the extraction on every coil, which is
about the fringe of the end faces and the area of the landings' pads that
the model leaves out.

The rest of coil_4x5_w10p995 is Magic's treatment of the four 45-degree
crossings of 11 um lines in its windows. Magic stores a 45-degree line as
triangles, and takes the overlap of two tiles on the two layers as the
overlap of their bounding rectangles, even where a tile is a triangle
(``test_diagonal_crossing_against_magic``, a listed miss in
``tests/misses``, gives 3.8 times the true overlap on one crossing of 2 um
lines). On coil_4x5_w10p995, Magic's tiles of the two windings, saved from
Magic after reading the coil's two metal layers and via from its GDS,
overlap by 1863 um2 of tile rectangles where the metal overlaps by 967 um2.
The difference, 61.2 fF at 68.33 aF/um2, is most of the 68.9 fF by which
the model's Magic share lies below the netlist's 197.0 fF. That sum over
tiles was made with a script outside the project on the code of commit
40d0d7a. The remaining 7.7 fF was not traced further. The tiles that Magic
makes of a 45-degree line depend on the whole polygon, with its stubs,
pads and neighbours, so the model does not copy them, and the row stays
open in ``signoff/pending``.

.. list-table:: coil_cap attempts on SKY130 and SG13G2
   :header-rows: 1

   * - Run
     - Worst substrate error
     - Worst between error
   * - The whole model, ``signoff run ... -D polarity=n`` at commit 66e8d63
     - 37.8 % SKY130, 40.7 % SG13G2
     - 92.0 % SKY130, 101 % SG13G2
   * - Magic's share, in which a 45-degree bar neither couples nor shields,
       by the bench on the netlists of ``signoff run ... -D polarity=n
       --only pex,spec`` at commit e27ac89 (the copy of the model of issue 6
       gave the same)
     - 0.94 % SKY130 (coil_1x1), 1.24 % SG13G2 (tcoil_2x2_w6)
     - 39.6 % SKY130 (coil_4x5_w10p995), 16.1 % SG13G2 (coil_2x3)
   * - With the fringe between the layers at a crossing, commit cc5ec94,
       by the bench on the same netlists
     - 1.02 % SKY130 (coil_1x2_w8p585), 1.29 % SG13G2 (tcoil_2x2_w6)
     - 36.9 % SKY130 (coil_4x5_w10p995), 14.7 % SG13G2 (coil_2x2)
   * - With the facing edges at their drawn length at the mitred corners,
       ``signoff run ... -D polarity=n --only pex,spec`` at commit 40d0d7a
     - 3.29 % SKY130 (coil_1x1), 3.60 % SG13G2 (coil_2x2)
     - 35.0 % SKY130 (coil_4x5_w10p995), 9.65 % SG13G2 (coil_2x3)

The last step lowers the substrate figures by about 2 %, because the
model's centre-line lengths had made up for the end faces and pads that it
leaves out. On the winding layer alone, extracted by Magic without the
underpass with the same script outside the project, the model's Magic share
between the windings went from 5.4 % to 1.9 % below Magic's on SKY130
coil_2x3, and from 7.5 % to 0.9 % below on coil_4x5_w10p995.

Field solver check
------------------

``checks/coil_fastcap.py`` holds the model's capacitance to a field
solver, FastCap2 (the ``fastcap2`` package, a Python port of the
multipole-accelerated solver), within the 25 % of the coil_cap row. It
builds the drawn metal of each coil from its geometry record, solves the
capacitance matrix of its nets over the substrate, and compares it with
the model builder's JSON output, which it reads at run time.

.. code-block:: sh

   PYTHONPATH=build/python python3 checks/coil_fastcap.py build/KIT/rules.json \
       build/KIT/CELL.json MODEL.json [build/KIT/CELL2.json MODEL2.json ...] [--half-panels]

MODEL.json is the output of ``python3 -m domlay_model build ... --json`` for
the record before it. The check prints each figure with the model's value,
FastCap2's and the error (model - FastCap2) / FastCap2, and names the worst
figure of all the coils given. It exits with 0 when every figure is within
25 %, with 1 when any is past it, and with 2 when it can't run. A missing or
garbled rule table, record or model output, a model output of another cell,
an error of the solver, a solver message of non-convergence, and a matrix
whose two entries between a pair of nets differ by more than 1 % all stop
it with 2.

``make checks`` runs it on coil_1x1 and tcoil_2x2 of SKY130 and on coil_2x2
and tcoil_1x1 of SG13G2, the smallest transformer and T-coil of each kit.
``make fastcap`` runs it on every gallery coil of both kits. Both write the
model's output to ``build/KIT/fastcap/CELL.json`` first.

Conductors and figures
~~~~~~~~~~~~~~~~~~~~~~

Each net's metal is the record's centre-line segments drawn as mitred
paths of their width, as the record test renders them, with every
landing's pad on both layers. A T-coil's tap lead is part of its net. The
metal of each layer is merged and extruded between the bottom and top of
the layer, from the middle height and thickness of the rule table
(coil.winding_height_um, coil.winding_thickness_um and the two underpass
keys). The via cuts are left out. The pads above and below a cut are one
net, so the gap between them holds almost no field, and in a trial on
coil_1x1 of SKY130 before the check was committed the cut boxes, drawn as
solid vias, slowed the solve about forty times.

A transformer has two nets, P and S. A T-coil's halves are joined at the
junction, so the whole T-coil is one conductor. The model's winding
figures of a T-coil, A and B, each hold the capacitance between the halves,
which has no counterpart when the halves are one conductor, so only the
whole T-coil's capacitance to the substrate is compared. The capacitance
between the windings is held on the transformers, where the model computes
it by the same code. With C the capacitance matrix of the nets over the
grounded substrate, the figures are these.

.. list-table::
   :header-rows: 1

   * - Mode
     - Figure
     - Model, from the JSON output
     - FastCap2
   * - transformer
     - P to substrate
     - winding_capacitance_f P minus capacitance_f between
     - C_PP + C_PS
   * - transformer
     - S to substrate
     - winding_capacitance_f S minus capacitance_f between
     - C_SS + C_SP
   * - transformer
     - P to S
     - capacitance_f between
     - -(C_PS + C_SP) / 2
   * - tcoil
     - coil to substrate
     - capacitance_f substrate, the sum of A, B and the tap lead
     - C of the one net

Ground and permittivity
~~~~~~~~~~~~~~~~~~~~~~~

The substrate is a perfect conductor in the plane z = 0, from which the
table's heights are measured. It is modelled by images. Each net is added a
second time, mirrored in that plane, as a conductor of its own, and the
images are left out of FastCap2's solve list, so there is one solve a net.
An image stands at the opposite potential of its net, so the matrix over
the ground plane is C_ab = M_ab - M_a'b, with M the solver's matrix and a'
the image of net a. This is exact for a uniform dielectric and needs no
finite plate.

The dielectric is one uniform oxide. Its relative permittivity is the
winding layer's area capacitance in the rule table times the height of that
layer's bottom, over the permittivity of free space, computed at run time.
The table takes its values from the extract section of each kit's Magic
technology file.

.. list-table::
   :header-rows: 1

   * - Kit
     - Area capacitance (aF/um2)
     - Height of the bottom (um)
     - Relative permittivity
   * - SKY130, metal5
     - 6.32
     - 5.371
     - 3.834
   * - SG13G2, TopMetal2
     - 3.233
     - 11.23
     - 4.100

The underpass layers give 3.824 and 4.102 by the same rule, and the crossing
values 3.897 and 4.100 over the gap between the layers. The nitride and
passivation layers of the real stacks are left out.

Panels and solver
~~~~~~~~~~~~~~~~~

Each top and bottom face is cut into trapezoids with horizontal parallel
sides. A trapezoid's narrower side is divided into seven strips, graded
towards both edges as (1 - cos(pi k / 7)) / 2, and its longer side into
panels no longer than three sevenths of the narrower side. Each wall is
divided into four rows graded the same way. Along the wall the panels are
shortest at both ends of each edge, three quarters of the layer's
thickness long, and double in length towards the middle up to three
sevenths of the layer's narrowest line, the length of the panels on that
line's faces. The narrowest line is the least width_nm of the record's
segments on the layer. The panel count of a coil therefore grows with the
length of its lines over their width, and not with their length over the
layer's thickness.

A coil that the rule cuts into more than 60000 panels stops the check with
2 and the message that it has more panels than the check solves, before
FastCap2 starts. ``--half-panels`` allows four times as many. The largest coil of
the galleries has 45382.

FastCap2 runs with expansion order 4 and an iteration tolerance of 1e-3,
ten times tighter than its default. In trials before the check was
committed, at an earlier rule of three uniform strips, expansion order 2
left the matrix of coil_4x5_w10p995 of SKY130 6 % asymmetric and put the
capacitance between the windings of coil_1x2_w8p585 17 % above order 6,
while order 4 was within 0.3 % of order 6. The partitioning depth is the
least at which the panels and their images average at most four to a cube
of one plane of the finest level, and at least 6. FastCap2's own choice
was two to seven times slower on the four coils of ``make checks``, and
shallower depths slower still.

The earlier rule of six strips across a face, with wall panels no longer
than three quarters of the thickness, cut coil_4x5_w10p995 of SKY130 into
89612 panels, and its solve had not ended after 50 minutes. The trials in
the table solved that coil alone with the present wall rule, applied to
commit 4e1e63d, and those that had not ended were stopped by hand. Their
cause was not found, so a change of the strip count needs the whole of
``make fastcap`` run again.

.. list-table::
   :header-rows: 1

   * - Strips across a face
     - Rows up a wall
     - Other change
     - Panels
     - Outcome
   * - 6
     - 4
     - none
     - 39100
     - not ended after 13 min
   * - 6
     - 4
     - depth 6, depth 7 or FastCap2's own
     - 39100
     - not ended after 1.6 to 2.5 min
   * - 6
     - 4
     - panels twice as long along a face
     -
     - not ended after 3.7 min
   * - 5
     - 4
     - none
     -
     - not ended after 1.6 min
   * - 4
     - 2
     - none
     -
     - not ended after 2.5 min
   * - 3
     - 2
     - none
     - 11222
     - 28.3 s
   * - 7
     - 4
     - none
     - 45026
     - 62.1 s

On a plate 10 um wide and 1 um thick, 1 um over the ground plane in a
permittivity of 1, solved at 40 and 80 um long so that the ends cancel,
the check gives 121.3 aF/um at commit 73aae15. That is 4.2 % below
Sakurai and Tamaru's formula (Simple formulas for two- and three-dimensional
capacitances, 126.6 aF/um) and 4.8 % above Yuan and Trick's (A simple
formula for the estimation of the capacitance of two-dimensional
interconnects in VLSI circuits, 115.7 aF/um).
``test_wide_plate_against_the_formulas`` holds it within 6 % of each.

Mesh check and times
~~~~~~~~~~~~~~~~~~~~

The option ``--half-panels`` solves with panels half as large each way,
fourteen strips across a face and eight rows up a wall, with wall panels
half as long. Three coils of SKY130 were solved again with it at commit
73aae15, the smallest, coil_1x2_w8p585, whose capacitance between the
windings moved most when the panels were halved under the earlier rules,
and coil_4x5_w10p995, the largest. They are compared with the runs of the
results below.

.. list-table::
   :header-rows: 1

   * - Coil
     - Figure
     - FastCap2 (fF)
     - With half panels (fF)
     - Moved (%)
   * - coil_1x1 of SKY130
     - P to substrate
     - 8.116
     - 8.120
     - +0.05
   * -
     - S to substrate
     - 10.069
     - 10.078
     - +0.09
   * -
     - P to S
     - 10.201
     - 10.255
     - +0.53
   * - coil_1x2_w8p585 of SKY130
     - P to substrate
     - 77.091
     - 77.154
     - +0.08
   * -
     - S to substrate
     - 165.844
     - 166.163
     - +0.19
   * -
     - P to S
     - 44.639
     - 44.817
     - +0.40
   * - coil_4x5_w10p995 of SKY130
     - P to substrate
     - 352.831
     - 353.228
     - +0.11
   * -
     - S to substrate
     - 467.656
     - 468.247
     - +0.13
   * -
     - P to S
     - 259.375
     - 266.556
     - +2.77

coil_1x1 took 6.7 s with 8472 panels and 38.9 s with 33412,
coil_1x2_w8p585 14.0 s with 15144 panels and 98.4 s with 55744, and
coil_4x5_w10p995 62.0 s with 45026 panels and 336.4 s with 164880, for
which the process peaked at 9.8 GB of resident memory.

Under the earlier rule of six strips and short wall panels, at commit
251ef0a, coil_1x1 gave 8.116, 10.068 and 10.193 fF and coil_1x2_w8p585
77.273, 166.394 and 44.044 fF. The present rule moved the capacitance
between the windings of coil_1x2_w8p585 up by 1.4 %, towards the figure
with half panels, and no other figure of the two by more than 0.4 %. The
capacitance between the windings still grows a little as the panels
shrink, most on the largest coil, so the check's figure there is up to
about 3 % low.

The four solves of ``make checks`` took 34.4 s of processor time, 0.57
core-minutes, at commit 73aae15. They were run as the two commands that
``make checks`` runs after its model runs, under ``taskset -c 1`` with
OPENBLAS_NUM_THREADS=1. ``make checks`` as a whole was not run at that
commit. At commit 251ef0a the same four solves took 35.8 s.

Results
~~~~~~~

The tables give the gallery coils from ``taskset -c 1 make -s fastcap`` at
commit 73aae15, which holds main at commit 467e831, with
OPENBLAS_NUM_THREADS=1 on a machine shared with other work. The solve
times are processor time. The run took 6 min 4 s, with 356.4 s of user and
7.3 s of system processor time, and exited with 0. Its largest process
peaked at 2.79 GB of resident memory. Its largest solves were
coil_3x4_w4p415 with 45382 panels in 63.8 s and coil_4x5_w10p995 with
45026 panels in 62.0 s.

SKY130
^^^^^^

.. list-table::
   :header-rows: 1

   * - Cell
     - Figure
     - Model (fF)
     - FastCap2 (fF)
     - Error (%)
     - Panels
     - Solve (s)
   * - coil_1x1
     - P to substrate
     - 8.297
     - 8.116
     - +2.2
     - 8472
     - 6.7
   * -
     - S to substrate
     - 9.976
     - 10.069
     - -0.9
     -
     -
   * -
     - P to S
     - 9.635
     - 10.201
     - -5.6
     -
     -
   * - coil_2x2
     - P to substrate
     - 19.051
     - 18.880
     - +0.9
     - 24408
     - 18.1
   * -
     - S to substrate
     - 22.893
     - 22.679
     - +0.9
     -
     -
   * -
     - P to S
     - 45.273
     - 44.709
     - +1.3
     -
     -
   * - coil_2x3
     - P to substrate
     - 15.237
     - 16.358
     - -6.8
     - 31600
     - 24.7
   * -
     - S to substrate
     - 38.000
     - 34.121
     - +11.4
     -
     -
   * -
     - P to S
     - 61.564
     - 61.912
     - -0.6
     -
     -
   * - tcoil_2x2
     - coil to substrate
     - 38.348
     - 36.393
     - +5.4
     - 22080
     - 10.9
   * - coil_1x2_w4p715
     - P to substrate
     - 39.233
     - 43.306
     - -9.4
     - 20132
     - 14.8
   * -
     - S to substrate
     - 103.117
     - 102.075
     - +1.0
     -
     -
   * -
     - P to S
     - 37.661
     - 39.161
     - -3.8
     -
     -
   * - coil_4x5_w10p995
     - P to substrate
     - 356.014
     - 352.831
     - +0.9
     - 45026
     - 62.0
   * -
     - S to substrate
     - 473.880
     - 467.656
     - +1.3
     -
     -
   * -
     - P to S
     - 259.126
     - 259.375
     - -0.1
     -
     -
   * - coil_3x4_w4p415
     - P to substrate
     - 90.759
     - 91.933
     - -1.3
     - 45382
     - 63.8
   * -
     - S to substrate
     - 146.804
     - 141.451
     - +3.8
     -
     -
   * -
     - P to S
     - 122.769
     - 125.290
     - -2.0
     -
     -
   * - coil_1x2_w8p585
     - P to substrate
     - 71.951
     - 77.091
     - -6.7
     - 15144
     - 14.0
   * -
     - S to substrate
     - 163.048
     - 165.844
     - -1.7
     -
     -
   * -
     - P to S
     - 42.569
     - 44.639
     - -4.6
     -
     -
   * - coil_2x3_w4p105
     - P to substrate
     - 90.728
     - 94.812
     - -4.3
     - 43664
     - 41.3
   * -
     - S to substrate
     - 164.877
     - 161.669
     - +2.0
     -
     -
   * -
     - P to S
     - 74.069
     - 76.756
     - -3.5
     -
     -
   * - coil_1x2_w4p105
     - P to substrate
     - 18.573
     - 20.415
     - -9.0
     - 14002
     - 11.8
   * -
     - S to substrate
     - 52.600
     - 50.382
     - +4.4
     -
     -
   * -
     - P to S
     - 29.569
     - 31.340
     - -5.7
     -
     -
   * - tcoil_2x2_w3p355
     - coil to substrate
     - 101.311
     - 99.203
     - +2.1
     - 25228
     - 14.1

SG13G2
^^^^^^

.. list-table::
   :header-rows: 1

   * - Cell
     - Figure
     - Model (fF)
     - FastCap2 (fF)
     - Error (%)
     - Panels
     - Solve (s)
   * - tcoil_1x1
     - coil to substrate
     - 11.205
     - 12.086
     - -7.3
     - 5752
     - 2.3
   * - tcoil_2x2
     - coil to substrate
     - 24.177
     - 25.856
     - -6.5
     - 15610
     - 8.8
   * - tcoil_3x3_w4
     - coil to substrate
     - 87.302
     - 94.564
     - -7.7
     - 29620
     - 19.0
   * - coil_2x2
     - P to substrate
     - 9.626
     - 10.396
     - -7.4
     - 15280
     - 13.3
   * -
     - S to substrate
     - 12.973
     - 15.065
     - -13.9
     -
     -
   * -
     - P to S
     - 49.217
     - 50.832
     - -3.2
     -
     -
   * - coil_2x3
     - P to substrate
     - 8.632
     - 9.587
     - -10.0
     - 20040
     - 17.9
   * -
     - S to substrate
     - 21.722
     - 21.562
     - +0.7
     -
     -
   * -
     - P to S
     - 65.942
     - 69.165
     - -4.7
     -
     -
   * - tcoil_2x2_w6
     - coil to substrate
     - 99.761
     - 111.688
     - -10.7
     - 18262
     - 11.2

Every figure of both kits is within the row. The worst is the capacitance
of coil_2x2 of SG13G2 from S to the substrate, 13.9 % low, and the worst
of SKY130 is that of coil_2x3 from S to the substrate, 11.4 % high. The
capacitance between the windings is within 5.7 % on every transformer.

Gallery figures
---------------

The tables are printed by ``PYTHONPATH=build/python python3
doc/model_table.py KIT`` after ``make -s all`` at commit c90d864. R is given
for P1 to P2 and S1 to S2, or A to CT and CT to B, C and the self-resonance
for each winding. C is the whole model's capacitance of the winding, which
the self-resonance takes.

SKY130
~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Lp (nH)
     - Ls (nH)
     - k
     - Lp, Ls, k by Neumann
     - R (ohm)
     - C (fF)
     - Self-resonance (GHz)
   * - coil_1x1
     - 0.099
     - 0.114
     - 0.525
     - 0.099, 0.114, 0.525
     - 3.15, 3.28
     - 17.9, 19.6
     - 119.7, 106.4
   * - coil_1x2_w4p105
     - 0.246
     - 0.666
     - 0.597
     - 0.247, 0.668, 0.597
     - 2.81, 5.78
     - 48.1, 82.2
     - 46.3, 21.5
   * - coil_1x2_w4p715
     - 0.495
     - 1.378
     - 0.614
     - 0.496, 1.380, 0.613
     - 4.07, 8.22
     - 76.9, 140.8
     - 25.8, 11.4
   * - coil_1x2_w8p585
     - 0.532
     - 1.408
     - 0.561
     - 0.533, 1.410, 0.561
     - 2.65, 5.32
     - 114.5, 205.6
     - 20.4, 9.4
   * - coil_2x2
     - 0.511
     - 0.572
     - 0.734
     - 0.512, 0.573, 0.734
     - 8.75, 9.22
     - 64.3, 68.2
     - 27.8, 25.5
   * - coil_2x3
     - 0.573
     - 1.069
     - 0.775
     - 0.574, 1.070, 0.775
     - 9.40, 13.96
     - 76.8, 99.6
     - 24.0, 15.4
   * - coil_2x3_w4p105
     - 1.762
     - 3.230
     - 0.720
     - 1.765, 3.234, 0.719
     - 11.25, 16.95
     - 164.8, 238.9
     - 9.3, 5.7
   * - coil_3x4_w4p415
     - 2.217
     - 3.381
     - 0.783
     - 2.220, 3.385, 0.783
     - 12.08, 16.24
     - 213.5, 269.6
     - 7.3, 5.3
   * - coil_4x5_w10p995
     - 4.298
     - 5.835
     - 0.777
     - 4.305, 5.844, 0.777
     - 9.51, 11.94
     - 615.1, 733.0
     - 3.1, 2.4
   * - tcoil_2x2
     - 0.417
     - 0.485
     - 0.710
     - 0.418, 0.486, 0.710
     - 8.26, 8.90
     - 56.1, 60.4
     - 32.9, 29.4
   * - tcoil_2x2_w3p355
     - 0.787
     - 0.926
     - 0.650
     - 0.788, 0.928, 0.650
     - 7.80, 8.59
     - 86.0, 95.3
     - 19.4, 16.9

coil_1x1: model 0.091 s, Neumann 4.3 s of processor time
coil_1x2_w4p105: model 0.057 s, Neumann 6.8 s of processor time
coil_1x2_w4p715: model 0.063 s, Neumann 7.6 s of processor time
coil_1x2_w8p585: model 0.056 s, Neumann 7.1 s of processor time
coil_2x2: model 0.082 s, Neumann 11.2 s of processor time
coil_2x3: model 0.169 s, Neumann 15.9 s of processor time
coil_2x3_w4p105: model 0.156 s, Neumann 15.0 s of processor time
coil_3x4_w4p415: model 0.186 s, Neumann 23.6 s of processor time
coil_4x5_w10p995: model 0.266 s, Neumann 27.4 s of processor time
tcoil_2x2: model 0.090 s, Neumann 22.6 s of processor time
tcoil_2x2_w3p355: model 0.088 s, Neumann 21.1 s of processor time

SG13G2
~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Lp (nH)
     - Ls (nH)
     - k
     - Lp, Ls, k by Neumann
     - R (ohm)
     - C (fF)
     - Self-resonance (GHz)
   * - coil_2x2
     - 0.297
     - 0.357
     - 0.720
     - 0.298, 0.358, 0.720
     - 6.47, 6.67
     - 58.8, 62.2
     - 38.0, 33.8
   * - coil_2x3
     - 0.357
     - 0.655
     - 0.757
     - 0.358, 0.656, 0.757
     - 6.73, 10.06
     - 74.6, 87.7
     - 30.8, 21.0
   * - tcoil_1x1
     - 0.057
     - 0.077
     - 0.393
     - 0.058, 0.077, 0.393
     - 4.00, 4.13
     - 14.4, 16.3
     - 175.3, 142.3
   * - tcoil_2x2
     - 0.302
     - 0.369
     - 0.698
     - 0.302, 0.370, 0.698
     - 7.61, 7.88
     - 58.9, 62.6
     - 37.8, 33.1
   * - tcoil_2x2_w6
     - 0.818
     - 1.008
     - 0.653
     - 0.819, 1.010, 0.653
     - 3.39, 3.64
     - 117.3, 129.4
     - 16.3, 13.9
   * - tcoil_3x3_w4
     - 1.382
     - 1.634
     - 0.781
     - 1.384, 1.636, 0.781
     - 6.96, 7.32
     - 182.1, 192.7
     - 10.0, 9.0

coil_2x2: model 0.107 s, Neumann 8.3 s of processor time
coil_2x3: model 0.104 s, Neumann 10.4 s of processor time
tcoil_1x1: model 0.067 s, Neumann 9.4 s of processor time
tcoil_2x2: model 0.080 s, Neumann 17.4 s of processor time
tcoil_2x2_w6: model 0.089 s, Neumann 19.8 s of processor time
tcoil_3x3_w4: model 0.144 s, Neumann 39.1 s of processor time

Tests
-----

.. list-table::
   :header-rows: 1

   * - File
     - What it holds
   * - ``tests/test_coil_model.py``
     - Hand calculations of a straight bar, a bar cut in two, an octagonal
       ring against a circular loop of the same perimeter (within 3 %), two
       parallel columns, the resistance and capacitance of a two-line case,
       the two shares of the diagonal lines, the crossing, the
       self-resonance and both T-networks. Short bars and a via column
       against the integral over the section, inclined and skew filaments
       against a midpoint sum, angled bars near each other against the
       Neumann check either side of two section sizes, perpendicular bars,
       the coupling sign, the T-coil's path from A to B, the subcircuit in
       ngspice, the via cuts against the layout, the small structures of the
       capacitance section against Magic, and refused inputs
   * - ``tests/test_section_gmd.py``
     - The geometric mean distance of two rectangles against a quadrature of
       ln r over both sections (side by side, stacked, diagonal and
       touching, within 0.1 %, in both orders), the thin strips' limit
       against Greenhouse's series, a rectangle's own distance by hand,
       either side of the change to the expansion at 20 sizes, refused
       sections, and parallel bars against the Neumann check within 0.3 %
   * - ``tests/test_section.py``
     - The cross-section solve against the parallel plate, the conformal map
       of two thin strips and the 60 um metal5 pair of FastCap2, widths in
       both orders, panel refinement, and refused sizes
   * - ``tests/test_neumann.py``
     - The Neumann module against Grover's formulas and against the integral
       over a column's section, the via columns of a T-coil's tap lead, and
       its refusals
   * - ``tests/test_coil_agreement.py``
     - Greenhouse against Neumann on every gallery coil, and the coupling
       sign test that catches the fault coupling_sign_flipped
   * - ``tests/test_coil_fastcap.py``
     - The field solver check: a wide plate against Sakurai's and Yuan and
       Trick's formulas, the images against a lifted pair, the T-coil as one
       conductor, each figure just past 25 % high and low, the worst of two
       coils in both orders, a solver error, a non-convergence message, an
       asymmetric matrix and unusable inputs
   * - ``tests/test_coil_bench.py``
     - The coil bench, with a factor of 2 planted in a capacitance value of
       a copied rule table, which fails coil_cap. The bench reads Magic's
       share

The fault coupling_sign_flipped (``tests/faults/coupling_sign_flipped.patch``)
flips the sign of M in the builder. Both domlay configurations plant it and
run the coupling sign test, which fails on it.
