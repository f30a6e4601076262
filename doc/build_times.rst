Build and test times
====================

``.ci/run`` prints the time of each step. The table gives them for one run
of ``.ci/run`` on a clean clone beside the shared folder, with an empty HOME,
at commit 246c706 on 2026-12-25, with the 18 cells of the SKY130 gallery. The
first column is the machine's eight cores, the second the same run under
``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores (s)
     - 2 cores (s)
   * - ``make``: SKY130 layouts in Magic
     - 0.44
     - 0.47
   * - ``make``: SKY130 schematics in tclsh
     - 0.01
     - 0.01
   * - Unit tests (pytest)
     - 2.06
     - 2.20
   * - ``signoff run signoff/domlay_sky130.toml -D polarity=n``
     - 8.3
     - 26.3
   * - ``signoff run signoff/domlay_sky130.toml -D polarity=p``
     - 8.1
     - 25.1
   * - Whole ``.ci/run``
     - 19.8
     - 54.8

The budget of section 12 of the architecture is 90 core-minutes for the whole
run. This run does not yet hold the TIA, the coil or the SG13G2 kit, so the
two-core run that the budget asks for before the first TIA lands is still
open.
