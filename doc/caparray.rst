Capacitor array
===============

``domlay::caparray`` draws an array of identical MIM capacitor units in
groups whose capacitances stand in whole-number ratios, as a capacitive
divider or a DAC needs. The unit is the kit's MIM capacitor, cap_mim_m3_1 on
SKY130 and cap_cmim on SG13G2, drawn from the rule table and not from the
kit's device generators. The units of the groups sit in a common-centroid
core, rings of dummy units surround the core, and a p-substrate tie ring
drawn by ``domlay::guard`` surrounds everything. The schematic has one
device for each unit, dummies included, written from the same parameters as
the layout.

Design
------

A unit is a bottom plate on the kit's bottom-plate metal, the MIM layer on
it, the MIM contact over the whole MIM less its enclosure, and a strap on the
top-plate metal over the contact. The layers are these.

.. list-table::
   :header-rows: 1

   * - Part
     - SKY130
     - SG13G2
   * - Bottom plate
     - metal3
     - Metal5
   * - MIM and its contact
     - mimcap, mimcc
     - mimcap, mimcc (Vmim)
   * - Top plate strap and the TOP bars
     - metal4, over the mimcap
     - TopMetal1, over the whole plate
   * - TOP buses
     - metal5, through via4
     - TopMetal2, through TopVia2
   * - BOTTOM buses
     - metal2, through via2
     - Metal4, through Via4
   * - A dummy's top to its bottom
     - via3
     - TopVia1

The TopMetal1 strap of SG13G2 covers the whole plate, because MIM.e keeps
TopMetal1 edges 0.6 um from a MIM.

The core is filled by pairs of sites that mirror each other through its
centre, and both sites of a pair take the same group, so each group's
centroid is the centre of the core. The pairs are taken in raster order
from the lower left, and each goes to the group that is furthest behind its
share of the pairs so far. This spreads each group over the core. Two
groups of four units in two rows give ``1 2 1 2`` over ``2 1 2 1``, and
groups of two and four units in two rows give ``2 1 2`` over ``2 1 2``. A
group with an odd count puts one unit on the centre site where the core has
one. Two groups with odd counts share a pair where it has none, and their
centroids then lie half a pitch from the centre.

Each row of units has a channel of buses below it and one above it. Every
unit's bottom plate runs down on its own metal to the BOTTOM bus of its
group below the row, and every unit's top plate strap runs up on the top
plate metal to the TOP bus of its group above the row. No top-plate wire
passes over a bottom plate other than the unit's own, and every unit has the
same strap and the same wire over its plate, so the wiring capacitance
between a group's plates grows with its unit count. The TOP buses are joined
by vertical bars on the top-plate metal left of the array, which carry the
TOP labels, and the BOTTOM buses by bars on the bottom-plate metal right of
it, which carry the BOTTOM labels. The buses cross only buses and wires of
the same kind of plate.

A dummy has both plates on SUB. Its top plate strap runs down to its bottom
plate's wire and is shorted to it by a via, and the wire runs on to a SUB
bus below the row. Each row's SUB bus runs past the BOTTOM bars and steps
down through the vias of the table's descent list to metal1, which reaches
into the guard ring.

Magic's pblock (PWell:block, 46/21) is never drawn on SG13G2, because over a
MIM it makes both Magic and the kit's KLayout LVS deck extract cap_rfcmim
instead of cap_cmim.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - TOP1, TOP2, ...
     - Top-plate metal, bar left of the array
     - Top plates of the group's units
   * - BOTTOM1, BOTTOM2, ...
     - Bottom-plate metal, bar right of the array
     - Bottom plates of the group's units
   * - SUB
     - metal1, guard ring
     - Substrate tie, and both plates of every dummy

The ports come in the order TOP1 BOTTOM1 TOP2 BOTTOM2 and so on, then SUB.
Each device of the schematic gives its top plate first, as Magic's
extraction does.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - model
     - cap_mim_m3_1 on SKY130, cap_cmim on SG13G2
     - The table's MIM capacitor, by its entry name or its model name
   * - w, l
     - 10.0, 10.0
     - Width and height of a unit's MIM in um
   * - groups
     - {4 4}
     - Unit count of each group, each at least 1
   * - rows
     - 2
     - Rows of the core. The columns follow from the unit count
   * - dummies
     - 1
     - Rings of dummy units around the core, 0 or more
   * - guard
     - 0.29 on SKY130, 0.30 on SG13G2
     - Width of the p-substrate tie ring in um

``domlay::caparray::check`` refuses each of these, naming the parameter, its
value, the rule and the kit.

.. list-table::
   :header-rows: 1

   * - Refusal
     - SKY130
     - SG13G2
   * - w or l below the least MIM width
     - 1 um (capm.1)
     - 1.14 um (MIM.a)
   * - w or l above the largest MIM width
     - 20 um (capm.6)
     - none
   * - Area below the least MIM area
     - none
     - 1.3 um2 (MIM.f)
   * - Area above the largest MIM area
     - none
     - 5625 um2 (MIM.g)
   * - Aspect ratio
     - none
     - none

It also refuses an empty group list, a group of no units, a row count that
does not divide the units into full rows, a negative dummy count, a model
that is not the table's MIM capacitor, and a guard ring below the least
ring width. A table may give ``mim.max_aspect``, and the check then refuses
a unit longer than that many times its width.

