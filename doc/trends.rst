Trend report
============

The trend report draws the 54 transformers of section 4.4 of Monolithic
Transformers for RF Electronics on each kit, models every one that the coil
generator builds, and prints the model beside that section's values. The
grid is S of 10 um, W of 10, 15 and 20 um, D_in of 120, 135 and 150 um, and
the turn ratios 3:4, 4:4, 4:5, 5:5, 5:6 and 6:6 (NT = N_P + N_S from 7 to
12), in transformer mode. The comparison is printed only, and nothing in the
build or the tests depends on how the model compares with the thesis.

Operation
---------

``make trends`` builds the grid of each kit into ``build/KIT/trends/`` and
prints the report of SKY130 and then of SG13G2. ``make test`` runs it after
the unit tests and before the layout checks.

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make trends``
     - Builds both grids and prints both reports
   * - ``tclsh domlay/build.tcl trends KIT FOLDER``
     - Writes one kit's grid into FOLDER
   * - ``python3 -m domlay_model trends FOLDER TABLE``
     - Prints the report of the grid in FOLDER with the rule table TABLE
       (``build/KIT/rules.json``)

The grid is given once, by ``domlay::trend_grid`` in ``domlay/domlay.tcl``.
For each point the grid step runs the coil generator's check. A point that
the check refuses gets a file NAME.refused with the generator's message, and
every other point gets its geometry record NAME.json. The list of points,
``points.json``, is written last.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``points.json``
     - The kit and every point's name, mode, N_P, N_S, W, S and D_in
   * - ``trend_NPxNS_wW_dinD.json``
     - The geometry record of a built point
   * - ``trend_NPxNS_wW_dinD.refused``
     - The generator's message for a refused point

The report
----------

Each table has one row for each NT. A refused point is printed as refused in
every table that holds it, and once with its message in the list of refused
points at the top of the report.

.. list-table::
   :header-rows: 1

   * - Table
     - Thesis counterpart
     - Thesis values
   * - k at W 10 um by D_in, and k at D_in 120 um by W, with the change from
       NT 7 to NT 12
     - Figures 4.8 and 4.9
     - None in the text copy. The text says that k rises almost linearly with
       turns, W and D_in, and that NT 7 and NT 12 differ by less than 10 %.
   * - k at D_in 150 um by W
     - Figure 4.9
     - As above. D_in 150 um is the one opening of the grid at which two
       widths are built.
   * - Lp against the primary's wire length for every point, with a
       least-squares line and each point's residual
     - Figure 4.10
     - None in the text copy. The text says that Lp rises almost linearly
       with the length.
   * - Lp, Ls, k and the bandwidth of equation 2.54 at W 10 um and D_in
       120 um
     - Table 4.4
     - Printed beside the model
   * - Relative bandwidth of equation 2.56 at D_in 120 um by W, and at
       W 10 um by D_in
     - Tables 4.2 and 4.3
     - Printed beside the model

Equation 2.54 as the thesis writes it takes the source and load resistance as
1 ohm. With a source and a load of R the poles scale with R, and the
bandwidth in rad/s is

.. math::

   BW = \frac{R \sqrt{(L_P + L_S)^2 - 4 L_P L_S (1 - k^2)}}{L_P L_S (1 - k^2)}

The report prints it at R = 50 ohm, in GHz. The thesis's bandwidths are
between the -1 dB cut-offs of its field-solver S-parameters, and its relative
bandwidths come from the same cut-offs, so only the direction of a trend
compares. The relative bandwidth of equation 2.56 does not depend on R. It
depends on k and Lp / Ls alone, and equals 2k when Lp = Ls.

Failures
--------

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - A point that the generator refuses
     - Printed as refused with its message. The exit status is 0.
   * - A missing or garbled ``points.json``, record or rule table, a record
       of another cell, a point with both a record and a refusal, or an
       empty refusal
     - ``domlay_model: cannot run:`` and the reason on stderr, exit status
       2, and no report
   * - An error of the grid step other than a refusal by the coil's check,
       an unknown kit for one
     - The step stops with exit status 1 and writes no ``points.json``

``make trends`` stops at the first of these errors. A trend that differs from
the thesis never fails it.

Results
-------

The figures below are from ``taskset -c 4,5 make trends``, run after
``make -s all`` at commit b5e3f93. Its step took 36.625 s for both kits, one
kit after the other.

Both kits build every point at W 10 um and refuse the same 24 others, because
the opening is below the least opening at which the innermost crossing still
fits. That least opening is the same for every NT of the grid. The thesis
drew all 54. Its figure of about 6 (W + S) is a guide, and the generator's
limit is the least opening that the coil page describes.

.. list-table::
   :header-rows: 1

   * - W (um)
     - Refused D_in (um)
     - Least opening, SKY130 (um)
     - Least opening, SG13G2 (um)
   * - 15
     - 120
     - 127.56
     - 129.88
   * - 20
     - 120, 135, 150
     - 151.7
     - 154.02

The built points at W 10 um are given below for each kit, k and the relative
bandwidth at each D_in, and Lp, Ls and the bandwidth of equation 2.54 at D_in
120 um.

SKY130:

