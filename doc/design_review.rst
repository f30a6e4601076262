Design review
=============

The architecture of domlay was reviewed once before any design work, against
the requirements and the locked specification. The review found twelve faults,
and the architecture was fixed for each without easing a requirement or a
limit. This table keeps each finding with its fix and with the test or run
that covers it. Severity is as the review gave it.

Issue 2 built the SKY130 rule table, the finger rows of ``domlay/mos.tcl``,
the tie rings of ``domlay/guard.tcl``, the mirror of ``domlay/mirror.tcl``,
the SKY130 gallery, its sign-off configuration and the mirror benches. Of the
twelve findings only 5 and 8 are covered now, and 5 only in part. Where the
covering part is not built yet, the row names that part and its row in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A common-source stage with a PMOS load feeds a follower inside the
       loop. At ss, 85 C and 1.14 V on SG13G2 its drain must sit at 1.18 V,
       and the load keeps 73 mV, with loop gain 1.2 and 54.8 dBOhm. On SKY130
       at 1.71 V the load keeps 142 mV and gives 56.7 dBOhm.
     - blocking
     - That stage is not used. The core keeps the follower out of the loop's
       headroom, as an inverter stage or with feedback from the gain stage's
       own drain.
     - ``tia/size.py`` refuses a design with less than 100 mV above
       saturation at the slow corner, tested with a case just past that
       bound, and prints its margins at every corner. Not built yet, pending
       ``domlay:tia:sky130`` and ``domlay:tia:sg13g2``.
   * - 2
     - res_xhigh_po moves about −8 % at 85 C and +11 % at −40 C, in the same
       sense as the loop gain. With a loop gain of 2.1 to 9.4 the
       transimpedance spreads 4.1 dB against a 3 dB window.
     - serious
     - ``tia/size.py`` sets Rf from the target transimpedance and the loop
       gain at each corner, and requires a loop gain of at least 6 at the
       slow corner.
     - The corner table of ``tia/size.py``, and spec:zt_high at three
       corners and 40 samples. Not built yet, pending
       ``tia_sky130:spec:zt_high``, ``tia_sky130:spec:zt_high_mc`` and the
       same rows of tia_sg13g2.
   * - 3
     - The range switch on SG13G2 at 1.14 V. A 10 um NMOS measures
       1.53 kohm, so 33 ohm takes about 460 um with 260 fF of
       off-capacitance on the input. At the output end its resistance swings
       from 40 to 7 ohm over the 0.3 V swing, about 2 % HD2.
     - serious
     - The switch sits at the branch end facing the amplifier input, or the
       branch is enabled by its bias. Its on-resistance and off-capacitance
       at the slow corner enter the budgets.
     - The switch table of the sizing study in ``tia/size.py``, and
       spec:thd_low and spec:bw_high at every corner. Not built yet, pending
       ``tia_sg13g2:spec:thd_low``, ``tia_sg13g2:spec:bw_high`` and the same
       rows of tia_sky130.
   * - 4
     - The T-coil's halves are in series aiding, but the transformer's
       T-network (L1 = Lp − M) gave Lp + Ls − 2M end to end instead of
       Lp + Ls + 2M. At k = 0.5 the coil came out three times too large, and
       a T-network inserted with couplings counted M twice.
     - serious
     - One sign convention. The simulated model is two inductors and one
       coupling. The T-network is reported in the T-coil's own form,
       L1 = Lp + M with a centre branch of −M.
     - A test of the end-to-end inductance with the tap open against the
       Neumann integral over the whole path, a test that each stitched
       netlist holds exactly two inductors and one coupling per coil, and
       the coupling_sign_flipped fault. Not built yet, pending
       ``domlay:model:builder``, ``domlay:model:neumann`` and
       ``domlay:fault:coupling_sign_flipped``.
   * - 5
     - About 180 ngspice processes and 430 transients for each TIA
       configuration, plus faults, did not fit 60 minutes on 2 cores under
       the plan's wall-clock budget.
     - blocking
     - The budget is counted in core-minutes, 90 in all. Transients settle
       in two periods with the DC photocurrent in the operating point, the
       range search is a five-step bisection inside one ngspice process, and
       each fault rebuilds only its cell and kit.
     - ``doc/build_times.rst`` records the build and test step times with
       the run that made them. The ``.ci/run`` timed on two cores before the
       first TIA lands is still open, pending
       ``domlay:tia:two_core_timing``.
   * - 6
     - Magic extracts no device, or a negative width, from rm5 drawn on a
       45-degree side. Half of an octagon's sides are at 45 degrees, so with
       rectangles only the netlist keeps about 46 % of the winding's
       resistance.
     - blocking
     - rm5 is drawn only as rectangles on the horizontal and vertical sides.
       The plain metal's resistance reaches every simulated netlist, from
       Magic or added by the bench.
     - ``signoff extract`` on one whole ring in the first coil issue, and
       spec:coil_rdc. Not built yet, pending ``domlay:cells:coil`` and
       ``domlay_sky130:spec:coil_rdc``.
   * - 7
     - The SG13G2 LVS deck cuts TopMetal1 and TopMetal2 under IND out of its
       connectivity. A CT underpass under a marker is an open, and a shorting
       bridge under a marker passes LVS unseen.
     - blocking
     - An inductor2 marker on each arc stops the kit's deck, so the whole
       SG13G2 T-coil is marked as one inductor3. An own connectivity check with IND
       ignored, against the geometry record, is a standing SG13G2 check. The
       SG13G2 transformer's LVS is expected to stay open under a 'tool:' row
       unless the trial finds a scheme that is served.
     - The trial on the smallest T-coil in the SG13G2 coil issue, and
       the shorted_turn fault planted on a marked side and on plain metal.
       Not built yet, pending ``domlay:check:coil_connectivity``,
       ``domlay:fault:shorted_turn`` and
       ``domlay_sg13g2:faults:shorted_turn``.
   * - 8
     - A [[fault]] whose target row is still open makes signoff ask for a
       CONFIG:faults:NAME row, which the locked list did not hold. A wildcard
       row such as zt_high* hid a regression of a met zt_high while
       zt_high_mc was open.
     - blocking
     - The locked list names exact items, including the CONFIG:faults:NAME
       rows. The project keeps only rows under which something fails.
     - signoff's lock and faults checks on every CI run, and
       ``signoff/pending``, which names exact items. In place now.
   * - 9
     - On SG13G2 the coil's capacitance and resistance in the simulated
       netlist came from the model builder, so coil_cap and coil_rdc
       compared the builder with itself.
     - serious
     - The SG13G2 netlist comes from Magic on a copy with the coil's leads
       cut at the marker's edge, keeping Magic's coil R and C. Each half's
       resistance comes from centre-line code that shares nothing with the
       model builder.
     - spec:coil_rdc and spec:coil_cap on SG13G2, and a planted factor of 2
       in a capacitance table, which must fail coil_cap. Not built yet,
       pending ``domlay_sg13g2:spec:coil_rdc`` and
       ``domlay_sg13g2:spec:coil_cap``.
   * - 10
     - Snapping each chamfer on its own put 44 of 99 diagonal gaps of the
       thesis grid under 1.6 um on SKY130 met5, the worst at 1.598 um, and
       30 of 99 under 2.0 um on SG13G2. An opening limit of 6 (W + S)
       rejected the thesis's own grid points.
     - blocking
     - Integer diagonal offsets are chosen so that no diagonal width or gap
       is below W or S. The opening limit is computed from the crossing
       geometry. The figure of about 6 (W + S) in Monolithic Transformers
       for RF Electronics, section 4.4, is a guide only.
     - A test that measures every diagonal width and gap of the drawn coil,
       DRC of the gallery, and the trend report, which prints rejected
       points. Not built yet, pending ``domlay:cells:coil`` and
       ``domlay:model:trends``.
   * - 11
     - In T-coil mode the coil can't be mirror-exact, and no winding has an
       inner end, because the mirror swaps each winding's two ends.
     - serious
     - The joint and the CT lead run on the underpass along the axis and form
       the one recorded asymmetric region. The symmetry check mirrors
       everything else, and the model includes the lead.
     - The symmetry check on a T-coil of the gallery, and the
       coil_asymmetric fault. Not built yet, pending
       ``domlay:cells:tcoil``, ``domlay:check:coil_symmetry`` and
       ``domlay:fault:coil_asymmetric``.
   * - 12
     - In transformer mode each winding is a chain of equal resistors, so an
       exchange of P1 with P2 leaves the netlist unchanged and passes LVS.
     - serious
     - The coil check compares each port label with the geometry record.
       The LVS case is kept as a listed miss.
     - A planted P1/P2 exchange that the coil check rejects, and the LVS
       case in ``tests/misses``. Not built yet, pending
       ``domlay:cells:coil`` and ``domlay:check:coil_connectivity``.
