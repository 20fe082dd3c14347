Design review
=============

The design of onloaddelay is planned in the architecture. Before it is built,
reviewers who had no part in writing it receive only the specification and the
architecture. They work concrete cases through the plan step by step, with real
drivers, nets and corners, recompute its budgets, and report only faults that
they can show with a failing case. The plan is then fixed. Later work that
changes the architecture is reviewed in the same way before it is built.

The first round produced O1 to O5 (ordinary operation), L1 to L4 (limits,
errors and mode changes), B1 to B5 (budgets) and the minor findings OM, LM and
BM of the same three groups. O1 and L1 were rerun in ngspice before the plan
was fixed. The slew findings O2, O3 and B2 agree with the DMP code of OpenSTA,
which also takes the driver slew from the pi waveform, and the other findings
were checked by reading and arithmetic. R1 to R5 come from a second review of
the fixed plan. They were found by reading the plan against the specification,
and nothing was simulated for them. D1 to D5 and DM1 to DM2 come from the review of
the changed plan, which replaced the pi by a three-section ladder and the
Thevenin source by a model of the driver's stages. G1 to G5 come from the third
round, on the plan changed for receiver gates in the reference, the receivers'
CCS capacitance, SPEF as extractors write it, a faster stepper and CCS driver
tables, and were checked against a probe with the receivers as gates. V1 is
the finding of that probe which started the third round.

