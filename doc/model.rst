Coil model builder
==================

The package ``domlay_model`` (``model/domlay_model``) models a coil of
``domlay::coil`` from its geometry record and the kit's rule table. It gives
the self-inductance of the two windings, Lp and Ls, their mutual inductance M
and coupling k = M / sqrt(Lp Ls), the T-network, the DC resistance between
the ports that each winding joins, the capacitance to the substrate and
between the windings, and the self-resonant frequency of each winding. The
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
Ls the path down the lead and on through B. The lead lies in both paths, once
in each sense, and drops out of Lp + Ls + 2M, which is therefore the
inductance of A and B alone.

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
method). A bar's own inductance is Grover's
L = (mu0 l / 2 pi) [ln(2l / (w + t)) + 0.50049 + (w + t) / 3l]. Two parallel
bars take the mutual inductance of two filaments at Greenhouse's geometric
mean distance of two strips, or at the bar's own mean distance of
0.2235 (w + t) where they lie on one line. Bars at 45 and 135 degrees, and
bars on the two layers, take Grover's closed form for two straight filaments
in any position, and perpendicular bars give zero. A bar that appears in both
paths, as the tap's lead does, counts with its own inductance.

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
shields its fringe, and the two couple by the sidewall value over the gap
plus the offset. The edge then keeps (2 / pi) atan(0.02 C_a g) of its
fringe, with C_a the area capacitance in aF/um2 and g the gap in um, which
is how Magic's extractor spreads fringe capacitance. A sidewall between two
windings adds to their capacitance between. Where the winding layer of one
winding crosses the underpass of the other, the overlap W1 W2 / sin(angle)
takes the crossing value instead of the area capacitance. The chains' end
faces, the landings' pads beyond the bars and the fringe from an edge of one
layer onto the other layer are left out.

On two parallel lines 100 um long, 2 um wide and 1.6 um apart, the model
agrees with Magic's extraction within 0.2 % on both kits, once Magic's
fringe of the four end faces is added (``test_lines_against_magic``, in the
CI run at commit 66e8d63).

Neumann check
-------------

``domlay_model.neumann`` shares no code with the sum above. It splits each
bar into a grid of filaments across its width and thickness and integrates
the Neumann double line integral over every pair of filaments by composite
Gauss-Legendre quadrature, with panels graded towards the point where two
filaments come closest. Where a bar meets itself the two grids differ by one
row and one column, so that no two filaments coincide. Bars within two
cross-section sizes of each other take 8 filaments, within eight sizes 4,
and farther bars one. On a bar of 100 by 2 by 3 um it is 0.22 % above the
exact value, and on two filaments at 45 degrees 0.33 % below Grover's
formula, computed at commit 66e8d63 on the cases of
``tests/test_neumann.py``, which hold them within 1 %.

``tests/test_coil_agreement.py`` requires the two within 10 % on Lp, Ls and
M, with the same sign of M, on every gallery coil of both kits, and on the
T-coil's inductance from A to B with the tap open. The table below gives the
figures. Lp, Ls and k by Neumann stand beside the model's.

On the largest gallery coil, coil_4x5_w10p995 of SKY130 with 138 bars, the
Greenhouse sum of Lp, Ls and M took 0.015 to 0.022 s of processor time and
the Neumann check 15.8 to 16.5 s, a ratio of 750 to 1060, in three runs at
commit 66e8d63 on one core with OPENBLAS_NUM_THREADS=1. The first run's sum
is the slowest, because it includes numpy's first calls.

Comparison with the extraction
------------------------------

The coil bench (``benches/coil.py``, described in the coil page) compares the
model's resistance and capacitance with the netlist that signoff simulates:
signoff's own extraction on SKY130, and the project's own extraction of
``domlay/coil_extract.py`` on SG13G2. The rows coil_rdc (10 %) and coil_cap
(25 %) hold the worst error of every figure of every gallery coil.

