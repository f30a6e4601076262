Current mirror with dummies
===========================

``domlay::mirror`` draws a current mirror in one row of fingers inside its
guard ring. The unit device is two fingers that share a drain column. The
input is one unit, diode-connected through a poly contact on its drain
column, and the output is ``ratio`` units. The input unit sits in the middle
of the row with the output units split to both sides, so an even ratio gives
a row that is mirror-symmetric about the input drain. Dummy fingers at both
ends have gate, source and drain on S. The schematic has one device for each
finger, dummies included, written from the same parameters as the layout.

For a 1:4 mirror with two dummies at each end the fingers run
``d d O O O O I I O O O O d d``, where O and I are output and input fingers
and d a dummy.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - IN
     - metal2, upper track
     - Input current, the diode-connected drain and every gate
   * - OUT
     - metal2, lower track
     - Output current
   * - S
     - metal1, bus below the row
     - Sources, and every terminal of the dummies
   * - B
     - metal1, guard ring
     - Body: the p-substrate tie for type n, the n-well tie for type p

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
     - 2.0, 1.0
     - Finger width and length in um, at least the kit's least W and L
   * - ratio
     - 4
     - Output units for one input unit, a whole number of at least 1
   * - dummies
     - 2
     - Dummy fingers at each end, 0 or more
   * - bus
     - 0.5 on SKY130, 0.3 on SG13G2
     - Width of the source bus and of the metal2 tracks in um
   * - guard
     - 0.29 on SKY130, 0.30 on SG13G2
     - Width of the guard ring in um

``domlay::mirror::check`` refuses a ratio below 1, a negative dummy count,
a W or L below the kit's least value, and on SG13G2 a bus wider than 30 um
(Slt.c), and names the rule and the kit. A wide bus keeps the wide-metal
spacing of its width, as the finger row page describes. The default bus and
guard ring widths come from the kit's rule table, as for the finger row.

Gallery
-------

.. list-table::
   :header-rows: 1

   * - Cell
     - Kit
     - Type
     - W and L of a finger (um)
     - Ratio
     - Dummies
   * - mirror_n_1x4
     - SKY130, SG13G2
     - n
     - 4.0, 4.0
     - 4
     - 2
   * - mirror_p_1x4
     - SKY130, SG13G2
     - p
     - 4.0, 4.0
     - 4
     - 2
   * - mirror_p_1x3
     - SKY130, SG13G2
     - p
     - 1.0, 0.5
     - 3
     - 1
   * - mirror_n_1x1_min
     - SKY130
     - n
     - 0.42, 0.15
     - 1
     - 0
   * - mirror_n_1x1_min
     - SG13G2
     - n
     - 0.30, 0.13
     - 1
     - 0

The cells of both kits are drawn with the kit's default bus and guard ring
widths. The wide-bus cells mirror_n_1x4_bus_1p0 and mirror_n_1x4_bus_2p0 of
SG13G2 and mirror_n_1x3_bus_4p0 of SKY130 are listed on the finger row page.

The 1:4 cells are sized for the mismatch row. The other two are drawn at an
odd ratio and at the kit's least sizes to keep those cases in DRC and LVS,
and no bench measures them.

Figures
-------

The benches ``benches/mirror_n.sp`` and ``benches/mirror_p.sp`` feed the
input with the unit current, hold the output at the input's voltage through
a voltage-controlled source, and print the output current over ratio times
the unit current as ``ratio_dev_pct`` (signed) and ``ratio_err_pct`` (its
magnitude). The unit current is 20 uA for the NMOS cell and 10 uA for the
PMOS cell. Each polarity is a variant of the configuration, because a 3-sigma
row takes one value a sample.

The SKY130 figures below are from ``signoff run signoff/domlay_sky130.toml -D
polarity=n`` and ``-D polarity=p`` on the extracted netlists with
parasitics = "rc", run by ``make test`` from ``.ci/run`` on 2026-12-25 (verdict
OPEN for both, with only rows of cells not built yet open).

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Ratio error (%)
     - Input voltage (V)
   * - mirror_n_1x4
     - tt
     - +0.0111
     - 0.830
   * - mirror_n_1x4
     - ss_hot
     - +0.0097
     - 0.842
   * - mirror_n_1x4
     - ff_cold
     - +0.0136
     - 0.821
   * - mirror_p_1x4
     - tt
     - +0.0476
     - 0.394
   * - mirror_p_1x4
     - ss_hot
     - +0.0435
     - 0.348
   * - mirror_p_1x4
     - ff_cold
     - +0.0541
     - 0.436

The input voltage of the PMOS cell is measured from ground, so its
source-gate voltage is the supply less that value.

.. list-table::
   :header-rows: 1

   * - Cell
     - Mean minus 3 sigma (%)
     - Mean plus 3 sigma (%)
     - Limit (%)
   * - mirror_n_1x4
     - -1.27
     - +1.43
     - -3 to +3
   * - mirror_p_1x4
     - -1.82
     - +1.93
     - -3 to +3

The mismatch figures come from 40 samples at tt with signoff's fixed seeds.

The SG13G2 figures below are from ``signoff run signoff/domlay_sg13g2.toml
-D polarity=n`` and ``-D polarity=p`` at commit 6bd052f, on the extracted
netlists with parasitics = "rc" (verdict OPEN for both, with only rows of
cells not built yet open). The benches are the same decks, at 1.2 V at tt,
1.14 V at ss_hot and 1.26 V at ff_cold.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Ratio error (%)
     - Input voltage (V)
   * - mirror_n_1x4
     - tt
     - -0.0680
     - 0.446
   * - mirror_n_1x4
     - ss_hot
     - -0.0562
     - 0.487
   * - mirror_n_1x4
     - ff_cold
     - -0.0857
     - 0.407
   * - mirror_p_1x4
     - tt
     - -0.0301
     - 0.510
   * - mirror_p_1x4
     - ss_hot
     - -0.0249
     - 0.400
   * - mirror_p_1x4
     - ff_cold
     - -0.0350
     - 0.630

.. list-table::
   :header-rows: 1

   * - Cell
     - Mean minus 3 sigma (%)
     - Mean plus 3 sigma (%)
     - Limit (%)
   * - mirror_n_1x4
     - -1.70
     - +1.90
     - -3 to +3
   * - mirror_p_1x4
     - -0.76
     - +0.86
     - -3 to +3

At ss_hot the PMOS input sits 0.400 V above ground, so its source-gate
voltage is 0.74 V of the 1.14 V supply.

Special cases
-------------

With an odd ratio the output units can't be split evenly, and the row has one
more output unit on the right of the input. Such a mirror is not
mirror-symmetric and has a larger gradient error than an even one.

The IN track carries only the input drain, but spans the whole row like the
OUT track, so that both ports can be reached from either side.