Gallery
-------

.. list-table::
   :header-rows: 1

   * - Cell
     - Kit
     - w, l (um)
     - Groups
     - Rows
     - Dummies
     - Unit in the model (fF)
   * - carray_1x1
     - SKY130
     - 12.0, 12.0
     - 4, 4
     - 2
     - 1
     - 295.2
   * - carray_1x2
     - SKY130
     - 12.0, 12.0
     - 2, 4
     - 2
     - 1
     - 295.2
   * - carray_1x1
     - SG13G2
     - 14.0, 14.0
     - 4, 4
     - 2
     - 1
     - 296.2
   * - carray_1x2
     - SG13G2
     - 14.0, 14.0
     - 2, 4
     - 2
     - 1
     - 296.2

The unit is 2.0 fF/um2 over the MIM grown by 0.15 um in w and l in the
SKY130 model that signoff simulates, and 1.5 fF/um2 of area with 0.04 fF/um
of perimeter in the SG13G2 model. A test runs the schematic of both cells
with each kit's typical models and holds the unit to these values within
2 %. Both cells are drawn with the kit's default guard ring width.

Bench
-----

``benches/carray.sp`` serves both kits, because the cells have the same
names. It measures each group's capacitance as the charge that its bottom
plate takes when its own top plate moves. An AC source of 1 V at 1 MHz
drives TOPk, every BOTTOM is held at 0 V by a zero-volt source, and the
other TOPs and SUB stay at 0 V in AC. The top plates sit at the supply in
DC, and the kits' MIM models have no voltage coefficient. ngspice counts a
source's current positive from its positive node through the source, so the
current of the source from BOTTOMk to ground is the current that flows from
the top plate into the bottom plate, and Ck is its imaginary part over
2 pi f. A capacitance from a plate to SUB does not count, and neither does
one from TOPk to another group's bottom plate.

For each array the bench prints ``ratio_err_pct``, the magnitude of each
group's capacitance over the first group's, over the drawn ratio, minus one,
in %. A 3-sigma row takes one value a sample, so ``ratio_dev_pct`` is the
signed error of the array whose error is the larger. In the runs below
its sigma over 40 samples is 0.040 % on SKY130 and 0.070 % on SG13G2,
against 0.034 % and 0.031 % for carray_1x1 and carray_1x2 alone on SKY130
and 0.055 % and 0.064 % on SG13G2. The bench also prints each array's signed error
(``carray_1x1_dev_pct``, ``carray_1x2_dev_pct``) and each group's
capacitance in fF. The arrays have no transistor, so they keep the default
parasitics "c", and the netlist carries Magic's wiring capacitance between
the plates.

Figures
-------

The figures below are from ``signoff run signoff/domlay_sky130.toml -D
polarity=n --only drc,lvs,pex,spec`` and ``signoff run
signoff/domlay_sg13g2.toml -D polarity=n --only drc,lvs,pex,spec`` at commit
83a12c1 on 2026-12-25. Both cells pass drc, lvs and pex on both kits. The
verdict of both runs was FAIL only because the pending list then still held
the carray_ratio rows, under which nothing failed, and which have since
been dropped. In CI at commit 9ca14a4, both kits and both polarity variants
passed drc, lvs, pex and carray_ratio, and the carray_ratio_mc stretch row
was met (SKY130 -0.099 to +0.144 %, SG13G2 -0.165 to +0.255 %).

.. list-table::
   :header-rows: 1

   * - Kit
     - Corner
     - carray_1x1 error (%)
     - carray_1x2 error (%)
     - First group of carray_1x1 (fF)
   * - SKY130
     - tt
     - +0.0117
     - +0.0015
     - 1232.2
   * - SKY130
     - ss_hot
     - +0.0104
     - +0.0014
     - 1388.7
   * - SKY130
     - ff_cold
     - +0.0133
     - +0.0017
     - 1086.0
   * - SG13G2
     - tt
     - +0.0192
     - +0.0139
     - 1191.5
   * - SG13G2
     - ss_hot
     - +0.0174
     - +0.0126
     - 1309.4
   * - SG13G2
     - ff_cold
     - +0.0213
     - +0.0154
     - 1073.7

The carray_ratio row's limit is 0.5 %. The extracted netlists hold
12.8 fF of wiring capacitance between the plates of each SKY130 unit and
1.6 to 1.7 fF between those of each SG13G2 unit, besides the device.

.. list-table::
   :header-rows: 1

   * - Kit
     - Mean minus 3 sigma (%)
     - Mean plus 3 sigma (%)
     - Limit (%)
   * - SKY130
     - -0.099
     - +0.144
     - -1 to +1
   * - SG13G2
     - -0.165
     - +0.255
     - -1 to +1

The mismatch figures come from 40 samples at tt with signoff's fixed seeds.
The SKY130 model that signoff simulates gives a unit a sigma of 0.47 % over
the square root of its area in um2, and the SG13G2 model 1 %.

Special cases
-------------

The schematic gives w as the MIM's width in x and l as its height in y.
Both gallery units are square, and no rectangular unit has been through
lvs, so which side Magic's extraction reports as w was not tried.

A group with an odd count and no centre site to take is half a pitch off the
centre, and so is its partner group, so such arrays have a larger gradient
error than those with even counts.
