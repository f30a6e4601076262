Design review
=============

The architecture of domlay was reviewed once before any design work, against
the requirements and the locked specification. The review found twelve faults,
and the architecture was fixed for each without easing a requirement or a
limit. Three cases read from the plan outside that review, in issue 9, then
changed the TIA description and brought the zt_low rows and the two-point
bw_low into the lock. A second round on the TIA read the changed description
and the locked rows and found eight more faults, numbered 13 to 20, and a
third round on the coil in simulation found five more, numbered 21 to 25.
The three tables keep each finding with its fix and with the test or run
that covers it. Severity is as the review gave it.

Issue 2 built the SKY130 rule table, the finger rows of ``domlay/mos.tcl``,
the tie rings of ``domlay/guard.tcl``, the mirror of ``domlay/mirror.tcl``,
the SKY130 gallery, its sign-off configuration and the mirror benches. Issue
3 built the coil of ``domlay/coil.tcl`` on SKY130 with its checks and faults,
and issue 5 on SG13G2 with its connectivity check and own extraction. Issue
6 built the coil model builder with its Neumann check, the coil bench and
the trend report. Issue 21 mended the model's capacitance and inductance,
added the FastCap2 check, wide buses and the coil sweep. Of the twelve
findings of the first round, 7, 8 and 12 are covered now, and 4, 5, 6, 9, 10
and 11 in part. Findings 13 to 20 concern the TIA, which is not built, so
none of them is covered yet. Of the third round, 23, 24 and 25 are covered,
and 21 and 22 wait for the TIA. Where the covering part is not built yet, the row names
that part and its row in ``signoff/pending``.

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
     - ``tests/test_coil_agreement.py`` holds the end-to-end inductance
       with the tap open against the Neumann integral over the whole path
       from A to B on every gallery T-coil, ``tests/test_coil_model.py``
       that the model's subcircuit holds exactly two inductors and one
       coupling, and both domlay configurations plant the
       coupling_sign_flipped fault (Coil model builder). No bench stitches a
       coil into a netlist yet, so the test of each stitched netlist comes
       with the TIA, pending ``domlay:tia:sky130`` and
       ``domlay:tia:sg13g2``.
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
     - ``signoff extract`` on the 1:1 coil in issue 3: the netlist keeps
       40 % of the ring's resistance and no plain metal, and "rc" crashes
       Magic (Octagonal interleaved coil, Extraction of the plain metal).
       The coil bench adds the remainder, and spec:coil_rdc passes on
       SKY130 with a worst error of 1.50 % (Coil model builder, Comparison
       with the extraction).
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
     - The trial on the smallest T-coil in issue 5, where the deck
       extracted an inductor3 from each drawn T-coil and lvs passed, and a
       TopMetal1 bridge under the marker passed lvs unseen (Octagonal
       interleaved coil, LVS recognition). The shorted_turn fault planted
       on a marked side and on plain metal is caught by lvs on SKY130. On
       SG13G2 it is planted as a TopMetal2 and as a TopMetal1 bridge, both
       caught by ``checks/coil_connectivity.py``, and the TopMetal2 one by
       lvs too. The transformer's lvs stays open under 'tool:' rows.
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
     - The extraction is ``domlay/coil_extract.py`` since issue 5, with a
       hand calculation of a T-coil's halves and a comparison with Magic's
       capacitance of the uncut coil (Octagonal interleaved coil, Extraction
       on SG13G2). Magic finds no resistance on the coil, so the leads'
       resistance outside the marker is not in it. spec:coil_rdc passes on
       SG13G2 with a worst error of 0.83 %. spec:coil_cap compares the
       model's share of the capacitance that Magic extracts since issue 21
       (finding 23), and is met on SG13G2 at 9.65 %. A factor of 2 planted
       in the winding layer's fringe of a copied table fails a capacitance
       figure that meets coil_cap (``tests/test_coil_bench.py``).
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
     - ``tests/test_coil_geometry.py``, which measures every diagonal width
       and gap of each drawn gallery coil, DRC of the SKY130 gallery, and
       the trend report of ``make trends``, which prints rejected points.
   * - 11
     - In T-coil mode the coil can't be mirror-exact, and no winding has an
       inner end, because the mirror swaps each winding's two ends.
     - serious
     - The joint and the CT lead run on the underpass along the axis and form
       the one recorded asymmetric region. The symmetry check mirrors
       everything else, and the model includes the lead.
     - ``checks/coil_symmetry.py`` on tcoil_2x2 in ``make checks``, and the
       coil_asymmetric fault in domlay_sky130. The model counts the lead in
       both paths, tested on the T-coil's path from A to B in
       ``tests/test_coil_model.py``.
   * - 12
     - In transformer mode each winding is a chain of equal resistors, so an
       exchange of P1 with P2 leaves the netlist unchanged and passes LVS.
     - serious
     - The coil check compares each port label with the geometry record.
       A marked section at each winding's first port makes the exchange
       visible to LVS.
     - ``checks/coil_ports.py``, whose test rejects an exchange of P1 and P2,
       and the LVS case ``tests/test_coil_lvs.py``, which passes since the
       ports became polar (Octagonal interleaved coil, LVS recognition). The
       ports_swapped fault is caught by lvs on SKY130 and by the port check
       on SG13G2.

