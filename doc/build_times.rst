Build and test times
====================

``.ci/run`` prints the time of each step. The table gives them for one run
of ``.ci/run`` on a clean clone beside the shared folder, with an empty HOME,
at commit 7e762b9 on 2026-12-25. The first column is the machine's eight
cores, the second the same run under ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores (s)
     - 2 cores (s)
   * - ``make``: SKY130 layouts in Magic
     - 0.36
     - 0.34
   * - ``make``: SKY130 schematics in tclsh
     - 0.01
     - 0.01
   * - Unit tests (pytest)
     - 0.89
     - 0.76
   * - ``signoff run signoff/domlay_sky130.toml -D polarity=n``
     - 6.4
     - 13.2
   * - ``signoff run signoff/domlay_sky130.toml -D polarity=p``
     - 6.0
     - 12.4
   * - Whole ``.ci/run``
     - 15.0
     - 27.8

The budget of section 12 of the architecture is 90 core-minutes for the whole
run. This run does not yet hold the TIA, the coil or the SG13G2 kit, so the
two-core run that the budget asks for before the first TIA lands is still
open.