.. list-table:: Worst errors from ``signoff run signoff/domlay_KIT.toml -D polarity=n`` at commit 66e8d63
   :header-rows: 1

   * - Kit
     - Resistance
     - Capacitance to the substrate
     - Capacitance between the windings
   * - SKY130
     - 1.50 % (coil_1x2_w8p585)
     - 37.8 % (coil_2x3)
     - 92.0 % (coil_2x3)
   * - SG13G2
     - 0.83 % (tcoil_2x2_w6)
     - 40.7 % (coil_2x3)
     - 101 % (coil_2x3)

coil_rdc is met on both kits. On SKY130 about 60 % of each winding's
resistance in that comparison is the remainder that the bench adds at the
table's sheet resistance, so the row holds the model to the kit's metal
resistor models only on the marked sides.

coil_cap is not met. Magic extracts neither sidewall coupling nor fringe
shielding on a 45-degree edge (its coupling code skips non-Manhattan
boundaries). Two parallel metal5 lines at 45 degrees and 1.6 um apart come
out as two lone lines, with no capacitance between them and the whole fringe
of both facing edges to the substrate (``test_diagonal_lines_against_magic``,
a listed miss in ``tests/misses``). Half of every octagon's sides are such
edges, so the extraction puts too much capacitance to the substrate and too
little between the windings, where the model couples and shields them. Three
runs on the code of commit 66e8d63, with the netlists of its CI run, narrow
it down.

.. list-table:: coil_cap attempts
   :header-rows: 1

   * - Run
     - Worst substrate error
     - Worst between error
   * - The model as built
     - 37.8 % SKY130, 40.7 % SG13G2
     - 92.0 % SKY130, 101 % SG13G2
   * - A copy of the model that treats the 45-degree edges as Magic does,
       without coupling or shielding, run through the bench on the same
       netlists. The copy skips the search for facing bars on every bar
       that is neither horizontal nor vertical.
     - 0.94 % SKY130, 1.24 % SG13G2
     - 39.6 % SKY130 (coil_4x5_w10p995), 16.1 % SG13G2
   * - Two parallel Manhattan lines against Magic
     - within 0.2 %
     - within 0.2 %

With the 45-degree edges taken out of the model as Magic takes them out, the
substrate figures agree within 1.3 % on every coil of both kits, so that
difference is wholly Magic's treatment of those edges. The copy is not the
model, because the coupling it leaves out is real. The capacitance between
the windings then still reads 10 to 40 % low against Magic, most on the wide
coil_4x5_w10p995. The cause of that remainder was not traced. One part the
model leaves out is the fringe from an edge of one layer onto the metal of
the other, which Magic extracts by the sideoverlap rules of its technology
file. The row stays open in ``signoff/pending``.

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
sides. A trapezoid's narrower side is divided into six strips, graded
towards both edges as (1 - cos(pi k / 6)) / 2, and its longer side into
panels no longer than three sixths of the narrower side. Each wall is
divided into four rows graded the same way, and into panels no longer than
three quarters of the layer's thickness. FastCap2 runs with expansion order
4 and an iteration tolerance of 1e-3, ten times tighter than its default.
In trials before the check was committed, at an earlier rule of three
uniform strips, expansion order 2 left the matrix of coil_4x5_w10p995 of
SKY130 6 % asymmetric and put the capacitance between the windings of
coil_1x2_w8p585 17 % above order 6, while order 4 was within 0.3 % of
order 6. The partitioning depth is the least at which the panels and their
images average at most four to a cube of one plane of the finest level,
and at least 6. FastCap2's own choice was two to seven times slower on the
four coils of ``make checks``, and shallower depths slower still.

On a plate 10 um wide and 1 um thick, 1 um over the ground plane in a
permittivity of 1, solved at 40 and 80 um long so that the ends cancel,
the check gives 121.6 aF/um at commit 251ef0a. That is 4.0 % below
Sakurai and Tamaru's formula (Simple formulas for two- and three-dimensional
capacitances, 126.6 aF/um) and 5.1 % above Yuan and Trick's (A simple
formula for the estimation of the capacitance of two-dimensional
interconnects in VLSI circuits, 115.7 aF/um).
``test_wide_plate_against_the_formulas`` holds it within 6 % of each.