Second round
------------

One reviewer who had no part in the plan read sections 8 to 10 of the domlay
architecture after the changes of issue 9, with the locked rows, and checked
a few numbers with single operating-point and AC runs of the kits' models.
The findings are those of Design review of the domlay architecture, section
Second round: the TIA after the outside cases. psrr_high is a stretch row,
which signoff prints and does not gate, so it has no row in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - No row measured the low range's gain. A low-range branch that never
       conducts leaves the low range at 1 kohm, so its bandwidth, THD and
       current repeat the high range, and dr still passes, because 125 uA
       rms is 0.354 Vpp at 1 kohm.
     - serious
     - The lock holds zt_low and zt_low_mc, 46.5 to 49.5 dBOhm on both kits.
       range_switch_open, which leaves the low-range branch unconnected, is
       added with the TIA as a fault of the project's own.
     - The ac bench's zt_low figure, and the range_switch_open fault, which
       spec:zt_low must fail. Not built yet, pending
       ``tia_sky130:spec:zt_low``, ``tia_sky130:spec:zt_low_mc`` and the
       same rows of tia_sg13g2.
   * - 14
     - bw_low was found at zero photocurrent only. At full scale the low
       range sinks 0.6 mA and its output sits 150 mV lower, which on a
       1.14 V supply can cut the bandwidth unseen.
     - serious
     - bw_low is the lesser of the bandwidths at zero and at full-scale DC
       photocurrent, 0.15 V over the measured low-range transimpedance. The
       sizing code budgets loop gain and bandwidth at both points.
     - The ac bench's bw_low at both points, and a bench test that the
       second point moves the output by 150 mV. Not built yet, pending
       ``tia_sky130:spec:bw_low``, ``tia_sky130:spec:bw_low_mc`` and the
       same rows of tia_sg13g2.
   * - 15
     - At 10 MHz the feedback resistor holds the self-biased inverter's
       input at its output, so the output carries gmp/(gmn + gmp) of the
       supply ripple. That is about 6 dB of rejection against the 20 dB
       psrr_high row, and no sizing of the inverter lifts it.
     - minor (stretch row)
     - A common-source core with a vdd-referenced current-source load is
       preferred wherever it meets the binding rows. The sizing study
       prints supply rejection at 10 MHz for every candidate core.
     - The sizing study's printout, and psrr_high. Not built yet, pending
       ``domlay:tia:sky130`` and ``domlay:tia:sg13g2``.
   * - 16
     - The load's gate comes from an on-chip diode and reference, which
       passes about a quarter of the supply ripple to the gate. Rejection
       is then 14.4 dB on SG13G2 and 13.2 dB on SKY130 at ss_hot, even with
       a loop gain of 13.
     - serious for the reason of the change
     - The gate is filtered to vdd. 50 kohm with 2 pF to vdd gave 26.4 dB
       on SG13G2 at ss_hot. The sizing code computes supply rejection on
       the whole schematic with its bias and output.
     - The sizing study, and psrr_high. Not built yet, pending
       ``domlay:tia:sky130`` and ``domlay:tia:sg13g2``.
   * - 17
     - No follower fits after the loop at ss_hot. The loop holds the core's
       drain near the NMOS Vgs, 0.8 V on SKY130 and 0.55 V on SG13G2, so a
       PMOS follower needs 1.18 V of a 1.14 V supply on SG13G2 and about
       2.0 V of 1.71 V on SKY130. An NMOS follower's output falls below
       ground at the bottom of the swing.
     - serious
     - The output is taken at the core's drain with the 50 fF load inside
       the loop's budget, unless an AC-coupled or level-shifted stage is
       shown to keep 100 mV above saturation at both ends of the swing.
     - The headroom budget of ``tia/size.py`` at both ends of the THD
       swing, tested with a case just past it. Not built yet, pending
       ``domlay:tia:sky130`` and ``domlay:tia:sg13g2``.
   * - 18
     - The zt_low budget counted only the resistor's temperature
       coefficient. rppd moves by about 10 % either way with the SG13G2
       resistor corners, and an NMOS switch at the amplifier input is near
       threshold at ss_hot, where 100 um of it spreads the low range by
       4.4 dB.
     - serious
     - The budget takes each corner's own resistor model and the switch's
       on-resistance at the slow and at the fast corner. A PMOS switch and
       a transmission gate are compared with the NMOS switch.
     - The zt_low budget of ``tia/size.py``, tested with a case just past
       it, and spec:zt_low at every corner. Not built yet, pending
       ``domlay:tia:sky130``, ``domlay:tia:sg13g2``,
       ``tia_sky130:spec:zt_low`` and ``tia_sg13g2:spec:zt_low``.
   * - 19
     - The plan claimed that a 100 ohm switch fails zt_low. With Rf of
       1165 ohm and a 384 ohm branch, 100 ohm gives 48.7 dBOhm at tt,
       inside the window. About 160 ohm is caught.
     - minor
     - The claim is removed. The TIA reference page states the switch
       resistance that spec:zt_low catches for the final sizing.
     - The TIA reference page. Not built yet, pending
       ``domlay:tia:sky130`` and ``domlay:tia:sg13g2``.
   * - 20
     - The DC photocurrent of thd_low was a fixed 0.6 mA. It is 0.15 V over
       the low range's transimpedance, 0.72 mA at 46.4 dBOhm.
     - minor
     - The thd and ac benches and the sizing code define it so.
     - The thd and ac benches. Not built yet, pending
       ``tia_sky130:spec:thd_low``, ``tia_sky130:spec:bw_low`` and the same
       rows of tia_sg13g2.

