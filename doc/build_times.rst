Build and test times
====================

``.ci/run`` prints the time of each step. The table gives them for one run
of ``.ci/run`` on a clean clone beside the shared folder, with an empty HOME,
on the machine's eight cores at commit 4b1ac56, and for one run under
``taskset -c 0,1`` at commit 87a3262, which differs from it only in two test
files. Both runs hold the 27 cells of the SKY130 gallery, four of them coils,
and the 21 cells of the SG13G2 gallery.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores (s)
     - 2 cores (s)
   * - ``make``: SKY130 layouts and coil records in Magic
     - 1.00
     - 1.04
   * - ``make``: SKY130 schematics in tclsh
     - 0.28
     - 0.28
   * - ``make``: SG13G2 layouts in Magic
     - 0.53
     - 0.36
   * - ``make``: SG13G2 schematics in tclsh
     - 0.02
     - 0.01
   * - Unit tests (pytest)
     - 25.1
     - 27.9
   * - Coil checks (``make checks``)
     - 2.0
     - 1.9
   * - LU.b checks of SG13G2 (``make checks``)
     - 5.5
     - 5.8
   * - ``signoff run signoff/domlay_sg13g2.toml -D polarity=n``
     - 9.4
     - 31.3
   * - ``signoff run signoff/domlay_sg13g2.toml -D polarity=p``
     - 11.2
     - 40.9
   * - ``signoff run signoff/domlay_sky130.toml -D polarity=n``
     - 22.6
     - 57.7
   * - ``signoff run signoff/domlay_sky130.toml -D polarity=p``
     - 21.3
     - 55.1
   * - Whole ``.ci/run``
     - 99.8
     - 223.1

The unit tests run on one core and start tclsh, Python or ngspice afresh for
most of their 437 cases. The budget of section 12 of the architecture is 90
core-minutes for the whole run. These runs do not yet hold the TIA, so the
two-core run that the budget asks for before the first TIA lands is still
open.