The characterisation path (cells, decks, Liberty writer and sign-off in CI) is
built. It was then read and run with bad input of every kind, and the faults
found are P1 to P15. The calculator was then tried as a new user would, on
hand-written nets and an integrator's extracted SPEF, and the faults found are
E1 to E16. Each repair of E1 to E16 was then undone in a scratch copy, one at a
time, and the tests run; E17 to E20 are the repairs that no test caught. Every
other part is not built yet. A finding that concerns
such a part stands on the pending list ``signoff/pending`` until its test
passes, so you can see in the CI output which fixes are still unbuilt. For
these rows the covering test is the planned test of that part.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 24 18 12

   * - ID
     - Case
     - Severity
     - Fix
     - Covered by
     - Status
   * - O1
     - ``onloaddelay__inv_hvt_16`` as one nfet (w=0.65, ``mult=16``) drives
       like an x1 cell. Rise Rd is about 5.8 kohm instead of 630 ohm, input
       capacitance 2.3 fF instead of 33 fF, and the mismatch is a quarter of
       the right value. In ngspice ``mult=16`` drew one device's current and
       ``m=16`` sixteen times it.
     - serious
     - Every device is written with both ``m=N`` and ``mult=N`` (the
       architecture, section Cells).
     - ``tests/test_cells.py``. The x16 on-current must be sixteen times the x1
       within 2% in ngspice. Measured at tt, 1.8 V, 25 C: 16.00 for the hvt
       nfet, the hvt pfet and the lvt pfet, and 1.00 with ``mult=16`` alone.
     - Fixed in the cell generator.
   * - O2
     - 1000 um of met1 with 36 fF of sinks (C1 19 fF, C2 102 fF, R 581 ohm), x8
       rise, Rd 1.26 kohm, TR 100 ps. The pi output reaches 80% at 318 ps, when
       a lumped 121 fF is at 82.5%. The matching Ceff is 131 fF, outside the
       bracket [C1, C1 + C2].
     - serious
     - The root search widens its upper bound until the residual changes sign,
       up to four times C1 + C2, and fails the net beyond that (the
       architecture, section Effective capacitance).
     - ``tests/test_ceff.py``: the O2 pi crossing 80% at 318.7 ps gives Ceff
       131.27 fF against a numeric solution, and a pi whose root lies 0.01%
       past four times its total fails while one 0.01% before it is found.
       Driver-pin bench.
     - Fixed in ``onloaddelay/ceff.py``.
   * - O3
     - x16 hvt rise (Rd 630 ohm) into 4 mm of met1 (C1 56.5 fF, C2 282.5 fF, R
       1714 ohm, TR 95 ps). The Thevenin source into the pi gives a 254 ps
       slew. A lumped 247 fF matched at 80% gives 218 ps (-14%) and the table
       230 ps (-9.5%).
     - serious
     - The plan first took the slew from the Thevenin source into the pi, and
       R4 showed that this still misses. The driver slew now comes from the
       stage model driving the three-section ladder (the architecture, section
       Driver stages), and the table transition at the ladder's Ceff is
       printed for comparison only.
     - ``pin_slew_share`` rows of both driver-pin benches, at most 0.083 at
       every corner in the two-core CI run of commit a0b5f0c.
     - Fixed by the stage model.
   * - O4
     - A 50-sample sigma has a relative standard error of 10.1%. An exact
       sensitivity estimate then misses the 20% bound with 4.8% probability per
       arc class, and about 59% of CI runs miss on one class. Fixed seeds make
       the miss permanent.
     - serious
     - The 20% bound is judged on the 200-sample full run. CI compares on the
       same draws, with every sample printing its ``delvto`` values for the
       sensitivity model to predict (the architecture, section Variation).
     - LVF test, on the same 50 draws in CI and on 200 samples in the full run.
     - Fixed in the plan. LVF not built yet, on the pending list.
   * - O5
     - OpenSTA takes the max field of an SDF triple for max analysis, so a
       triple of mean minus and plus three sigma adds three sigma to every
       stage. Three buf_lvt_4 stages on 1 mm nets gain about 6.6% a stage.
     - serious
     - The mean is written in all three fields. Sigma goes to the CSV and the
       LVF tables (the architecture, section Per-point sigma).
     - Timed-path bench with the SDF. SDF values against the calculator CSV.
     - Fixed in the plan. SDF not built yet, on the pending list.
   * - OM1
     - The plan allowed one residue of the pi response to be negative. For an
       RC pi model both are always positive.
     - minor
     - Plan corrected. The code still sums the two exponentials, because cosh
       overflows at large beta t.
     - ``tests/test_ceff.py``: both residues of the pi positive and equal to
       the hand formula, and Ceff against a numeric (Radau) solution at one
       shielded point in each regime.
     - Fixed in ``onloaddelay/ceff.py``, whose residues come from the
       network's modes and are positive for every RC load.
   * - OM2
     - An LVF test that reads ``build/lvf/`` cannot see the rise-into-fall
       fault of the Liberty writer.
     - minor
     - The test reads the ``ocv_sigma`` tables back from the written Liberty.
     - LVF test and the rise-into-fall ``[[fault]]``.
     - Fixed in the plan. LVF not built yet, on the pending list.
   * - OM3
     - Separate percent and picosecond rows for a bench can leave one row
       empty.
     - minor
     - Each bench prints its worst delay and slew error as a share of the bound
       (error over the larger of 5% and 2 ps), held at 1 or less.
     - Driver-pin benches: ``pin_delay_share``, ``pin_slew_share`` and
       ``ceff_delay_share`` (over 10% or 4 ps), with ``tests/test_bench.py``
       just inside and just past each bound.
     - Fixed in the benches. The sink figures wait for S2P, on the pending
       list.
   * - L1
     - inv_16 fall, 53 ps input, 4 mm of met1 with a 9 fF sink (C1 58.0 fF, R
       1760 ohm, C2 290 fF). Ceff converges to 69.6 fF (Rd 241 ohm, TR 51 ps,
       t0 7.5 ps). Pin delay is 45.1 ps into the 400-segment line and 48.5 ps
       into the pi (+7.7%), with the slew 20% short. The ngspice rerun gave
       44.8 and 48.3 ps, slews 50.8 and 40.6 ps.
     - serious
     - The pi result is kept and reported. The calculator times a three-section
       ladder matched to y1 to y7 (the architecture, section Reduced
       load), which the second review round measured at 0.26% on the
       long lines.
     - Reduction playback in ``tests/test_playback.py``: each CI driver into
       each verification net, full tree against pi, two- and
       three-section ladder, the three-section ladder held to 0.5% or
       0.2 ps (``reports/reduction_playback.md``).
     - Fixed for the reduction. The Ceff and driver-pin parts are on the
       pending list.
   * - L2
     - Far end of 4 mm of met1 with a 9 fF sink. Elmore is 637 ps and the two
       S2P time constants sum to 547 ps, so one residue is negative and the
       response dips to -0.09 vdd. Every line from 200 um to 4 mm dips. The 50%
       point is still 473 ps against 483 ps.
     - serious
     - The undershoot is accepted. A node is flagged only where a threshold is
       crossed more than once or a pole is not real and negative (the
       architecture, section Wire delay).
     - ``tests/test_wire.py``: the far end of long_04 at 40 ps dips to
       -0.077 of the swing, is not flagged, and its 50% time (470.97 ps
       against ngspice's 481.05 ps) and slew lie within the 5% or 2 ps
       bound. The S2P far-end bench (``s2p_far_end``) holds every sink of the
       verification nets with S2P by branches, whose third moment removes
       most of the dip (long_04's far end no longer dips below -0.001).
     - Fixed.
   * - L3
     - inv_16 rise, 122.5 ps input, 500 um of met1 with 150 fF of sinks (C1
       13.0 fF, R 409 ohm, C2 179 fF). Rd steps from 531 to 626 ohm at the 112
       fF index, and the passes alternate between Ceff 108.1 and 114.0 fF.
     - serious
     - The transition slope is blended between indices, so Rd is continuous in
       C. Alternating passes switch to a bracketed root search, and more than
       30 passes fail the net (the architecture, section Effective
       capacitance).
     - ``tests/test_ceff.py``: the same pi with buf_hvt_16 rising at 122.5 ps
       settles on a fixed point (85.79 fF, 10 passes), a synthetic arc whose
       Rd doubles between two indices alternates and bisects to a fixed
       point, and a count one past the pass limit fails with the last two
       values. Driver-pin bench.
     - Fixed in ``onloaddelay/ceff.py``.
   * - L4
     - clkinv_4 cell_rise of the kit with every second index dropped. Edge
       midpoints miss by up to 10.9% and a cell centre by 17.4%. A grid held to
       1.5% per axis can be 3% off at the centres.
     - serious
     - The grid study also simulates the centre of every grid cell (the
       architecture, section Verification).
     - Grid study at ss_n40C_1v60 and ff_n40C_1v80, grids committed in
       ``cells/grids.toml``.
     - Fixed in the plan. Grid study not built yet, on the pending list.
   * - LM1
     - One failed job left a whole corner's Liberty without cells.
     - minor
     - Only the failing cell is left out of that corner's file, and it is
       listed by name with its log excerpt (the architecture, section Job
       control).
     - ``tests/test_characterise.py``: a deck whose delay measure fails, and
       ngspice output that is garbled or cut short, each fail the cell and
       leave no Liberty file.
     - Fixed in the job runner and the Liberty writer.
   * - LM2
     - exp(TR/tau) overflows for small loads.
     - minor
     - For t > TR the form exp(-(t - TR)/tau) - exp(-t/tau) is used.
     - ``tests/test_ceff.py``: tau of 1e-18 s with a 100 ps ramp, with numpy
       overflow raised as an error, against a 40-digit reference.
     - Fixed in ``onloaddelay/ceff.py``.
   * - LM3
     - Thevenin playback into a capacitor at the grid indices repeats the fit
       and cannot fail.
     - minor
     - Playback is done between indices and into the full net.
     - ``onloaddelay thevenin`` and ``tests/test_thevenin.py`` play the source
       into a capacitor at every cell centre of each arc and edge of the CI
       sample at tt_025C_1v80, and ``onloaddelay thevenin --net`` plays the
       source fitted at the ladder's Ceff into the full tree of every
       verification net beside the transistor driver (a report).
     - Fixed.
   * - LM4
     - The plan gave no outcome where no TR of zero or more reproduces the
       table transition.
     - minor
     - The net fails by name and gets no value.
     - ``tests/test_ceff.py``: a table whose transition lies below Rd C ln 4
       raises NoRampError naming the arc, and ``tests/test_calculate.py``: a
       failed Ceff leaves its cells empty, names the reason in the row's
       flags, and the command exits with 1.
     - Fixed in ``onloaddelay/ceff.py`` and the calculator.
   * - B1
     - LVF was priced for 6 cells while the CI sample named 11, nand2's second
       arc and the larger anchors (8 and 22 devices) were left out, and
       sensitivity was given 60 s for 62 devices. Recounted, CI takes about 56
       min on two cores, and over 60 min if an anchor point costs double.
     - serious
     - LVF and sensitivity run on the six own inv and buf cells only, anchor
       points count twice, and every step is recounted to about 40 min. The
       sample shrinks if the margin drops below 25% (the architecture, section
       Budgets).
     - Step times of the first CI runs of this commit.
     - Recounted in the plan. Measured on two cores of this machine, CI took
       46 min (2781 s, commit a0b5f0c) with five cells, the stage tables, the
       driver-pin benches with their Ceff rows and the k=1 fault, and no LVF.
       That is one minute over the 45 minutes the margin allows, so the plan's
       LVF step needs the sample, its grids or the bench cost trimmed (see
       C2). On the pending list.
   * - B2
     - Twelve met1 lines of 1, 2 and 4 mm with input ramps of 30 to 100 ps
       under-report the slew by 6% to 17%. In five of them the 80% Ceff is
       above C1 + C2.
     - serious
     - Same fix as O2 and O3.
     - As O2 and O3.
     - Fixed with O2 and O3.
   * - B3
     - The error shares summed past the bound (interpolation 5%, pi 5%,
       Thevenin 1%, time step 0.2%) before any error of the Ceff method. On a
       nine-point load grid from 0.5 fF to 1.68 pF an inv_16 fall delay (close
       to 0.549 sqrt(C) - 0.047 ns) interpolates 3.6% low at 391 fF, which
       signoff accepts. A 1% relative Thevenin bound fails where a table delay
       is zero or negative.
     - serious
     - Shares of time step 0.5%, interpolation 1.5%, pi 1%, Thevenin 1% or 0.2
       ps and the rest for the method. The grid study simulates every interval
       midpoint at the extreme corners. Playback bounds are 1% or 0.2 ps (the
       architecture, section Verification).
     - Grid study, reduction and Thevenin playback tests, driver-pin bench.
     - Fixed in the plan. Grid study and Ceff not built yet, on the pending
       list.
   * - B4
     - The LVF sampling failure of O4, seen from the budget.
     - serious
     - Same fix as O4.
     - As O4.
     - Fixed in the plan. LVF not built yet, on the pending list.
   * - B5
     - The SDF bias of O5, seen from the budget.
     - serious
     - Same fix as O5.
     - As O5.
     - Fixed in the plan. SDF not built yet, on the pending list.
   * - BM1
     - The per-point sigma check allows a factor of 1.3 between two independent
       50-sample sigmas and fails by chance 6.6% of the time.
     - minor
     - The Monte Carlo run of the net reuses the LVF seeds.
     - Per-point sigma test on one long net.
     - Fixed in the plan. Per-point sigma not built yet, on the pending list.
   * - BM2
     - A committed full-run Liberty would make ``[[rebuilt]]`` compare
       50-sample with 200-sample sigma.
     - minor
     - The committed sample in ``lib/`` is the CI build of tt_025C_1v80.
     - ``[[rebuilt]]`` check of signoff in CI.
     - Fixed in the plan. LVF not built yet, on the pending list.
   * - BM3
     - The full-run estimate left out nand2's second arc. It takes about 55 min
       on eight cores, not 45.
     - minor
     - Estimate recounted in the plan.
     - Report of the full run, which names its commit and command.
     - Recounted in the plan. Full run not built yet, on the pending list.
   * - BM4
     - The rise-into-fall fault needs an arc whose rise and fall sigma differ
       by more than the bound.
     - minor
     - The CI sample holds inv_lvt_4, whose lvt pfet rise and lvt nfet fall
       differ most.
     - Rise-into-fall ``[[fault]]`` on the arc with the largest difference,
       named in its test.
     - Fixed in the plan. LVF not built yet, on the pending list.
   * - R1
     - Sink capacitors sit in the tree that writes both SPEF and SPICE. An
       integrator's SPEF holds wire capacitance only and the timer adds the
       Liberty pin capacitance, but ``calc`` adds none. On the 500 um met1 net
       with 150 fF of sinks it would time about 43 fF instead of 193 fF. On
       timed paths OpenSTA adds 150 fF of pins to a SPEF that holds them
       already, and ngspice adds real gates to a subcircuit that holds them
       already. Both see about 343 fF and agree, so the 10% path row passes on
       the wrong load.
     - serious
     - ``*CAP`` holds wire capacitance only and ``*CONN`` names each receiver's
       cell and pin. The net model adds each receiver's Liberty pin
       capacitance once, and the playback decks add it as a capacitor.
       ``calc`` and the path decks, when built, follow the same rule.
     - ``tests/test_nets.py``: a wire-only SPEF plus two receivers gives the
       wire capacitance plus both pin capacitances, by hand and from a
       Liberty file. ``tests/test_sta.py``: OpenSTA annotates every
       written SPEF.
     - Fixed in the nets. ``calc`` and the timed paths are on the pending list.
   * - R2
     - 2 mm line (C1 28 fF, C2 141 fF, R 857 ohm, Rd 630 ohm, TR 100 ps). A 10%
       rise of Rd moves the lumped delay at Ceff 73 fF by 3.0 ps, which is what
       the sigma table holds. It moves the 50% point of the C2 node by 7.5 ps
       (212.7 to 220.2 ps). A driver-pin sigma given as arrival sigma is about
       2.5 times too small.
     - serious
     - The net calculation is repeated with the delay and transition tables
       raised by their sigma tables, and each node's shift is its sigma.
     - Per-point sigma test against Monte Carlo, extended to a far sink.
     - Holds in an ideal-element ngspice run (C2 node 212.70 to 220.17 ps from
       the start of the ramp, lumped 73 fF +3.05 ps, pin +3.30 ps). Open, not
       built yet, and listed on the pending list.
   * - R3
     - A pin drives two met1 arms of 2 mm (1785 ohm, 169 fF) and 1 mm. The root
       admittance moments give time constants of 121 and 17 ps, set by the long
       arm, while the short arm's own dominant time constant is 31 ps. With a
       100 ps full ramp S2P gives 24.6 ps at the end of the short arm against
       35.3 ps for the distributed line (about 30% low). A far-end row on the
       farthest sink passes while the other sink is wrong.
     - serious
     - Arrival and slew are gated at every sink against ngspice with the
       transistor driver. Arrivals use enough poles for each node's response,
       and S2P stays as a reported column.
     - The driver-pin benches print ``sink_arrival_share`` and
       ``sink_slew_share`` over every sink of every verification net against
       the transistor driver and the receiver gates, held at most 1 at every
       corner for both drivers. calc takes a sink's arrival from the stepped
       network that keeps it with its receiver; S2P by branches (the tree cut
       at its branch points, each branch with its own poles) is the
       ``s2p_ps`` column and is held by the ``s2p_far_end`` bench at every
       sink. Before the cuts the short arm's case of this row was long_07 r1,
       5.92 of the bound; after, every sink lies within 0.54.
     - Partly held in an ideal-element ngspice run. The distributed line gives
       35.32 ps at the short arm's end (117.57 ps at the long arm's end), but
       the S2P evaluation of the plan gives 34.87 ps there, not 24.6 ps. Its
       fitted response at the short arm starts at -0.96 of the swing, so the
       rule of gating every sink is kept. Fixed: the sink rows and the sink
       gate are built, and the far-end bench holds S2P at every sink.
   * - R4
     - A driver that is a constant current over the first half of the swing and
       a resistor after it, on a 2 mm line (28 fF, 857 ohm, 141 fF), Rd 630 ohm
       (1.56 mA), 5 ps input. The true pin slew into the pi is 163 ps and the
       Thevenin source gives 179 ps (10%). With saturation over 60% of the
       swing the true slew is 146 ps and the error 23%. Playback into the full
       net checks delay only.
     - serious
     - The pin delay and slew come from a current-source model of each stage of
       the driver, with its DC current and two-port capacitance
       tabulated over both voltages (the architecture, section Driver
       stages). The Thevenin and Ceff result will still be reported.
     - ``tests/test_drive.py`` and the ``driver_pin_inv`` and
       ``driver_pin_buf`` benches of the sign-off configuration, which
       hold the pin delay and slew within 5% or 2 ps of the transistor
       driver on the full tree at every corner.
     - Fixed for the pin. The Thevenin source fitted at the ladder's Ceff, played
       into the full net at tt_025C_1v80 (``reports/thevenin_net.md``), misses
       the transistor driver's pin slew by up to +101% and its delay by up to
       +6.7%, so the Thevenin slew is reported and never used.
   * - R5
     - CI and the full run sample only tt_025C_1v80, so 17 of the 18 Liberty
       files carry no ``ocv_sigma`` tables. OpenSTA applies no cell variation
       at those corners, ``calc`` has nothing to look up, and the plan does not
       say what ``sigma_ps`` holds there. Nothing puts these corners on the
       pending list.
     - serious
     - The full run writes sensitivity sigma at the other 17 corners (about
       9200 s of CPU) and checks ss_n40C_1v60 by Monte Carlo. Where tables are
       missing, ``calc`` leaves the sigma empty and flags it.
     - LVF test at ss_n40C_1v60 in the full run. ``calc`` test at a corner
       without sigma tables.
     - Open, not built yet, and listed on the pending list.
   * - D1
     - The plan counted benches and stages for a nine-cell CI sample that CI
       does not build, with 7 stages where the sample has 6 and the k=1
       fault's reruns left out, about 59 min on two cores.
     - serious
     - The CI sample is the five cells CI builds, the benches hold its two own
       drivers, and the budget is recounted.
     - Two-core CI step times in the README, section Budget, with the
       driver-pin benches.
     - Fixed in the plan and measured.
   * - D2
     - buf_hvt_16's x16 output stage presents about 37 fF of gate to the
       internal node, of which the Miller table holds about 6 fF.
       Without the rest the first stage runs about 2.5 times too fast.
     - serious
     - Each stage carries its full two-port capacitance, and the first stage of
       a buffer is loaded by the second stage's input.
     - ``tests/test_drive.py``: the stage model against the transistor driver
       into the three-section ladder on every verification net (at most
       0.08 of the stage share at tt_025C_1v80). With the second stage's
       input capacitance left off the internal node, 30 of 96 cases
       missed, the worst at 4.74 of the share. The ``driver_pin_buf``
       bench holds buf_hvt_16 at every corner.
     - Fixed.
   * - D3
     - The stage model had a 2.5% share where the probe measured 3.0%, and the
       wire model 1% where the notes' 4 mm far end is 2.1% off.
     - serious
     - Shares from the measurements: time step 0.2%, ladder 0.5%, stage model
       3.5%, wire model 2.5% of the wire delay.
     - Time step: ``tests/test_characterise.py``. Ladder:
       ``tests/test_playback.py``. Stage model: ``tests/test_drive.py``
       at tt_025C_1v80. Wire model: ``wire_model_share`` of the
       ``s2p_far_end`` bench, printed beside the far-end share.
     - Time step, ladder and stage shares checked. The wire model measures
       1.07 of its share (long_05 r2 at 40 ps) and is on the pending list.
   * - D4
     - The gated Ceff delay comes from the ladder's iteration, so a k=1 patch
       in the pi's solver alone leaves it unchanged and the fault
       passes.
     - serious
     - One Ceff solver serves the pi and the ladder, the patch returns y1 for
       both, and the fault is judged on the 4 mm met1 line.
     - The k=1 ``[[fault]]`` (``tests/faults/no_shielding.patch``) on the
       Ceff delay row of buf_hvt_16, caught at every corner with shares from
       12.1 to 17.9, the worst on the 4 mm met1 line.
     - Fixed in ``onloaddelay/ceff.py`` (one ``solve`` for both loads).
   * - D5
     - On 4 mm of met1 driven by buf_hvt_16 the far end's sigma follows Rd
       times the whole 341 fF and the pin's follows Rd times a Ceff
       under 100 fF, so a patch that writes the pin sigma at every sink
       passes a pin-only check.
     - serious
     - The Monte Carlo runs measure the far sink too, and the calculator's sink
       sigma is held within a factor of 1.3.
     - The per-point sigma test on one net.
     - Open, per-point sigma is not built yet, on the pending list.
   * - DM1
     - Scaling the moments by abs(y2) / y1 divides by zero on a net with no
       resistance.
     - minor
     - A net whose y2 is zero within rounding is recognised before the scaling
       and reduced to one capacitor.
     - ``tests/test_moments.py``: the lumped net, and one tiny resistor just
       inside and just past the limit.
     - Fixed.
   * - DM2
     - The ladder's response to a source through Rd has the poles of D(s) + Rd
       s N(s), which move with Rd, not those of the Pade denominator
       D(s).
     - minor
     - ``ladder.ladder_poles`` takes Rd and returns the roots of D(s) + Rd s
       N(s).
     - ``tests/test_ladder.py``: the poles are roots of D(s) + Rd s N(s), and
       the dominant pole slows as Rd rises.
     - Fixed.
   * - V1
     - With every receiver of a verification net as its own transistor
       netlist, the calculator, which matched ngspice to 0.06 of the bound
       with capacitor receivers, missed 10 of 96 driver-pin delays at
       tt_025C_1v80 (worst +14.4%, medium_03, inv_lvt_4, 30 ps input, pin
       falling) and 14 of 96 slews (worst -10.8%, short_01), because a
       receiver's input capacitance changes over its edge and with its Miller
       charge.
     - serious
     - The driver-pin benches run the receivers as gates, each output loaded
       by four times its pin capacitance. The calculator steps the driver,
       the net and every receiver's own stages together, on the whole tree or
       on a reduction that keeps the pin and the sinks as node voltages.
       Liberty carries each input pin's CCS receiver capacitance.
     - The driver-pin benches with gates at every corner, and
       ``tests/test_receiverstudy.py`` (the receiver model alone).
     - Fixed. Worst pin delay 0.26 and slew 0.18 of the bound over both
       drivers and all corners.
   * - G1
     - medium_03 with inv_lvt_4, 30 ps input, pin falling: 87.5 ps with the
       receivers as gates and 100.1 ps with capacitors of their pin
       capacitance, so a table delay at a Ceff built on pin capacitances lies
       12.6 ps high, 1.44 of the 10% or 4 ps class bound.
     - serious
     - The notes' iteration takes every sink at its first receiver
       capacitance (``receiver_capacitance1`` of the pin's edge at the sink's
       slew). The pin-capacitance figure, which is OpenSTA's, goes to the
       correlation study.
     - Ceff row of the driver-pin benches with gates on every verification
       net, short_01 and medium_03 among them.
     - Fixed. The case measured 1.48 of the class bound with pin
       capacitances and the worst Ceff share with first capacitances is 0.80
       over both drivers and all corners.
   * - G2
     - With CCS driver tables, OpenSTA 3.1.0's ``ccs_ceff`` and ``prima``
       stop with error 1700 or 1720, because the kit header declares no
       supply named VDD.
     - serious
     - Every library carries ``voltage_map (VDD, supply)``, and a test times
       one net with ``prima`` and ``ccs_ceff`` and fails where either equals
       the DMP figure.
     - The CCS driver table test.
     - Open, not built yet, and listed on the pending list.
   * - G3
     - ``calc --receiver-lib`` with the kit's Liberty on a net of the OpenRCX
       fixture: the kit's library holds no ``receiver_capacitance`` group.
     - serious
     - Such a sink takes its pin capacitance with the flag
       ``pin-capacitance receiver``, and ``onloaddelay receivers``
       characterises kit receivers from the kit's netlists.
     - ``calc`` on a fixture net showing the flag or the characterised value
       at every sink, and a receiver cell named nokit failing.
     - Open. The flag is built and ``tests/test_fixture.py`` shows it at every
       kit receiver of the fixture nets, and a receiver cell nokit fails by
       name (``tests/test_calc_options.py``). ``onloaddelay receivers`` is
       not built, and the finding stays on the pending list.
   * - G4
     - From the measured 2781 s, a twenty times faster calculator, a one-net
       fault row and the S2P bench bring CI back to about 2780 s before the
       receiver gates, the rise-into-fall fault and the per-point sigma runs.
     - serious
     - The two-core run after the speed work is timed step by step with the
       gates in, and the closing note of that work proposes which run moves
       to the full build, the anchors first.
     - Two-core CI step times in the README, section Budget (commit
       54e867f: 2837 s with the gates, the compiled stepper and the one-net
       fault row).
     - Fixed. The total stays over 45 minutes, so B1 stays open.
   * - G5
     - Time step 0.2%, ladder 0.5% and stage model 3.5% left 0.8% of the
       bound for the receiver model, the part the probe found largest, and no
       test isolated it.
     - serious
     - The stage model's share is cut to 2.5% and the receiver model gets
       1.0%. The review proposed to hold it with charge-defined elements in
       ngspice, but the receiver model that meets the bound is the receivers'
       own stages, which ngspice cannot take as such an element. Both sides
       are therefore driven by the same resistor from an ideal ramp: ngspice
       with the gates, and the calculator with its receiver model.
     - ``tests/test_receiverstudy.py``, every verification net at
       tt_025C_1v80, two resistors, 30 and 200 ps, both edges, pin and sinks.
     - Fixed. Worst 0.82 of the receiver share (sink slew of short_01 behind
       600 ohm, 30 ps, rising, -1.00%).
   * - C1
     - Found while sizing the grids. An x16 hvt inverter (one nfet_01v8 and one
       pfet_01v8_hvt, ``m=16``) at ff_n40C_1v80 on a 12 x 18 geometric grid
       (5 ps to 1.5 ns, 0.5 fF to 2.3 pF) interpolates its cell_fall 1.34
       times the 5% or 2 ps bound off at one cell centre (14.8 ps simulated,
       12.2 ps interpolated, input transition 1.1 to 1.5 ns). On the CI grids
       of 12 slews the grid study found nand2_hvt_4 cell_fall up to 1.43 times
       the bound off at 1.2 ns input, and signoff's between-point item failed
       there at tt_n40C_1v80. Signoff draws one point a table, so it can pass a
       grid that misses elsewhere.
     - serious
     - ``onloaddelay gridstudy`` simulates every interval midpoint and cell
       centre. A slew point was added in the middle of the last interval of
       every grid. The 1.5% interpolation share of the plan is not met yet.
     - ``onloaddelay gridstudy`` at ss_n40C_1v60, ff_n40C_1v80 and
       tt_n40C_1v80 (the report in ``reports/``).
     - Fixed against 5% or 2 ps at those corners. The 1.5% share is on the
       pending list.
   * - C2
     - Found in the first CI runs. A grid point of sky130_fd_sc_hd__buf_8 (22
       devices) costs 0.50 s and one of clkinv_4 0.13 s, against 0.06 s for
       inv_lvt_4 (``make bench`` at tt_025C_1v80, one core). The plan counted
       an anchor point as twice a two-device point, so buf_8 alone takes 60%
       of the characterisation time.
     - minor
     - The parallel fingers of the kit's netlists are merged into one device
       with ``m=N mult=N`` for nominal runs (P14). buf_8 then costs 0.096 s a
       point and clkinv_4 0.038 s.
     - ``tests/test_kit.py``: merged and kit netlist print the same delays and
       transitions at four points, and fingers that differ in a terminal or a
       parameter stay apart. Step times printed by ``.ci/run``.
     - Fixed. Measured in the README, section Budget.
   * - C3
     - Found in the first CI runs. sky130_fd_sc_hd__buf_8 from the kit's plain
       netlist is 28.0% below the kit's ss_n40C_1v60 tables at the median, over
       the 25% bound (14.4% for both anchors at tt_025C_1v80). Both anchors
       together give 24.9% there on the CI grids and 25.2% with one slew point
       fewer, so the corner median passes or fails with the choice of grid
       points.
     - serious
     - buf_8 is left out of the ss_n40C_1v60 Liberty and listed with its own
       error. clkinv_4 alone gives 16.2% there.
     - Signoff's reference check at both kit corners. The anchor gap study
       (``reports/anchor_gap.md``) shows that the layout's parasitics close
       47% of buf_8's gap at tt_025C_1v80 and only 23% at ss_n40C_1v60 (P15).
     - Open, listed on the pending list as a miss.
   * - P1
     - With ngspice missing from PATH every job fails and every cell is left
       out, and ``onloaddelay build`` still exits 0.
     - serious
     - ``build`` and ``liberty`` exit 1 when a cell is left out for a reason
       other than a row of ``signoff/pending``, and print each cell with
       its reason.
     - ``tests/test_cli.py``, a build with a stand-in ngspice that exits 1.
     - Fixed.
   * - P2
     - No test ran a non-inverting arc, so moving the CV² term to the other
       edge or swapping a buffer's rise and fall slots passed.
     - serious
     - The hand calculation of edge order and energy, the second-run energies
       and the grid study's edge test run on buf_hvt_16 too.
     - ``tests/test_characterise.py``, ``tests/test_power.py``,
       ``tests/test_gridstudy.py``. The hand calculations also lost
       pytest's default absolute slack of 1e-12, which had let any
       femtojoule value pass.
     - Fixed.
   * - P3
     - Rise and fall input capacitance of inv_lvt_4 differ by 0.26%, the test
       allowed 5%, and the parser took the magnitude of both charges, so
       swapped windows passed.
     - serious
     - The rising input's charge must be negative and the falling input's
       positive, else the cell fails at that corner.
     - ``tests/test_characterise.py``, hand values of each wrong sign and a
       deck with its two windows swapped.
     - Fixed.
   * - P4
     - No limit had a case just past it: the settle checks, the grid validation
       and the 5% branch of the arc bound.
     - minor
     - Cases at 0.98% and 1.02% of the supply for the static output, the pin
       capacitance run and the NLDM deck's own settle loop, grid files
       with a falling axis, a repeated point and non-numbers, and bounds
       near 40 ps and 100 ps.
     - ``tests/test_characterise.py``, ``tests/test_spec.py``.
     - Fixed.
   * - P5
     - The lvt pfet width calibration and the deck's pick of the slower edge
       for the next window were never run in a test.
     - minor
     - Tests with stand-in on-currents and with a behavioural inverter whose
       one edge is ten times slower, in both orders. A cubic stand-in
       showed the secant stalling on 2.0 um when the match was 2.53 um,
       so the calibration now walks the grid from the best width.
     - ``tests/test_cells.py``, ``tests/test_characterise.py``.
     - Fixed.
   * - P6
     - A missing Liberty sample, a missing cell or a missing ``time_unit`` gave
       a Verilog model without delays or a 1 ns unit, silently.
     - minor
     - Each raises. Cells outside the CI sample are generated with no delays by
       an explicit choice.
     - ``tests/test_cells.py``.
     - Fixed.
   * - P7
     - The grid study indexed table rows by position, so tables from a 14-slew
       grid compared after the grid lost a point were mislabelled.
     - serious
     - The rows are checked against the grid by the same function as the
       Liberty writer uses.
     - ``tests/test_gridstudy.py``.
     - Fixed.
   * - P8
     - A finished job was reused whenever its deck text matched, so an edited
       model file, another ngspice or a changed parser reused stale
       numbers.
     - serious
     - The reuse key holds the deck, the ngspice version, a hash of every
       included file (followed recursively) and the parser's version.
     - ``tests/test_jobs.py``.
     - Fixed.
   * - P9
     - ``onloaddelay liberty`` deleted an existing library and printed that it
       wrote one when it wrote nothing.
     - serious
     - Names are checked before anything is touched, and a corner with no
       tables keeps its earlier library and says so.
     - ``tests/test_cli.py``.
     - Fixed.
   * - P10
     - A grid entry of ``inf`` passed the grid check and reached ngspice.
     - minor
     - Every entry must be a finite positive number, and the message names the
       file, the cell and the entry.
     - ``tests/test_characterise.py``, ``tests/test_cli.py``.
     - Fixed.
   * - P11
     - Known errors ended in a Python traceback.
     - minor
     - The project's errors share one class, which the command line prints in
       one line with exit status 2.
     - ``tests/test_cli.py``: unknown cell and corner, garbled grids, missing
       kit.
     - Fixed.
   * - P12
     - SIGINT to a build with two workers raised only after the queue had
       drained.
     - serious
     - Jobs run on threads that each wait for one ngspice. An interrupt cancels
       the queue, kills the running ngspice process groups and leaves no
       values for an unfinished job.
     - ``tests/test_jobs.py`` and ``tests/test_cli.py``, with a stand-in
       ngspice that sleeps.
     - Fixed.
   * - P13
     - The cell area had no independent check.
     - minor
     - One own cell's area is asserted from the site width and row height by
       hand.
     - ``tests/test_liberty.py``.
     - Fixed.
   * - P14
     - Two-core CI took 36 min with five cells, most of it in the anchors.
     - serious
     - Parallel fingers of the kit's netlists are merged for nominal
       characterisation (see C2).
     - ``tests/test_kit.py``. Two-core CI measured again, in the README.
     - Fixed.
   * - P15
     - The reason of the buf_8 row at ss_n40C_1v60 blamed layout parasitics,
       which a probe did not bear out.
     - minor
     - The comparison was repeated with the project's decks on plain and
       extracted netlists at both kit corners, and the row states its
       reason from that.
     - ``python -m onloaddelay.anchors``, ``reports/anchor_gap.md``.
     - Reason restated. The row stays open on the pending list.
   * - E1
     - OpenRCX writes ``*BUS_DELIMITER []``, which the SPEF reader refused at
       line 11.
     - serious
     - The reader takes every delimiter pair of IEEE 1481, with or without
       the space, and any divider and pin delimiter, with escapes.
     - ``tests/test_spef.py``, each form; ``tests/test_fixture.py``.
     - Fixed in ``onloaddelay/spef.py``.
   * - E2
     - A coupling capacitor (``*CAP`` with two nodes) was refused.
     - serious
     - It is grounded at full value on each of its nodes that belongs to the
       net, as OpenSTA does with its default coupling factor of 1, and each
       row carries the flag ``coupling grounded``.
     - ``tests/test_spef.py``, node capacitances by hand;
       ``tests/test_calc_options.py``, the flag.
     - Fixed.
   * - E3
     - ``*CONN`` attributes (``*C``, ``*L``, ``*S``, ``*D``), ``*N``
       entries and ``*PORTS`` were refused.
     - serious
     - They are read. A port is a pin whose direction comes from
       ``*PORTS``, and a port sink adds its ``*L`` load, or nothing with the
       flag ``port NAME without load``.
     - ``tests/test_spef.py``; ``tests/test_calc_options.py``, a port sink
       with and without ``*L``.
     - Fixed.
   * - E4
     - A SPEF of several nets failed with an error that asked for a name no
       option took.
     - serious
     - ``calc --net NAME`` converts that net alone, and without it the
       command lists the nets and exits with 2.
     - ``tests/test_spef.py``, a loop in another net; ``tests/test_calc_options.py``.
     - Fixed.
   * - E5
     - No real extraction was among the test inputs.
     - serious
     - The flow's own gcd design, routed and extracted by OpenRCX on this
       machine, is a fixture with the command that made it. OpenSTA reads it
       with no warning, every net reads, and ``calc`` times four nets,
       the largest among them.
     - ``tests/test_fixture.py``, ``tests/test_spef.py``. Two of the nets are
       also run with the transistor driver in ngspice, within 0.033 of the
       5% or 2 ps bound.
     - Fixed.
   * - E6
     - An integrator's receivers are cells of other libraries, which
       ``calc`` could not read.
     - serious
     - ``--receiver-lib`` (once or more) gives receiver pin capacitance only,
       looked up in the project's library first and then in the order given.
       The driver always comes from ``--lib``.
     - ``tests/test_calc_options.py``, two libraries in both orders;
       ``tests/test_fixture.py``, the kit's Liberty.
     - Fixed.
   * - E7
     - A resistor loop was refused, and it was not known whether a real net
       has one.
     - minor
     - No net of the OpenRCX fixture has a loop. The refusal stays a one-line
       error naming the net and the node where the second path closes.
     - ``tests/test_spef.py``.
     - Fixed by a stated limit.
   * - E8
     - At ``--slew 10ns`` on long_04 the Ceff delay was 3225.7 ps with no
       flag and exit 0.
     - serious
     - A row whose Thevenin fit, Ceff delay or stage tables left their grid
       carries the flag ``extrapolated``.
     - ``tests/test_calc_options.py``: a slew and a load past the tables,
       stage tables that stop short of the supply.
     - Fixed.
   * - E9
     - ``test_lower_order_ladder_is_flagged`` built a row by hand, so it
       passed with the flagging line removed.
     - minor
     - The test runs ``calculate`` on a net whose three-section ladder is not
       realised.
     - ``tests/test_calc_options.py``.
     - Fixed.
   * - E10
     - A one-resistor net with no capacitor at the driver pin was timed as a
       lumped 64.28 fF with the 2 kohm dropped.
     - serious
     - C1 = 0 is a valid series-R load. The pi and the ladder take a pin
       capacitor of rounding noise as zero, and the Ceff response divides the
       source across Rd and R1.
     - ``tests/test_calc_options.py``: the pi and ladder, the response by
       hand, and the stage model against the response.
     - Fixed.
   * - E11
     - ``liberty.arc_arrays`` took index_1 as the input transition without
       reading the template.
     - minor
     - The template's ``variable_1`` and ``variable_2`` are read in either
       order, and an unknown variable fails by name.
     - ``tests/test_liberty.py``.
     - Fixed.
   * - E12
     - ``calc --csv`` to a folder or a read-only path, and
       ``build --workers=-2``, ended in a traceback, and the folder case left
       a temporary file.
     - minor
     - Each is a one-line error with exit 2 and no file left. ``--workers``
       takes 1 or more.
     - ``tests/test_calc_options.py``.
     - Fixed.
   * - E13
     - A corner whose stage tables were never built, and a nand2 driver,
       ended with a raw "No such file or directory".
     - minor
     - The error names the missing tables and the command that builds them,
       or says that the cell has no stage model.
     - ``tests/test_calc_options.py``, ``tests/test_calculate.py``.
     - Fixed.
   * - E14
     - ``--slew -40ps`` read as a missing argument.
     - minor
     - A value after ``--slew`` is taken as a value, and a negative slew fails
       as not positive.
     - ``tests/test_calc_options.py``.
     - Fixed.
   * - E15
     - Nothing kept an accuracy row off the pending list.
     - serious
     - A check reads the pending list and the configuration and fails on a
       row that names a spec row, signoff's arcs or reference check, or a
       ``plan:spec`` row the configuration holds.
     - ``tests/test_pending.py``.
     - Fixed in ``onloaddelay/pending.py``.
   * - E16
     - The Miller capacitance test compared the writer with a copy of its own
       rule, so a rise and fall swap would pass.
     - minor
     - ``miller_cap_rise`` and ``miller_cap_fall`` of the kit's clkinv_4 are
       compared with a second ngspice measurement, ramps of the input up and
       down with the output held, whose difference cancels the DC current.
     - ``tests/test_ccsn.py``, within 10%, with measured rise and fall 1.57
       times apart.
     - Fixed.
   * - E17
     - Tests compared farads and seconds with ``pytest.approx`` and its default
       absolute slack of 1e-12, 1000 fF or 1 ps, so the receiver libraries
       taken in the wrong order, and a port's ``*L`` left out of the Ceff load,
       passed. The slack also hid a wrong expected Ceff of the port test.
     - minor
     - Every such comparison states ``abs=0``. The port test takes its receiver
       at pin capacitance, as its expected value does.
     - ``tests/test_calc_options.py``, ``tests/test_fixture.py``,
       ``tests/test_network.py``, ``tests/test_libertycache.py``.
     - Fixed.
   * - E18
     - With its stage tables built for the receiver role, a nand2 named as the
       driver would be stepped if the guard of the driver cells were dropped,
       and no test had the tables present.
     - minor
     - A test asks the build's tables of the nand2 for a driver model.
     - ``tests/test_calc_options.py``, a built test.
     - Fixed.
   * - E19
     - ``--slew -40ps`` was tested through ``calculate.main`` only, so the
       ``onloaddelay calc`` entry point could take it as a missing argument.
     - minor
     - The command's own entry point is run with both forms.
     - ``tests/test_calc_options.py``.
     - Fixed.
   * - E20
     - No test reached the removal of the temporary file after a failed rename,
       or the check that an unwritable ``--csv`` fails before the calculation.
     - minor
     - A rename that fails with no space left, and a ``--csv`` folder with the
       calculation replaced by one that fails if called.
     - ``tests/test_calc_options.py``.
     - Fixed.