Third round
-----------

One reviewer who had no part in the changes read the whole plan after the
coil's tap moved, its transformer ports became polar, and Magic was found to
extract no coupling on 45-degree edges. The findings are those of Design
review of the domlay architecture, section Third round: the coil in
simulation and its capacitance. Findings 21 and 22 concern the coil's
capacitance in the TIA's benches, which issue 22 builds.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - After extraction only about half of the between-winding capacitance
       reached the benches. On SG13G2 the bar joins a T-coil's halves into
       one net, so Magic extracts none between them. On SKY130 an inductor
       inserted at the port puts every plain-metal node of the chain at the
       far end's voltage, so Magic's coupling sees almost no voltage.
     - serious
     - One placement rule for coil capacitance at every level. On SKY130
       each inductor goes in at the chain node nearest the middle of its
       winding, and on SG13G2 the bench adds the model's whole
       between-winding capacitance. The T-coil study spans 0.5 to 1.5 times
       the model's value.
     - The bench test that each stitched netlist holds each capacitance
       once, and the T-coil study, both in issue 22. Not built yet, pending
       ``domlay:tia:sky130`` and ``domlay:tia:sg13g2``.
   * - 22
     - The T-coil's between-winding capacitance was put across A and B only.
       With voltage linear along a 1:1 T-coil the energy-equivalent network
       is about a sixth of the total across each of A-B, A-CT and CT-B.
     - serious
     - Each facing segment pair's capacitance goes to the nearer end of each
       winding along its path, split at the middle.
     - The same bench test, and a hand calculation of a 1:1 T-coil's three
       capacitors in the model's tests, both in issue 22. Not built yet,
       pending ``domlay:tia:sky130`` and ``domlay:tia:sg13g2``.
   * - 23
     - coil_cap, open under a 'tool:' row that nothing could close, would
       have kept release 1 from ever being cut.
     - serious
     - The model reports the share that Magic extracts, by Magic's
       conventions, and coil_cap compares that share. FastCap2 holds the
       whole model.
     - The coil bench compares the model's magic_capacitance_f with the
       extraction. spec:coil_cap is met on SG13G2 at 9.65 % and stays open
       on SKY130 at 34.98 % on coil_4x5_w10p995, where Magic also takes the
       bounding rectangles of its 45-degree tiles as the overlap at the
       crossings (``signoff run signoff/domlay_KIT.toml -D polarity=n --only
       pex,spec`` at commit b5e3f93, Coil model builder, Comparison with the
       extraction). ``checks/coil_fastcap.py`` holds the whole model to
       FastCap2 on four coils in ``make checks`` and on every gallery coil
       in ``make fastcap``, with its tests in
       ``tests/test_coil_fastcap.py`` (Coil model builder, Field solver
       check). It found the whole model 44 % low between SG13G2's windings
       with Magic's sidewall rule, and the model now takes that coupling
       from a cross-section solve (``tests/test_section.py``).
   * - 24
     - The ports_swapped fault had no row in the plan's fault table, and the
       transformer's port marker would break a symmetry check that read it.
     - minor
     - ports_swapped is in the fault table. The port marker is the
       transformer's only asymmetry and the symmetry check does not compare
       it.
     - The ports_swapped fault, caught by lvs in domlay_sky130 and by the
       port check in domlay_sg13g2 (7 of 7 faults caught by ``signoff run
       signoff/domlay_sg13g2.toml -D polarity=n --only lvs,faults`` at
       commit 713bfbc). The symmetry check leaves out the port_marker layer
       (Octagonal interleaved coil, Layout checks).
   * - 25
     - The model has no vertical via sections. The tap puts one in the path
       that both halves share, where its inductance counts against M. On
       SG13G2's tcoil_1x1 a field solve puts M 8 % below the model's.
     - minor
     - Via columns are vertical bars in the Greenhouse sum and the Neumann
       check.
     - Via columns in both, with a column's self-inductance against the
       integral over its section in ``tests/test_coil_model.py`` and
       ``tests/test_neumann.py``. The Greenhouse sum also takes the exact
       mean distance of rectangular sections, Hoer and Love's self-inductance
       of a bar and 3 by 3 filaments at corners, and agrees with the Neumann
       check within 0.32 % on every gallery coil. SG13G2 tcoil_1x1's M went
       from 28.62 to 26.10 pH, and its Lp from 55.59 to 57.42 pH (Coil model
       builder, Inductance).