Mesh check and times
~~~~~~~~~~~~~~~~~~~~

The option ``--half-panels`` solves with panels half as large each way,
twelve strips across a face and eight rows up a wall. Two coils of SKY130, the
smallest and the one nearest the limit, were solved again with it at
commit 251ef0a, and are compared with the runs of the results below.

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
     - 10.068
     - 10.078
     - +0.10
   * -
     - P to S
     - 10.193
     - 10.254
     - +0.60
   * - coil_1x2_w8p585 of SKY130
     - P to substrate
     - 77.273
     - 77.274
     - +0.00
   * -
     - S to substrate
     - 166.394
     - 166.493
     - +0.06
   * -
     - P to S
     - 44.044
     - 44.947
     - +2.05

coil_1x1 took 6.7 s with 7236 panels and 32.6 s with 28272, and
coil_1x2_w8p585 30.5 s with 26672 panels and 204.7 s with 105736.

The capacitance between the windings of the wide coil still grows as the
panels shrink, so the check's figure there is a little low, and the model's
true error a little larger than the one printed. At an earlier rule of
three uniform strips across a face and two rows up a wall, the same coil's
capacitance between the windings moved by 4.1 % when the panels were
halved, and the rule was made finer for that reason.

The four solves of ``make checks`` took 35.8 s of processor time, 0.6
core-minutes, and the step with its model runs 38.5 s, at commit 251ef0a,
run as ``taskset -c 1 make -s checks`` with OPENBLAS_NUM_THREADS=1 on a
machine shared with other work. The own layout checks took 44.5 s of the
same run, so the two hold section 12's budget of 5 core-minutes with 1.4.

Results
~~~~~~~

The tables give the gallery coils from ``checks/coil_fastcap.py`` at commit
251ef0a, run on each kit's coils as ``make fastcap`` runs it, with the model
outputs that ``make fastcap`` wrote and OPENBLAS_NUM_THREADS=1 on one core
of a machine shared with other work. The solve times are processor time.
coil_4x5_w10p995 of SKY130, 4 by 5 turns of 10.995 um lines, is missing:
its solve in ``taskset -c 2 make -s fastcap`` at the same commit had not
ended after 50 minutes and was stopped, and a trial of the same solve at
partitioning depth 7 had not ended after 14 minutes. In ``make fastcap`` at commit
71aee99, with three uniform strips across a face, it took 63.6 s with 22848
panels and passed, with a worst error of -20.5 % between the windings.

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
     - 8.725
     - 8.116
     - +7.5
     - 7236
     - 6.7
   * -
     - S to substrate
     - 10.337
     - 10.068
     - +2.7
     -
     -
   * -
     - P to S
     - 10.368
     - 10.193
     - +1.7
     -
     -
   * - coil_2x2
     - P to substrate
     - 20.103
     - 18.882
     - +6.5
     - 20660
     - 21.3
   * -
     - S to substrate
     - 23.857
     - 22.680
     - +5.2
     -
     -
   * -
     - P to S
     - 49.703
     - 44.660
     - +11.3
     -
     -
   * - coil_2x3
     - P to substrate
     - 16.251
     - 16.361
     - -0.7
     - 26788
     - 23.1
   * -
     - S to substrate
     - 39.194
     - 34.120
     - +14.9
     -
     -
   * -
     - P to S
     - 67.738
     - 61.824
     - +9.6
     -
     -
   * - tcoil_2x2
     - coil to substrate
     - 40.384
     - 36.395
     - +11.0
     - 18676
     - 11.0
   * - coil_1x2_w4p715
     - P to substrate
     - 40.134
     - 43.335
     - -7.4
     - 25520
     - 30.2
   * -
     - S to substrate
     - 104.451
     - 102.147
     - +2.3
     -
     -
   * -
     - P to S
     - 32.744
     - 39.149
     - -16.4
     -
     -
   * - coil_3x4_w4p415
     - P to substrate
     - 93.756
     - 91.983
     - +1.9
     - 54948
     - 92.2
   * -
     - S to substrate
     - 150.233
     - 141.555
     - +6.1
     -
     -
   * -
     - P to S
     - 110.089
     - 125.210
     - -12.1
     -
     -
   * - coil_1x2_w8p585
     - P to substrate
     - 73.275
     - 77.273
     - -5.2
     - 26672
     - 30.5
   * -
     - S to substrate
     - 165.201
     - 166.394
     - -0.7
     -
     -
   * -
     - P to S
     - 32.191
     - 44.044
     - -26.9
     -
     -
   * - coil_2x3_w4p105
     - P to substrate
     - 92.259
     - 94.843
     - -2.7
     - 51800
     - 61.2
   * -
     - S to substrate
     - 166.813
     - 161.758
     - +3.1
     -
     -
   * -
     - P to S
     - 66.954
     - 76.845
     - -12.9
     -
     -
   * - coil_1x2_w4p105
     - P to substrate
     - 19.509
     - 20.429
     - -4.5
     - 16104
     - 16.7
   * -
     - S to substrate
     - 53.893
     - 50.399
     - +6.9
     -
     -
   * -
     - P to S
     - 26.508
     - 31.280
     - -15.3
     -
     -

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
     - 11.853
     - 12.083
     - -1.9
     - 4504
     - 2.2
   * - tcoil_2x2
     - coil to substrate
     - 25.895
     - 25.851
     - +0.2
     - 12472
     - 9.2
   * - tcoil_3x3_w4
     - coil to substrate
     - 92.318
     - 94.561
     - -2.4
     - 24708
     - 25.8
   * - coil_2x2
     - P to substrate
     - 10.520
     - 10.397
     - +1.2
     - 12216
     - 16.4
   * -
     - S to substrate
     - 13.787
     - 15.061
     - -8.5
     -
     -
   * -
     - P to S
     - 28.366
     - 50.779
     - -44.1
     -
     -
   * - coil_2x3
     - P to substrate
     - 9.487
     - 9.586
     - -1.0
     - 15996
     - 20.5
   * -
     - S to substrate
     - 22.706
     - 21.559
     - +5.3
     -
     -
   * -
     - P to S
     - 37.939
     - 69.085
     - -45.1
     -
     -
   * - tcoil_2x2_w6
     - coil to substrate
     - 104.415
     - 111.685
     - -6.5
     - 16256
     - 11.5