.. list-table::
   :header-rows: 1

   * - NT
     - NP:NS
     - k, D_in 120
     - k, D_in 135
     - k, D_in 150
     - Lp (nH)
     - Ls (nH)
     - BW (GHz)
     - RBW, D_in 120
     - RBW, D_in 135
     - RBW, D_in 150
   * - 7
     - 3:4
     - 0.7042
     - 0.7130
     - 0.7210
     - 3.007
     - 4.445
     - 6.31
     - 1.435
     - 1.452
     - 1.468
   * - 8
     - 4:4
     - 0.7336
     - 0.7406
     - 0.7470
     - 4.463
     - 5.497
     - 5.16
     - 1.474
     - 1.487
     - 1.499
   * - 9
     - 4:5
     - 0.7543
     - 0.7610
     - 0.7671
     - 5.515
     - 7.478
     - 4.43
     - 1.522
     - 1.535
     - 1.547
   * - 10
     - 5:5
     - 0.7746
     - 0.7800
     - 0.7851
     - 7.496
     - 9.039
     - 3.77
     - 1.554
     - 1.564
     - 1.574
   * - 11
     - 5:6
     - 0.7896
     - 0.7948
     - 0.7996
     - 9.055
     - 11.623
     - 3.29
     - 1.587
     - 1.597
     - 1.606
   * - 12
     - 6:6
     - 0.8045
     - 0.8088
     - 0.8129
     - 11.641
     - 13.784
     - 2.88
     - 1.612
     - 1.620
     - 1.628

SG13G2:

.. list-table::
   :header-rows: 1

   * - NT
     - NP:NS
     - k, D_in 120
     - k, D_in 135
     - k, D_in 150
     - Lp (nH)
     - Ls (nH)
     - BW (GHz)
     - RBW, D_in 120
     - RBW, D_in 135
     - RBW, D_in 150
   * - 7
     - 3:4
     - 0.7199
     - 0.7285
     - 0.7363
     - 2.936
     - 4.349
     - 6.90
     - 1.465
     - 1.481
     - 1.497
   * - 8
     - 4:4
     - 0.7487
     - 0.7554
     - 0.7616
     - 4.366
     - 5.386
     - 5.65
     - 1.504
     - 1.516
     - 1.528
   * - 9
     - 4:5
     - 0.7686
     - 0.7751
     - 0.7810
     - 5.405
     - 7.338
     - 4.84
     - 1.549
     - 1.562
     - 1.574
   * - 10
     - 5:5
     - 0.7883
     - 0.7935
     - 0.7983
     - 7.355
     - 8.881
     - 4.13
     - 1.581
     - 1.591
     - 1.600
   * - 11
     - 5:6
     - 0.8027
     - 0.8076
     - 0.8122
     - 8.898
     - 11.432
     - 3.60
     - 1.612
     - 1.622
     - 1.631
   * - 12
     - 6:6
     - 0.8171
     - 0.8211
     - 0.8250
     - 11.449
     - 13.571
     - 3.16
     - 1.637
     - 1.645
     - 1.652

The thesis's values for the same rows are these.

.. list-table::
   :header-rows: 1

   * - NT
     - BW, table 4.4 (GHz)
     - RBW, D_in 120
     - RBW, D_in 135
     - RBW, D_in 150
   * - 7
     - 23.8
     - 1.3
     - 1.19
     - 1.15
   * - 8
     - 15.3
     - 1.45
     - 1.56
     - 1.38
   * - 9
     - 15.2
     - 1.36
     - 1.3
     - 1.27
   * - 10
     - 13.9
     - 1.59
     - 1.51
     - 1.42
   * - 11
     - 10.4
     - 1.42
     - 1.39
     - 1.36
   * - 12
     - 6
     - 1.4
     - 1.54
     - 1.48

Table 4.2 gives the relative bandwidth at W 15 and 20 um too, but only at
D_in 120 um, where the generator refuses both widths. The least-squares line
of Lp against the primary's length runs over the 30 built points of each
kit.

.. list-table::
   :header-rows: 1

   * - Line
     - SKY130
     - SG13G2
   * - Slope (nH/mm)
     - 2.006
     - 1.984
   * - Intercept (nH)
     - -2.630
     - -2.647
   * - RMS residual (nH)
     - 0.488
     - 0.470
   * - Largest residual (nH), at trend_6x6_w10_din150
     - +1.028
     - +0.993

Agreement with the thesis
-------------------------

Coupling agrees in direction. On both kits k rises at every step of NT, and
at W 10 um it rises with D_in at every NT. The rise is not straight, because
the step from one NT to the next shrinks, from 0.029 between NT 7 and 8 to
0.015 between NT 11 and 12 at W 10 um and D_in 120 um on SKY130. From NT 7 to
NT 12 k rises by 12.0 % to 14.3 % in the columns that the report prints on
both kits, which is more than the thesis's less than 10 %. The effect of W
can't be seen at D_in 120 um, where W 15 and 20 um are refused. At D_in 150
um W 15 um gives a larger k than W 10 um at every NT on SKY130. On SG13G2 it
gives a smaller one at NT 7 (0.7351) and a larger one from NT 8 on.

Within each width Lp rises with the primary's length, as in figure 4.10. One
line does not fit both widths. Every W 10 um point lies above the line and
every W 15 um point below it, so the residual follows W rather than
scattering. On each kit 12 pairs of points have the longer primary with the
smaller Lp, and in each such pair the longer primary is the one of W 15 um.

The bandwidth of equation 2.54 falls at every step of NT on both kits, as
table 4.4 does, where NT 8 and NT 9 are nearly equal. At 50 ohm the model's
bandwidth is 1.9 to 3.8 times below the thesis's on the two kits. The two are
different measures, and only their direction is compared.

The relative bandwidth does not agree. Equation 2.56 rises at every step of
NT and with D_in at every NT on both kits, following k. In the thesis's
column for W 10 um and D_in 120 um, NT 8 and NT 10 lie above their odd
neighbours, and in table 4.3 the relative bandwidth falls with D_in at four
of the six NT. At D_in 120 um the model is nearest the thesis at NT 8 and NT
10, and furthest at NT 12.