Probes of the outside cases
---------------------------

Issue 9 asked for the shortest simulation that shows each of its three
cases. The decks in ``tia/probes/`` are probes of plan-level cores on SKY130
at the typical corner and 1.8 V, not the TIA, and every TIA row stays on
``signoff/pending``. Each deck has the 200 fF photodiode with its current
source, the 50 fF load and 1 kohm of feedback, and prints a hand calculation
from its operating point beside each simulated figure.

The common-source core is a 100 um by 0.15 um nfet_01v8 with a 160 um by
0.5 um pfet_01v8 load. The load's gate comes from a 10 um by 0.5 um PMOS
diode over 1 kohm, through 50 kohm with 2 pF to vdd. The inverter core is a
120 um nfet_01v8 and a 240 um pfet_01v8, both 0.15 um long. Each core draws
about 3.5 mA. The low range adds a 285 ohm branch through a 100 um by
0.15 um NMOS switch at the end facing the input, 250 ohm in all with the
switch's 48 ohm. The decks draw no junction areas, T-coil or wiring, so
their bandwidths lie far above the TIA's and only a change between two runs
counts.

.. list-table::
   :header-rows: 1
   :widths: 5 18 27 22 28

   * - Case
     - Deck
     - Figure
     - Hand calculation
     - What it shows
   * - 1
     - ``range_switch.sp``
     - zt_low 46.12 dBOhm with the switch on and 59.11 dBOhm with it dead.
       At 125 uA rms the dead range gives 0.318 Vpp at 0.12 % THD.
     - 47.96 and 60 dBOhm for the feedback network alone, 46.14 and
       59.13 dBOhm with the core's gm and ro. 0.354 Vpp at 1 kohm.
     - The case holds. A dead switch leaves the low range 9.6 dB above the
       49.5 dBOhm limit, which zt_low catches. At the input that dr needs
       the dead range stays far below 1 % THD, so thd_low and dr pass it.
       The working range lies 1.8 dB under its network because gm R is only
       about 7.5 at 250 ohm, so the sizing must set the resistors from the
       loop gain.
   * - 2
     - ``low_range_photocurrent.sp``
     - Full-scale photocurrent 0.742 mA, output 0.154 V lower. bw_low
       7.81 GHz at zero and 7.93 GHz at full scale.
     - 0.6 mA at 250 ohm, and 0.15 V. A transient with a 1 uA sine at
       7.81 GHz gives 42.81 dBOhm, against 43.12 dBOhm 3 dB below the
       10 MHz figure.
     - The case does not show on this core at tt. The NMOS carries the
       extra current with gm rising from 30.0 to 32.5 mS, so bandwidth
       rises and the zero point is the lesser. The current is 0.15 V over
       the measured 46.1 dBOhm, as finding 20 says.
   * - 3
     - ``supply_rejection.sp``
     - Supply rejection 7.38 dB for the inverter core and 30.82 dB for the
       common-source core.
     - 7.67 dB from gmp/(gmn + gmp). 30.87 dB from the load's output
       conductance and the filtered gate's ripple.
     - The case holds. The inverter core falls 12.6 dB short of the 20 dB
       row, and the common-source core with its filtered load clears it by
       10.8 dB.

The figures are from ngspice 45 with the kit's combined model library, run
from the top of the repository by::

   for deck in range_switch low_range_photocurrent supply_rejection; do
       PDK_ROOT=/opt/pdk OMP_NUM_THREADS=1 ngspice -b tia/probes/$deck.sp
   done

The slow corner and SG13G2, where case 2 has less headroom, were not probed.