The model misses the row on three coils, each in the capacitance between
the windings and each with the model low. The SG13G2 transformers coil_2x2
and coil_2x3 are 44 % and 45 % low, and coil_2x2 is one of the four coils of
``make checks``, which therefore fails. The wide SKY130 coil_1x2_w8p585 is
27 % low. The other figures of both kits are within 17 %.

On SG13G2 the model couples two TopMetal2 edges by the table's sidewall
value, 227.323 aF over the gap plus 1.893 um for each um of run, which is
58.4 aF/um at a gap of 2 um. The field between the two 3 um walls alone,
as a parallel plate in the oxide of 4.100, is 54.4 aF/um at that gap, so
the table's value holds almost nothing of the fringe between the tops and
bottoms of the two lines that the solver adds. On SKY130 the same value
for metal5 at 1.6 um is 73.8 aF/um against 26.7 aF/um of parallel plate,
and the other SKY130 coils' capacitance between the windings is within
17 %. The sidewall law falls with the
gap faster than the fringe between wide lines does, which leaves
coil_1x2_w8p585, with 8.585 um lines 7.42 um apart, low. The table's values
come from the kits' Magic technology files, and the row is not changed
here.

Gallery figures
---------------

The tables are printed by ``PYTHONPATH=build/python python3
doc/model_table.py KIT`` at commit 66e8d63. R is given for P1 to P2 and S1
to S2, or A to CT and CT to B, C and the self-resonance for each winding.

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
     - 0.100
     - 0.115
     - 0.521
     - 0.098, 0.114, 0.527
     - 3.15, 3.28
     - 19.1, 20.7
     - 115.4, 103.1
   * - coil_1x2_w4p105
     - 0.248
     - 0.672
     - 0.593
     - 0.246, 0.667, 0.598
     - 2.81, 5.78
     - 46.0, 80.4
     - 47.1, 21.7
   * - coil_1x2_w4p715
     - 0.498
     - 1.384
     - 0.611
     - 0.496, 1.379, 0.614
     - 4.07, 8.22
     - 72.9, 137.2
     - 26.4, 11.5
   * - coil_1x2_w8p585
     - 0.535
     - 1.418
     - 0.557
     - 0.532, 1.410, 0.561
     - 2.65, 5.32
     - 105.5, 197.4
     - 21.2, 9.5
   * - coil_2x2
     - 0.514
     - 0.575
     - 0.733
     - 0.511, 0.572, 0.735
     - 8.75, 9.22
     - 69.8, 73.6
     - 26.6, 24.5
   * - coil_2x3
     - 0.576
     - 1.074
     - 0.774
     - 0.573, 1.069, 0.776
     - 9.40, 13.96
     - 84.0, 106.9
     - 22.9, 14.9
   * - coil_2x3_w4p105
     - 1.768
     - 3.239
     - 0.718
     - 1.764, 3.233, 0.720
     - 11.25, 16.95
     - 159.2, 233.8
     - 9.5, 5.8
   * - coil_3x4_w4p415
     - 2.226
     - 3.394
     - 0.781
     - 2.219, 3.384, 0.783
     - 12.08, 16.24
     - 203.8, 260.3
     - 7.5, 5.4
   * - coil_4x5_w10p995
     - 4.323
     - 5.867
     - 0.772
     - 4.304, 5.843, 0.777
     - 9.51, 11.94
     - 557.0, 675.9
     - 3.2, 2.5
   * - tcoil_2x2
     - 0.420
     - 0.487
     - 0.709
     - 0.417, 0.484, 0.713
     - 8.26, 8.90
     - 60.2, 64.4
     - 31.7, 28.4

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
     - 0.298
     - 0.357
     - 0.728
     - 0.292, 0.351, 0.729
     - 6.47, 6.67
     - 38.9, 42.2
     - 46.7, 41.0
   * - coil_2x3
     - 0.357
     - 0.657
     - 0.766
     - 0.352, 0.647, 0.766
     - 6.73, 10.06
     - 47.4, 60.6
     - 38.7, 25.2
   * - tcoil_1x1
     - 0.056
     - 0.074
     - 0.446
     - 0.053, 0.071, 0.455
     - 4.00, 4.13
     - 10.1, 12.0
     - 212.3, 169.0
   * - tcoil_2x2
     - 0.301
     - 0.367
     - 0.717
     - 0.295, 0.361, 0.719
     - 7.61, 7.88
     - 38.8, 42.4
     - 46.6, 40.3
   * - tcoil_2x2_w6
     - 0.823
     - 1.013
     - 0.652
     - 0.814, 1.005, 0.658
     - 3.39, 3.64
     - 86.4, 98.2
     - 18.9, 16.0
   * - tcoil_3x3_w4
     - 1.387
     - 1.639
     - 0.782
     - 1.375, 1.627, 0.786
     - 6.96, 7.32
     - 123.4, 133.8
     - 12.2, 10.7

Tests
-----

.. list-table::
   :header-rows: 1

   * - File
     - What it holds
   * - ``tests/test_coil_model.py``
     - Hand calculations of a straight bar, a bar cut in two, an octagonal
       ring against a circular loop of the same perimeter (within 3 %), the
       resistance and capacitance of a two-line case, the self-resonance and
       both T-networks. Inclined and skew bars against a midpoint sum,
       perpendicular bars, the coupling sign, the T-coil's path from A to B,
       the subcircuit in ngspice, the via cuts against the layout, the two
       lines against Magic, and refused inputs
   * - ``tests/test_neumann.py``
     - The Neumann module against Grover's formulas, and its refusals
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
       a copied rule table, which fails coil_cap

The fault coupling_sign_flipped (``tests/faults/coupling_sign_flipped.patch``)
flips the sign of M in the builder. Both domlay configurations plant it and
run the coupling sign test, which fails on it.
