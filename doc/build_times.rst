Build and test times
====================

``.ci/run`` prints the time of each step. The table gives them for one run
of ``.ci/run`` on a clean clone beside the shared folder, with an empty HOME,
at commit 5e69e3a on 2026-12-25, with the 22 cells of the SKY130 gallery,
four of them coils. The first column is the machine's eight cores, the second
the same run under ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores (s)
     - 2 cores (s)
   * - ``make``: SKY130 layouts and coil records in Magic
     - 1.65
     - 1.28
   * - ``make``: SKY130 schematics in tclsh
     - 0.44
     - 0.29
   * - Unit tests (pytest)
     - 18.2
     - 24.3
   * - Coil checks (``make checks``)
     - 2.9
     - 2.8
   * - ``signoff run signoff/domlay_sky130.toml -D polarity=n``
     - 18.3
     - 44.7
   * - ``signoff run signoff/domlay_sky130.toml -D polarity=p``
     - 18.3
     - 38.1
   * - Whole ``.ci/run``
     - 60.7
     - 112.6

The unit tests run on one core and start tclsh or Python afresh for most of
their 247 cases. In a separate ``pytest --durations`` run the two slowest
steps were the drawing of six extra coils in Magic (3.0 s) and the lvs run of
the exchanged coil ports (1.3 s). The
budget of section 12 of the architecture is 90 core-minutes for the whole
run. This run does not yet hold the TIA or the SG13G2 kit, so the two-core
run that the budget asks for before the first TIA lands is still open.
