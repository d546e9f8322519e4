Design review
=============

This table holds every finding of the design review of the architecture
(DR1 to DR16, the last five from its second review), the cases of the
review of the first release (R2-1 to R2-6) that held for it, what the
runs of the statistics release found (S-1 to S-4), what the release of
a21oi_2 and mux2i_1 found (C-1 to C-4), what the release of fa_1 and
ebufn_8 found (T-1 to T-4), and the findings of the third review that the
whole first release takes up (DR19, DR21, DR23 and DR24), with what its runs
found (W-1 and W-2), and the findings on the LVF tables between grid points
(DR17, DR18, DR25 and DR26 of the third review, with what the check's runs
found, B-1 to B-4), and the faults that a review of that check's landed
work found (V-1 to V-7, the first two being DR31 of the fourth review),
and the findings of the fourth review that the release with all six cells
takes up (DR28 to DR30, with DR31 in V-1 and V-2), and DR32 and DR33, which
the release of transition LVF tables takes up, and the faults that a review of
that release's landed work found (F-1 to F-8), and the timed paths that missed
from a slow input (P-1). Each row gives the failing case, its severity, the fix, and
the test or run that covers it, or the row of ``signoff/pending`` that stands
for it while the part is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A second 200-sample seed differs from the first by more than 10% on
       noise alone (late sigmas 13% apart at inv_1 fall, 0.1 ns, 5 fF).
     - high
     - An exact proof of the writer on the same samples, a 2000-sample
       reference at fixed points, and the bootstrap half-width reported as the
       reason for 10%.
     - Writer proof: ``tests/test_writer_proof.py`` and ``oxsigma
       prove-writer`` in CI, with the ``swap_early_late`` fault. The raw
       references: ``oxsigma prove-sigma`` in CI (2000-sample standard
       deviations) and in the library run (20,000-sample quantiles), with the
       bootstrap half-widths in their reports.
   * - DR2
     - A 0.02 yield bound cannot be shown with 200 chains.
     - high
     - CI judges the 0.99 point with 200 chains, the long run all three with
       5000.
     - Not built (``spec:release3:paths``).
   * - DR3
     - ebufn_8's enable and disable arcs never give a measurement: a disabled
       Z floats at a leakage-set level.
     - high
     - Enable from Z held at the opposite rail by a switch, disable through a
       pull resistor to a 10% change, checked against a hand calculation.
     - ``tests/test_three_state.py``: the switch opens before the TE_B edge,
       a bench that holds Z at the rail it is driven to fails its point, the
       disable delay against RC ln(V0 / (V0 - 0.1 VDD)) at 0.39 pF and with
       a resistor ten times larger, and Z's capacitance against a charge
       through a resistor in a deck of another form.
   * - DR4
     - CI lacked the chain's cells, and one configuration could not hold them.
     - high
     - The chain uses small cells only, one configuration per cell set that
       shares corners, and ``doc/runs.md`` keeps measured CI step times.
     - CI step times in ``doc/runs.md``. The chain is not built
       (``spec:release3:paths``).
   * - DR5
     - 200 fa_1 instances take 3.8 GB, and without the start-up file a deck
       parsed in 952 s.
     - high
     - At most 2000 devices a deck, sub-decks with their own seeds, the pool
       sized by memory, and a start-up file with every run.
     - ``tests/test_decks.py``: every deck of a run within the cap, a deck over
       it refused, and a run whose log shows that ngspice read the start-up
       file. ``tests/test_full_adder.py``: every fa_1 deck of a run within the
       cap, its three sub-decks with seeds 11 to 13, and the second sub-deck
       at 1.8 V and 1.2 V printing the same shifts.
   * - DR6
     - One supply at three temperatures cannot identify the fitted parameters.
     - medium
     - Joint fits over a regime's supplies, kappa from the above-threshold fit,
       the regime by leave-one-temperature-out error, a tie rule in
       millivolts.
     - Not built (``spec:release2:surrogate``).
   * - DR7
     - The surrogate gave no nominal value for the NLDM tables.
     - medium
     - The surrogate gives m and s; see R2-3 for what the NLDM tables hold.
     - Not built (``spec:release2:surrogate``).
   * - DR8
     - A slew index that changes per corner pairs unlike slews in one fit.
     - medium
     - One extended slew index for every supply and temperature of the study.
     - Not built (``spec:corner:tt_025C_0v90``, ``spec:release2:surrogate``).
   * - DR9
     - A shifted log-normal from moments is undefined at zero or negative skew
       and would write a right skew to left-skewed data.
     - medium
     - The statistics are those of a polynomial in the drawn threshold shifts,
       which takes the sign of its skew from the samples and needs no third
       moment.
     - ``tests/test_stats.py``: a right and a left skew each keep their own
       tail the longer one.
   * - DR10
     - OpenSTA's normal POCV mode drops the mean shift.
     - medium
     - The path proof reads the mean from ``skew_normal`` mode or the tables.
     - Not built (``spec:release3:paths``).
   * - DR11
     - Slew correlation between stages biases the quadrature sum (+7% on an
       inv_1 pair).
     - medium
     - The report gives the first-order slew covariance term beside the
       quadrature sum.
     - Not built (``spec:release3:paths``).
   * - R2-1
     - On a slow ramp the delay is negative, so its logarithm does not exist
       and a window of 20 nominal delays can be negative. In the run of
       ``reports/tt_025C_1v80.md`` (commit 6043c8f) the nominal inv_1 fall
       delay at 1.5 ns and 0.5 fF is -62.9 ps, and 3 of the 6 delay tables
       of the two cells have negative points.
     - high
     - The log-normal is fitted to the time from the start of the input ramp
       to the output crossing (the delay plus the ramp's time to its
       threshold), which is positive for every sample. The window starts at
       the end of the ramp and uses the nominal delay's magnitude.
     - ``tests/test_stats.py`` (offset shifts only the mean, a sample before
       the ramp fails), and the CI run, whose writer proof covers points with
       negative delays.
   * - R2-2
     - Every sigma proof compares one log-normal fit with another, so a
       wrong sigma passes where delays are nearly normal.
     - high
     - The sampling proof takes its reference from the raw samples of larger
       runs with their own seeds (standard deviation, and early and late
       quantiles), sized by the rule of DR16, and a miss fails.
     - ``tests/test_reference.py`` (the bound at 9% and 11% both ways, the
       size rule, a refused reference) and ``oxsigma prove-sigma`` in CI and
       in the library run.
   * - R2-3
     - A predicted NLDM table holding a 200-sample median is judged at 5%
       against a nominal run, and the median of two stages sits above their
       nominal sum.
     - high
     - The surrogate fits the mismatch-free delay and transition from nominal
       runs at the fit conditions and writes those, with the mean shift as
       the predicted mean minus them.
     - Not built (``spec:release2:surrogate``).
   * - R2-4
     - The above-threshold form has no mobility term, so it cannot follow the
       sign change of the temperature slope across supplies.
     - medium
     - The median carries a factor (T/T0)^mu fitted jointly, so kappa is the
       threshold shift alone.
     - Not built (``spec:release2:surrogate``).
   * - R2-5
     - The yield bound at 0.5 needs the path mean within about 0.1%, which
       Liberty timing does not give.
     - medium
     - The yield Gaussian is centred on a mismatch-free ngspice run of the
       chain plus the summed stage mean shifts.
     - Not built (``spec:release3:paths``).
   * - R2-6
     - A 4 x 4 fit sub-grid leaves four decades of the extended slew index
       between fitted points.
     - medium
     - Larger cells are fitted at every second slew of the extended index, and
       a sigma proof point lies in the widest gap.
     - Not built (``spec:release2:surrogate``).
   * - DR12
     - The surrogate's forms describe a gate's own delay, not ln(t + offset),
       so a ramp-dominated point interpolates 120% high at 0.55 V.
     - high
     - Each crossing time is split into the ramp's time to the switching
       voltage and the gate's own delay, and the forms are fitted to the
       second.
     - Not built (``spec:release2:surrogate``).
   * - DR13
     - A bootstrap of the new estimator at every point (1000 refits on a
       million draws each) does not fit CI.
     - high
     - The bootstrap (200 resamples, each refitted and evaluated on 2^16
       fixed draws) runs at the reference points in CI and at 16 fixed points
       per arc in the library run (``characterise --bootstrap``).
     - The CI sigma proof's report and ``reports/tt_025C_1v80.md``.
   * - DR14
     - A negative nominal delay could close the window before the output
       switches.
     - medium
     - None needed: the window starts at the end of the ramp and uses the
       delay's magnitude (R2-1).
     - ``tests/test_retry.py``.
   * - DR15
     - Plain quadrature is about 10% low on the five-stage chain, and CI
       judged the yield only at 0.99.
     - high
     - Stage sigmas referred to the path, and the yield judged at 0.9 as well
       in CI.
     - Not built (``spec:release3:paths``).
   * - DR16
     - Raw references sized at 1.8 V are too noisy at skewed points, and
       nothing in CI caught early and late exchanged inside the statistics.
     - high
     - Each reference is sized from the point's fitted distribution (its
       kurtosis for the standard deviation, its density at each quantile for
       early and late sigma) so that its own standard error is at most a third
       of the bound, and a smaller one is refused. CI compares early and late
       sigma of inv_1's rising output at 0.6 V and 25 C with raw quantiles.
       The falling output there is so skewed (late about 7 times early) that
       the rule asks for about 70,000 samples, which CI cannot afford, so it
       is proved in the library run.
     - ``tests/test_reference.py``, including the planted
       ``tests/faults/swap_early_late_stats.patch``, which fails the
       comparison at a skewed point. The CI and library sigma proofs.
   * - S-1
     - With ngspice's linear ``meas`` and a step of a tenth of the output
       transition, the measured transition was off by as much as its mismatch
       spread where that spread is below a tenth of a picosecond (inv_1 rise
       transition at 0.053 ns and 0.5 fF: 0.047 ps rms against a 0.061 ps
       spread, measured against a run with a 20 times finer step).
     - high
     - Crossings are measured from the deck's raw file by a cubic through four
       samples, and a point whose fit residual still exceeds a tenth of its
       fitted standard deviation runs again with a step four times finer.
     - ``tests/test_measure.py`` (an RC crossing against the hand
       calculation), ``tests/test_finer.py``.
   * - S-2
     - ``delete all``, which each edge gives to clear the previous stop
       condition, also cleared the saves, so ngspice kept every node and each
       ``meas`` and ``print`` took several times longer (a 1000-instance deck
       at 0.6 V took 214 s instead of 78 s, with the same results).
     - medium
     - Each edge gives its ``save`` commands again, in groups that ngspice
       accepts, and one ``print`` takes a hundred values.
     - ``tests/test_decks.py`` and the CI step times.
   * - S-3
     - At nor2_2's A->Y fall transition at 0.0531 ns and 3.29 fF, where the
       spread is 0.05 ps, the quadratic terms in six devices carry the upper
       tail 10.9% above 25,000 raw samples (library run), while linear terms
       alone leave more of the spread unexplained than the residual limit
       allows.
     - high
     - None yet: the arc is left out of the Liberty and stands in
       ``signoff/pending`` with its error.
     - ``reports/tt_025C_1v80_sigma_library_nor_aoi.md`` (the same +10.9%
       with the squares stage of the term rule).
   * - S-4
     - a21oi_2 (12 devices): at six transition points of its A1->Y and A2->Y
       arcs, where the output follows a slow input and the mismatch spread
       is 0.1 to 0.4 ps on 60 to 120 ps, the fit leaves a residual of 0.10
       to 0.24 of the fitted standard deviation even after the finer-step
       run (library run of tt_025C_1v80). At A1->Y rise transition [5, 2]
       the residual correlated with the squared shifts of x0 and x6
       (correlation 0.19 and 0.17), two devices of small linear coefficient
       that the term rule's six leave out. Adding the squares of every
       device brought two of the six points under the limit and moved the
       fitted standard deviation and early and late sigma by at most 3%.
       A step 16 times finer than the first run gave 0.03 at one point and
       64 times finer 0.24 again; a relative tolerance of 1e-4 changed
       nothing (probes, not product code).
     - high
     - None yet: the two arcs are left out of the Liberty and stand in
       ``signoff/pending`` with their figures. The limit stands.
     - ``reports/tt_025C_1v80.md`` (residual per arc), ``signoff/pending``.
   * - C-1
     - Yosys's default ABC script maps with ``&nf``, which stopped with "ABC
       failed with status B" on the kit's own Liberty cut to inv_1, nor2_2,
       a21oi_2 and mux2i_1 (ABC: "genlib library reader cannot detect the
       buffer gate"). The classic mapper (``+strash;dch,-f;map,-M,1;topo``)
       maps onto that cut, but on the written library ABC stops with
       "Assertion `Delay > 0' failed", because nor2_2's A->Y and a21oi_2's
       A1->Y and A2->Y are left out. Taking nor2_2's A timing group out of
       the kit's cut gives the same assertion. Without the two cells, the
       two left are too few classes for ABC.
     - medium
     - ``abc -liberty`` with ``-dont_use`` where the Liberty allows it
       (DR19). A Liberty without three whole classes keeps the ``abc -g
       NOR`` stand-in, and ``spec:ci:yosys_liberty_mapping`` stays pending
       while the committed ones do.
     - The synth and sta steps of ``.ci/run``, on the sample and on the
       committed library.
   * - C-2
     - mux2i_1's internal inverter (the inverted select) drives gates, so a
       switch-level reading that settles only the output found Y floating at
       A0 = A1 = 0, S = 1.
     - high
     - Internal nodes that drive gates are settled first, stage by stage,
       until no node changes, and a node that still floats or fights is an
       error.
     - ``tests/test_kit_and_cells.py`` (the senses and side states of
       a21oi_2 and mux2i_1, a floating internal node).
   * - C-3
     - Where an arc has several sensitising ways (side state and input
       edge), tables that all took the way of greatest nominal delay put
       that way's transition in the transition table. At mux2i_1's S->Y the
       two ways to a falling Y differ in transition by up to a factor of 4.1
       (137 ps against 33 ps for the way of greater delay, at 1.5 ns and
       0.5 fF), so the table jumped where the chosen way changed, and the
       nominal tables still missed between points by 404% of the arc bound
       after three refinement rounds (first library run).
     - high
     - Each delay table, with its LVF tables, takes the way of greatest
       nominal delay, and each transition table, with its LVF tables, the way
       of greatest nominal transition, at every point. Only the chosen ways
       run with mismatch, the index refinement judges those tables between
       points, and the report gives the way at every point. The pin
       capacitance is the largest over the side states of the pin's first
       arc.
     - ``tests/test_side_states.py`` (the slowest way first and last, each
       table its own way, the non_unate ways of S), and
       ``tests/test_second_simulation_mux.py`` (the same choice and samples
       from a deck of another form). signoff's arcs check passed 57 of 57
       items on the committed library.
   * - C-4
     - ``signoff`` takes a pending row whose key starts with a
       configuration's file name as one of that configuration's own, so with
       ``signoff/library.toml`` the project's rows ``library:CORNER:CELL/ARC``
       stopped the run ("must name one check of this configuration"), and the
       plan's ``library:CORNER stale`` row would do the same.
     - medium
     - The project's rows for a left-out arc are ``omitted:CORNER:CELL/ARC``,
       and a stale library will stand as ``stale:CORNER``.
     - ``tests/test_pending.py`` and the pending checks of ``.ci/run``.
   * - T-1
     - Reading the kit's whole model section took ngspice about 7 s of every
       deck (an empty deck 7.2 s, on one core), 80% of an inv_1 Monte Carlo
       deck and most of every nominal deck.
     - high
     - Each deck reads a subset of the section with only the cell's device
       subcircuits, written from the kit's text, and solves with KLU.
     - ``tests/test_models.py``: one deck on the subset and on the kit's
       library gives the same values and shifts, and a device or section the
       library lacks is refused. The cost before and after is in ``doc/runs.md``.
   * - T-2
     - Against the disable bench's 10 kOhm pull resistor a driven Z sits at
       1.61 V, not at the supply, so a stop when Z had fallen to 0.7 of the
       supply came before Z had changed by a fifth of the supply, and the
       planning run at 0.39 pF failed its point.
     - medium
     - The delay and the planning change are taken from Z's level at the
       start of the edge, and a disable run stops only once Z is 0.45 of the
       supply from its rail.
     - ``tests/test_three_state.py`` (the hand calculation uses the driven
       level that the run shows).
   * - T-3
     - ebufn_8 (38 devices) and fa_1 (28): transition points keep a fit
       residual past a tenth of the fitted standard deviation after the
       finer-step run, mostly at slow input slews (ebufn_8's enable rise
       transition at [6, 0]: 1.01e-04 ns against 4.10e-04 ns, where the
       spread is 0.2% of the transition, in the library run written at commit
       4e87d86). A probe on the cached samples found
       the same residual at the finer step. At fa_1's CIN->COUT fall
       transition [5, 0] the residuals have a kurtosis near 10, a few samples
       five times the rms above the fit. The squares of every device halved
       ebufn_8's residual at [6, 0] and brought its disable delay at [1, 0]
       from 0.19 to 0.046.
     - high
     - The term rule takes the squares of every device outside the six
       largest as a stage of its own. Arcs that still miss are left out of
       the Liberty and stand in ``signoff/pending`` by name with their
       figures, and a cell stays out once an output keeps no combinational
       arc (fa_1 and ebufn_8 in the library run of tt_025C_1v80).
     - ``tests/test_stats.py`` (a weak device takes its square), the library
       run's report and ``CORNER.omitted``.
   * - T-4
     - Per 200-sample grid point and input edge, fa_1 took 17 to 22 s and
       ebufn_8 12 to 24 s in the library run's decks (commit 108eb78), against
       0.6 s for inv_1. A run of the CI sample with fa_1's CIN->COUT and
       ebufn_8's disable arc at the same commit took 7000 core-seconds, 3761 of
       them for fa_1.
     - high
     - The CI sample takes ebufn_8's disable arc (a three-state bench in four
       sub-decks) and no fa_1 arc, which stands in ``signoff/pending``, and the
       ``doc/runs.md`` gives the measured CI step times.
     - CI timing on two cores.
   * - DR19
     - ABC's Liberty mapper stops with "Assertion `Delay > 0' failed" on a
       cell with a left-out arc. With ``-dont_use`` for each such cell it
       skips them, and then refuses a library of only two whole
       single-output cells. Our own runs found a further need: with three
       classes and no whole two-input AND or OR (inv_1, a21oi_2 and
       mux2i_1), the classic mapper stops with "Could not match both phases
       of AIG node 4", and Yosys's default ``&nf`` script fails on any
       library without a buffer. A SAT proof of the mapped netlist against
       the design, added later, found that with inv_1 as ``-dont_use`` the
       classic mapper returned eight nor2_2 that do not compute the design,
       and no check had seen it. Once nor2_2's B->Y also missed its
       reference, the library and the CI sample held no nor2_2 for the
       stand-in.
     - medium
     - ``oxsigma/mapping.py`` reads the written Liberty, passes every cell
       with a left-out arc to ``abc -liberty`` as ``-dont_use`` and runs the
       classic mapper where the whole single-output cells make three classes
       with a two-input gate and an inverter among them. A Liberty short of
       that keeps the ``abc -g NOR`` stand-in, whose techmap the plan writes:
       the NOR on nor2_2 or on mux2i_1 (S and A1 on one input, A0 on the
       other), the NOT on inv_1 or on the NOR cell with its inputs tied, a
       whole cell first. ``synth/run.sh`` names the cells with a left-out arc
       that the stand-in used, and ``synth/equiv.tcl`` proves every mapped
       netlist against ``synth/small.v`` with the cells' Liberty functions.
     - ``tests/test_mapping.py`` (the forced Liberty mapper without a whole
       inverter fails the proof, the planted patch
       ``tests/faults/stand_in_mux_pins.patch`` fails it, and the stand-in's
       choice in both orders) and the synth steps of ``.ci/run``.
   * - DR21
     - A residual limit of a tenth left out fa_1, ebufn_8 and a21oi_2's A1->Y
       and A2->Y, although raw references at their worst points (review
       runs) put every value within 10%.
     - high
     - The limit is one figure per cell class and corner. It starts at a
       tenth and rises to the highest residual share among the class's raw
       references at that corner when every value they compare is within
       10%. Each class's reference list holds its worst residual point at
       1.8 V, and a point past its class's limit still fails.
     - ``tests/test_limits.py`` and the class reports of the library run's
       sigma proof. In this library run one class limit rose: the
       three-state class to 0.288, on ebufn_8's A->Z at [5, 0] (every value
       within 8.4% of 10,400 raw samples) and its worst residual point, the
       enable arc's rise transition at [6, 3] (within 2.7% of 14,600), so
       the enable arc is written. The inverter, NOR/AOI and adder classes
       each hold a miss and keep a tenth (the adder's: fa_1's B->SUM fall
       transition at [4, 2], early sigma 10.2% below 11,200 raw samples).
       The MUX class passed everywhere but its highest share is 0.044.
   * - DR23
     - One passing reference at a high residual share would raise a class's
       limit while another reference of the class missed (nor2_2's A->Y,
       +10.9% late at a share of 0.032).
     - high
     - A class's limit at a corner rises only when every reference of that
       class at that corner passes. A class with a miss keeps a tenth.
     - ``tests/test_limits.py`` (a pass at 0.239 and a miss at 0.032, in
       both orders). The library run's NOR/AOI references gave exactly that
       case: a21oi_2's A1->Y at [5, 2] (share 0.239) within 4.1% of 19,000
       raw samples, and nor2_2's A->Y at [2, 2] (share 0.032) 10.9% above
       25,000 on late sigma, so the class keeps a tenth.
   * - DR24
     - References at the larger cells' worst points cost hours (a review run
       put ebufn_8's A->Z at [5, 0] at about 13,000 core-seconds).
     - high
     - References run as their own ``prove-sigma`` runs, one a cell class,
       each priced with ``--plan`` first. Each report gives its core-hours.
       The three-hour limit is the characterisation's. Points of one class
       may run as separate runs into the cache (never two runs on one deck),
       and the class report is then written from the cache.
     - The class reports under ``reports/`` and the cost table of ``doc/runs.md``
       (the references of the 2026-12-21 session: 80,782 ngspice
       core-seconds, 22.4 core-hours, wall-clock per deck while up to eleven
       decks shared eight cores).
   * - W-1
     - At the inverter class's worst residual point, inv_1's rise
       transition at slew 0.0531 ns and 0.5 fF ([2, 0], residual share
       0.081, under the starting limit), early sigma came out 58% above the
       raw 0.135% quantile of 40,000 samples (0.120 ps against 0.076 ps),
       while late sigma was within 2%. Linear terms alone were 41% low and
       the log-normal 20% low. Both linear coefficients are near zero
       (-0.0022 and 0.0003), so the left tail comes from the cubic terms fitted
       to 200 samples (fitted skewness -1.69, kurtosis 9.4), and the
       estimator's bootstrap half-width there is 13%. A study on the cached
       samples (the Liberty run's 200 and the reference's 40,000 with their
       drawn shifts, nothing simulated, from scratch scripts of the
       2026-12-21 session that are not committed) found the cause in the
       model form, not in the sample count: the transition levels off for
       a low nfet shift and has a flat maximum near zero pfet shift, which
       a cubic in the shifts cannot follow. The same term rule fitted to
       the first 1000, 5000 and all 40,000 reference samples still puts
       early sigma 28% high, and on 200 disjoint 200-sample groups of the
       reference every group misses (median +39%). A full quartic in the
       two shifts gives +10.0% on the Liberty samples and +3.5% on the
       40,000. The raw values are not quantised (all distinct, a degree-8
       surface leaves 0.8 fs rms on a 60 fs spread). The bootstrap cannot
       see this error, since it resamples the same model.
     - high
     - None yet: inv_1's A->Y is left out of the library and of the CI
       sample and stands in ``signoff/pending`` with its error. A residual
       share under the limit does not bound the tail error where the
       linear sensitivity vanishes (near the sign change of DR27). The
       study's signs, computed from the 200 samples alone (the linear fit's
       standard deviation below 0.8 of the rule's, the fitted 3-sigma reach
       past 1.7 times the sample's, or quartic terms moving a sigma by more
       than 15%), named three more points, and their raw references, now in
       the class lists, all missed with the present rule: nor2_2's B->Y fall
       transition at [1, 1] (late +33.2%, 26,500 samples) and at [6, 0]
       (late +11.2%, 20,400), and inv_1's fall transition at [2, 2] (late
       +15.2%, 38,000). nor2_2 therefore leaves the library and the CI
       sample. A quartic stage in the term rule is the candidate fix. It is
       not built: the points that would judge it are the ones that chose
       it, so it needs references at points its signs did not pick, and
       the signs are not yet a rule that flags a point before its reference.
     - ``reports/tt_025C_1v80_sigma_library_inverter.md`` and
       ``reports/tt_025C_1v80_sigma_library_nor_aoi.md``.
   * - W-2
     - Each run sizes its pool of ngspice workers by the free memory when it
       starts, and every Monte Carlo deck holds about 1.3 GB (2000 devices).
       A library run and three reference runs started side by side held 16
       decks at once, and the kernel's OOM killer ended the library run and
       one of its decks.
     - medium
     - None in the code. Runs that share the machine are given ``--jobs``
       so that their decks together fit its memory (at most 13 here).
     - The cost section of ``doc/runs.md``.
   * - DR17
     - LVF tables do not interpolate across a sparser grid: rebuilding each
       LVF table of the committed tt_025C_1v80 library bilinearly from every
       second point of the kit's index missed the left-out points by a
       median of 2% to 24% per cell and table kind, and by up to 640% for
       transition sigma at fast slews (the architecture's third review).
     - high
     - Every cell is to be fitted at every grid point that its predicted
       tables hold (the surrogate, not built yet).
     - ``spec:release2:surrogate`` in ``signoff/pending``.
   * - DR18
     - Nobody had measured the LVF tables between their grid points, while a
       timer interpolates every ``ocv_*`` table bilinearly.
     - high
     - ``oxsigma/between.py``: at the centre of every grid cell of every arc
       that is not left out already (the geometric mean of its slews and of
       its loads), a Monte Carlo run on the Liberty runs' seeds gives the
       direct statistics, compared with the bilinear value of the written
       tables (sigmas within 10% relative, the mean within 5% or 2 ps).
       OpenSTA's table value at a cell centre equals ours
       (``tests/test_between.py``).
     - ``tests/test_between.py``; the library run's report
       (``reports/tt_025C_1v80.md``, "LVF tables between grid points").
   * - DR25
     - mux2i_1's S->Y takes the S-rise way at the first slews and the S-fall
       way at the others, and a cell that straddles the change compares a
       bilinear mix of two ways with one way's value, which no added point
       removes.
     - high
     - A cell whose four corners do not share one way is run at its centre
       with every one of their ways, reported with the bilinear value beside
       each way's direct value, and never refined. Its design
       (state-dependent timing groups, or the way of larger late quantile)
       is not built.
     - ``tests/test_between.py``; the report's straddling table;
       ``spec:release1:lvf_straddling_way_change`` in ``signoff/pending``.
   * - DR26
     - CI cannot check every centre and rebuild the committed sample within
       its hour, and a sample refined on a shorter list of centres would not
       match the committed one.
     - medium
     - The library run writes each arc's LVF index, with the points added in
       each round and the transition tables it left out,
       to ``liberty/tt_025C_1v80.lvf_index.json``. Every other run (the CI
       sample, the writer proof, the sample written by the library run)
       replays those rounds, so its decks are the library run's, and CI
       checks the fixed centres of ``tests/cases/centres_ci.json`` and fails
       on a miss.
     - ``.ci/run`` and the ``[[rebuilt]]`` entry of ``signoff/sample.toml``.
   * - B-1
     - Transition sigma has a narrow valley where the transition's
       sensitivity to a device's threshold changes sign (DR27), and the
       bilinear value of the kit's seven by seven points overestimates it
       there. At the first check of every centre of the kit's index, the
       library run's arcs missed 10% on transition sigma at 10 to 20
       centres each (worst 37% to 151%; report of the library run). On inv_1 one round of points at every missed centre (13 by
       13 points) left 53 of 286 transition centres missing (worst 310%,
       against 33 of 72 and 541% before), while every delay centre passed
       (worst 9.8%), so added points do not close the valley at any
       affordable count (a run of inv_1 alone with every missed centre
       refining, from a scratch script in ``build/``, not committed). One
       such round for the library arcs would cost, estimated from what
       their centres cost, about 45,000 core-seconds, past the library
       run's three hours.
     - high
     - Only a delay table's miss adds points to the LVF index (up to three
       rounds). A transition table that misses at a centre of the final
       index has its LVF tables left out, and its nominal table kept. Each
       such table stands in ``signoff/pending`` with every centre that
       missed, and the writer proof checks that it is absent. A model of
       transition sigma that follows the valley is open, with DR27.
     - ``tests/test_between.py``; ``spec:release1:transition_sigma_between_points``
       in ``signoff/pending``.
   * - B-2
     - Delay tables with a sharp change between points ask for many rounds:
       ebufn_8's A->Z still missed at 20 of 260 centres after two rounds
       (worst 25.6%), and its disable arc at 15 of 160 after one (worst
       73.7%), and the runs of those rounds took decks of 200 to 400 points
       at 600 to 1500 s each, on course to pass the library run's three
       hours.
     - high
     - An arc's LVF index holds at most four times the kit's points. A round
       that would pass it is not run, and the arc's delay misses leave it
       out with the size the round asked for. ebufn_8's A->Z and disable arc
       are out on it, and ebufn_8 with them.
     - ``tests/test_between.py``; ``omitted:tt_025C_1v80:sky130_fd_sc_hd__ebufn_8/A->Z``
       in ``signoff/pending``.
   * - V-1 (DR31)
     - A run given the committed LVF index replayed ebufn_8's A->Z and
       disable arc, which the library run had measured 25.6% and 73.7% off
       between grid points, and wrote them with delay LVF tables: the index
       kept no outcome. Its report then said "delay holds" for records that
       held no check (mux2i_1's S->Y in ``reports/sample/``), and arcs that
       the library run never checked looked like arcs that passed.
     - high
     - Every entry of the LVF index carries its outcome (passed, failed with
       its reasons, not checked with the reason), and an entry without one
       stops the run. Only an arc that passed replays its rounds; one that
       failed or was not checked is left out with those reasons. The report
       says "not checked in this run" for a record with no check of its own.
       The committed index took its outcomes from the report and ``.omitted``
       list of its own run (``oxsigma index-outcomes``), because that run's
       cache was not on the machine.
     - ``tests/test_between.py``: an arc that fails ``refine``, written to an
       index, read back and replayed, is left out with the same reasons; an
       entry without an outcome fails; the committed index's outcomes equal
       what its report and ``.omitted`` give.
   * - V-2 (DR31)
     - The check of CI's listed centres accepted ``[]`` and ``{}``, and passed
       with "0 tables" when every listed arc was left out already. Its pass
       line counted records it never judged (8 for CI's list, 3 judged).
     - high
     - An empty list is refused. The pass line counts only decided records of
       written tables whose cell does not straddle, and a run that counts none
       fails.
     - ``tests/test_between.py``: an empty list, a list whose arcs are all
       left out, and the count of a list that mixes decided, straddling and
       left-out records.
   * - V-3
     - The writer proof dropped the nominal comparison at any point off the
       nominal index, kit points included, so a change that lost a kit slew
       from the nominal index still passed.
     - high
     - Only the points that the LVF index's rounds added go without a nominal
       comparison, and the proof prints how many values it left and why. A
       kit point that the nominal index lacks fails.
     - ``tests/test_writer_proof.py``: a Liberty whose nominal table lacks
       one kit slew fails; ``tests/test_between.py``: a refined arc leaves
       exactly its added point's four nominal values uncompared.
   * - V-4
     - No test caught a signed ``worst_sigma`` or a report that named the
       least error rather than the largest, while the largest error measured
       is negative (mux2i_1's S->Y, late sigma -31.4%).
     - medium
     - ``judge`` names the sigma of largest error in size, and the report
       gives that error with its sign and statistic.
     - ``tests/test_between.py``: the S->Y figures against their arithmetic
       written out, and the
       figures, the summary and the report with unequal records in both
       orders.
   * - V-5
     - ``spec:release1:lvf_straddling_way_change`` gave 31.4% as the error of
       the standard deviation, which is -30.4% there; 31.4% is late sigma's.
     - low
     - The row names each statistic with its sign and values.
     - ``signoff/pending``.
   * - V-6
     - A failed characterisation in ``.ci/run`` killed only the subshell of
       the tests, so pytest and its ngspice runs went on writing
       ``build/ci-tests.log`` after CI ended, and both commands ran
       ``scripts/setup`` into one ``build/venv`` at once.
     - medium
     - The tests run in a process group of their own (``setsid``), killed and
       waited for on any exit, and ``scripts/setup`` takes a lock.
     - ``tests/test_ci_run.py``, which makes the characterisation of a copy
       of ``.ci/run`` fail and finds no process of the test job left; the
       same test fails on the ``.ci/run`` before this fix.
   * - V-7
     - ``oxsigma/between.py`` and ``oxsigma/montecarlo.py`` imported each
       other, and three modules took apart the left-out table's key
       (CELL ARC/EDGE_QUANTITY) each in its own way.
     - low
     - ``montecarlo`` no longer imports ``between``: the command line gives
       the characteriser the treatment between grid points
       (``between.stage``). ``oxsigma/omission.py`` owns every left-out name.
     - ``tests/test_pending.py`` and ``tests/test_between.py``, which read
       and write those names.
   * - DR28
     - Terms chosen per point made the estimator jump between grid points:
       ebufn_8's disable arc missed at 15 of 160 centres with signs
       alternating from cell to cell and early and late sigma moving in
       opposite ways (early +73.7% and late -35.9% at round 1's cell
       [6, 7]). A cap of 100 terms would drop terms that ebufn_8's own F-test
       keeps (case 1), and the F-test must run at every point of the table's
       own index, extended slews included (case 3).
     - high
     - ``stats.table_terms``: the devices are ranked once per table (an arc's
       output edge and quantity at a corner) by the size of their linear
       coefficient averaged over the table's points, the F-test rule runs at
       every point of the table's own index with that ranking, and the
       table's set is every term that any point keeps, kept whole, never more
       than the full rule names (111 for ebufn_8's 38 devices). Every grid
       point, centre, added index point and reference point at the corner is
       fitted with it. A reference at a condition whose table is not built
       (the sub-threshold points) keeps its own terms.
     - ``tests/test_table_terms.py``: points that keep different terms alone
       share one set, and so does a centre run by the checker; devices that
       rank differently at two points are ranked once, in both orders; a
       device whose coefficient changes sign keeps its rank; the set is
       never more than the full rule and never cut (case 1: 111 terms for
       38 devices, all kept); a table whose curvature grows smoothly bends
       smoothly per table where per point it jumps. The between-points
       table both ways: ``reports/tt_025C_1v80_terms.md``. Measured cost of the
       union (adder report of commit d78ba17): each of the four tables that
       its reference points judge takes the full rule's 91 terms for fa_1's
       28 devices, and B->SUM's fall delay,
       fitted per point with 49, now misses its 11,200 raw samples on early
       sigma by +11.5% (+2.4% per point; bootstrap half-width 10.7%), so
       B->SUM leaves the library on a delay miss. A rule that tests the
       table's points pooled, rather than taking every term any point keeps,
       is not built. At the centres, the first check of the kit's index with
       both ways (``reports/tt_025C_1v80_terms.md``, round-0 runs of
       ``scripts/terms_round0`` at commit d78ba17) changed the worst delay
       sigma error little: ebufn_8's disable arc went from 55.0% to 45.6% with
       7 of 72 centres missing both ways, A->Z from 32.8% to 32.6%, mux2i_1's
       S->Y from 10.9% to 12.2%, the other arcs by at most 0.1 point. At the
       disable arc's worst centres the plain 200-sample standard deviation
       misses its corners' bilinear value as much as the fit does (+34.0%
       against +33.9% at cell [2, 5]), so those misses are in the table's
       shape and not in the terms.
   * - DR29
     - inv_1, nor2_2 and fa_1 left the library on transition references
       (+58.2%, +33.2%, -10.2%), and a21oi_2's A1->Y and A2->Y on transition
       residuals (shares 0.101 to 0.239), while every delay value of every
       reference was within 10% and every delay fit's residual share was
       0.02 or less.
     - high
     - A transition reference's miss leaves out the transition LVF tables of
       every arc of its class (``reference.transition_misses_of``), and a
       transition point past its class's residual limit leaves out that
       table's LVF (``cli.lvf_left_out``); the arcs keep their delay LVF and
       nominal tables. Each left-out table stands in ``signoff/pending`` by
       name with its figures, and the writer proof checks it absent. A delay
       reference's miss or a delay fit past the limit still leaves its arc
       out. Case 4 (the surrogate's predicted corners) waits for the
       surrogate (``spec:release2:surrogate``). Case 5: the library run of
       commit d0fec7f (after stopped runs of 4dcd064 and d78ba17 that filled
       its cache) brought inv_1, nor2_2 and a21oi_2 back whole and kept
       mux2i_1's A0->Y and A1->Y, all with delay LVF tables only; its decks
       took 151,694 core-seconds, fa_1's 115,536 of them (82,170 between grid
       points), where the price per class had put the adder at 37,176. That is
       past the four hours of one corner on eight cores
       (``spec:release1:library_run_four_hours``).
     - ``tests/test_transition_omission.py``: a transition miss in one of
       two classes, given in both orders, leaves out that class's transition
       LVF tables alone and keeps its delay tables; a transition fit past the
       limit leaves out that table only; a delay reference miss and a delay
       fit past the limit still leave the arc out; the writer proof fails a
       Liberty that writes a left-out table.
   * - DR30
     - inv_1's rise transition at [2, 0] (0.06 ps spread on 17.9 ps) was
       measured by the Liberty run and by its 40,000-sample reference at one
       step, a tenth of the transition, and the reference's size rule covers
       its sampling error only.
     - high
     - Every reference point reruns its first whole sub-decks holding 2000
       samples at a quarter of its step, on the same seeds, and a compared
       statistic that moves by more than a third of the bound (3.3%) makes the
       reference undecided, which fails: a delay table's arc is left out and
       a transition table's class loses its transition LVF tables. A report
       row without its move fails the same way. Where the raw samples of a
       committed report are gone, ``prove-sigma --raw-from`` takes its raw
       figures and runs the step check's two runs and the estimates anew. The
       rerun of the judged table at the finer step (case 2) is DR32's step
       by spread, and raw figures whose step is coarser than their table's
       now count as misses that must run again (``reference.stale_reason``).
     - ``tests/test_step_check.py``: a move of 3.4% fails and one of 3.2%
       passes, both signs; a row without finer-step samples is a miss and
       keeps its class's limit at a tenth; the sub-decks of the rerun; a
       ``--raw-from`` report that lacks a point or a row fails; the plan's
       price against a hand calculation. The class reports of this
       release: the inverter's rise transition at [2, 0] moved by +17.6%
       (late) and -10.6% (early) at a quarter of the step and its fall
       transition at [2, 2] by +4.6% (early), nor2_2's B->Y fall transition
       at [6, 0] by +5.8%, and mux2i_1's S->Y rise delay at [2, 2] by +5.4%
       (late), all undecided; every other value moved by at most 1.9% at
       1.8 V and 0.4% at 0.6 V. The adder's report, written the same way at
       commit d78ba17 (15,679 ngspice core-seconds simulated against the
       73,308 that ``--plan`` gave as a bound), decided every value: the
       largest move was -1.09% (CIN->COUT's early fall transition sigma).
       The three-state class's step check was not run
       (``spec:release1:reference_step_three_state``).
   * - DR32
     - A transition's spread can be smaller than the simulator's time error:
       nor2_2's B->Y fall transition at [1, 1] has early sigma 0.011 ps and
       late sigma 0.020 ps, where no reference looks. Case (this release):
       the rule as first written checked one point, the table's point of
       least spread. On inv_1's rise transition that point is [3, 1], whose
       tail samples moved by 0.06 of the standard deviation between a tenth
       and a fortieth of the transition in a 33 by 33 directed grid, while at
       [2, 0] they moved by 0.45 and the grid's early and late sigma by -9.4%
       and +18.3%. A run with the one-point rule passed the table at a tenth
       of the transition (tail move 0.039).
     - high
     - ``montecarlo.step_check``: every point of a table whose fitted standard
       deviation is below 3% of its nominal value reruns its 10 lowest and 10
       highest samples by fitted value in two directed decks, at the table's
       step and at a quarter of it, and a move against their mean move of
       more than a tenth of the fitted standard deviation reruns every place
       of the table at the quarter step, at most twice; a table that still
       moves fails. Centres, added points and raw references run at their
       table's step, and raw figures coarser than it are stale misses
       (``reference.stale_reason``). A table left out already by a reference
       is not checked (``cli.settled_tables``).
     - ``tests/test_step_by_spread.py``: a tail move just past a tenth reruns
       the table and one just inside does not; a move away from the point of
       least spread reruns it, in both orders; a third refinement is refused
       by count; a table with no tail samples, too few measured samples, a
       missing tail value or a zero spread fail; 3% itself is not checked.
       ``tests/test_step_check.py``: stale raw figures. In the inverter's
       class report recomputed at commit 2358047, inv_1's rise transition
       table ran at a 160th of the transition and its fall transition at a
       40th; its 1.8 V transition references, taken at a tenth, are stale and
       stand in ``signoff/pending``.
   * - DR33
     - No polynomial follows a transition that folds over in the shifts: at
       inv_1's rise transition at [2, 0] the release before put early sigma
       69.0% and late sigma 13.9% away from a directed grid's quadrature.
     - high
     - Hinge terms max(0, z - k) and max(0, k - z) in the four devices of
       largest linear coefficient, knots -1.5 to 1.5 in steps of 0.5, added
       while the Bayesian information criterion falls, at most six a point,
       each knot with at least 20 samples on either side, on transition
       tables (``stats.hinge_terms``); the table's term set
       takes the six that most of its points keep (``stats.table_hinges``),
       since the union of every point's hinges made a fit of 78 terms on 200
       samples that a bootstrap resample left singular (mux2i_1 S->Y, CI run
       of commit 0d9b8e4), and a hinge below -1.5 sigma, taken for a few tail
       samples, was all zero in a resample. The directed grid of ``oxsigma/gridref.py`` (``grid-reference``)
       is the reference of the estimator at inv_1's points.
     - ``tests/test_hinge.py``: a table keeps the hinges that most points
       chose, in both orders, and no more than six; a knot with 19 samples on
       a side is no candidate and one with 20 is, on both sides; a known fold
       takes a hinge at its knot with
       the devices given in both orders, a table keeps no hinge beside its
       mirror, hinges reach a fold's statistics within 1% where the
       polynomial misses; a straight line with noise takes no hinge is a
       listed miss (the criterion over 28 candidates kept a hinge for noise
       in 10 of 40 seeds). ``tests/test_quadrature.py``,
       ``tests/test_directed.py``. ``reports/tt_025C_1v80_grid_inv_1.md``
       (commit 8f67e4b): against 33 by 33 grids at a 160th of the
       transition, the new estimator's transition sigmas at eight points are
       within -9.2% to +9.9%, where the release before's were within -12.9%
       to +69.0%; the delay sigmas did not move. Three grid tables moved by
       more than 1% at a 640th; run again there
       (``reports/tt_025C_1v80_grid_inv_1_fine.md``, commit 23a090b), [6, 0]'s
       early fall transition sigma is +12.8% off in the new estimator and
       +0.9% in the release before's (``spec:release1:transition_estimator_grid``).
   * - F-1
     - The library run of 23a090b refined nor2_2 A->Y's and mux2i_1 A1->Y's
       rise delay tables to a 40th of the transition, while their class
       references (NOR/AOI at [2, 2], MUX at [2, 0]) had run at a tenth.
       ``stale_reason`` called those references stale, but only
       ``prove-sigma --raw-from`` asked it, and ``characterise`` wrote both
       arcs' ``ocv_sigma_cell_rise``.
     - high
     - A stale row is a miss wherever a class report is read
       (``reference.misses_of``, ``limits.read_report``). ``characterise``
       reads the reports again once every table's step is known and leaves out
       an arc whose delay reference is stale, which then runs no centre
       between grid points. A class whose residual limit would fall once
       stale rows count stops the run. ``prove-sigma --rerun delay`` runs a
       stale or undecided delay table's reference again at its table's step.
     - ``tests/test_stale_reference.py``: a reference that ran at a 40th
       (step check at 160) for a table at 160 leaves the arc out with the
       stale reason, one that ran at 160 keeps it and one just short of it
       does not; only the run's corner and characterised arcs are judged; a
       stale transition reference leaves out its class's transition LVF
       tables; a stale reference keeps its class at the first limit and
       stops a run that judged with a higher one; a kit point found past the
       LVF index's added points. The references run again (``doc/runs.md``,
       "Class reports of 7725aa4"): nor2_2 A->Y at [2, 2] and mux2i_1 A1->Y at
       [2, 0] at a 40th put their rise delay sigmas within -0.7% to -0.8% and
       -2.8% to +2.4%, so both arcs stand in the library of 7725aa4 on
       references at their tables' step; S->Y at [2, 2] at a 40th decided its
       rise delay sigma (-5.2%, -8.2%), and S->Y stays out on its mean shift.
   * - F-2
     - Every ``omitted:`` row of ``signoff/pending`` quoted the ``.omitted``
       list of the d0fec7f run (inv_1's fall transition: early +14.2%, late
       +13.2%), while the committed list of 23a090b said +13.4% and +11.8%.
       ``check-pending`` compared keys only, so it passed.
     - high
     - A row that stands for a left-out arc or table, by its key or by a
       ``*`` in its NAME, must begin with that entry's ``.omitted`` reason,
       and only a note after whitespace may follow. The failure names the row
       and the first character that differs. ``signoff/pending`` is written
       again from the committed ``.omitted`` lists.
     - ``tests/test_pending.py``: a row quoting its reason passes with and
       without a run note; one figure apart fails in either order; a row cut
       short or run on by one character fails; every row that stands for an
       entry must quote it; a missing or garbled ``.omitted`` list fails the
       command.
   * - F-3
     - ``prove-sigma --raw-from`` reran the step check at the finest share of
       the side state's current tables, not at the share its raw figures ran
       at, and dropped the committed verdict: inv_1's rise transition late
       sigma at [2, 0], undecided at +17.6% at commit 4dcd064, read decided at
       +0.98% at 8f67e4b from a rerun at 160 and 640.
     - high
     - Raw figures keep their own step: their step check runs at the share
       they ran at and a quarter of it (``reference.raw_share``), and a
       check asked at any other share, or figures with no share or with
       shares that disagree within a side state, are refused. A new row
       carries the larger of the committed move and this run's, so an
       undecided committed row stays undecided until its raw figures run
       again (``--rerun``).
     - ``tests/test_step_check.py``: a step check asked at another share
       than the raw figures' is refused, and so are missing or disagreeing
       shares; a committed move of +17.55% or -10.61% stays undecided beside
       a fresh move of 0.1%, a fresh undecided move is undecided, and a
       committed row without a move takes the fresh one.
   * - F-4
     - The README said the committed LVF index was d0fec7f's, with fa_1 and
       ebufn_8 in it; the committed index is 23a090b's, with neither. A run
       given it on fa_1 stopped in ``between.apply`` ("the committed LVF
       index has no entry for sky130_fd_sc_hd__fa_1 A->Y", exit 2, no
       Liberty written). The review named the stop a ``KeyError``; on this
       tree it is that ``BetweenError``, and a traceback shows only where the
       stage is called from Python.
     - medium
     - An arc that the index lacks gets a failed between-points record and
       runs no centre or added point. It is left out with the reason "the
       committed LVF index has no entry for CELL ARC, so nothing says that
       its LVF tables hold between grid points", in ``.omitted`` and the
       report, and its cell follows once an output keeps no combinational
       arc. A listed centre of such an arc fails, and ``prove-writer`` fails
       a point on an arc that the index leaves out unless ``.omitted`` names
       it. The README names the index's run and cells.
     - ``tests/test_between.py``: an arc that the index lacks is left out
       with its reason through the stage (replayed, listed and already left
       out) and reported so; its listed centre fails.
       ``tests/test_cli.py``: a run given an index that lacks a cell leaves
       it out with its reason and writes the rest, with and without
       ``--centres``; the writer proof fails such an arc unless the run left
       it out; the arc takes its output out before the other arcs run.
   * - F-5
     - ``prove-writer`` accepted an empty point list ("writer proof passed: 0
       values") and passed when every point's arc was left out. Its points
       were positions in each arc's LVF index, which refinement extends, so
       in CI 32 nominal values fell on added points and went uncompared.
       This replaces V-3's rule that added points go without a nominal
       comparison.
     - high
     - Points name ``kit_index``, a position in the kit's own index (the
       between-points record's base index), which the proof finds in the LVF
       and nominal indexes, so every nominal value at a listed point is
       compared. A point outside the kit's index, or lacking from either
       index, fails. An empty list and the old ``index`` key are refused.
       Absence checks count apart from compared values, and a proof that
       compares no value fails.
     - ``tests/test_writer_proof.py``: an empty or old-format points file is
       refused; a proof whose every point is left out fails; a left-out arc
       beside a compared one passes; a kit point is found at its LVF
       position past added slews and loads, and a doubled nominal value
       there fails; a kit point that the LVF index lacks fails; the committed
       points lie on the kit's index.
   * - F-6
     - ``signoff`` does not simulate ``ocv_mean_shift``, ``ocv_std_dev`` or
       ``ocv_skewness``, and no own check held the mean shift or the skewness
       against a second simulation at any point.
     - high
     - At every reference point ``prove-sigma`` compares the written mean
       shift and skewness with the raw samples at the reference's step
       (``reference.moment_rows``): within three joint standard errors of the
       raw value, the raw values' errors those of as many samples of the
       written distribution by the delta method (``reference.null_errors``),
       and the estimate's from its own bootstrap. A row resolves a
       factor of 2 where the raw value lies more than twice its bound from
       zero, and a proof in which no point resolves a moment fails. A moment
       miss leaves out its arc or class's transition LVF tables as a sigma
       miss does, and a report without moment rows counts as a miss.
     - ``tests/test_moments.py``: a skewness of the opposite sign, twice or
       half the raw fails and one within its standard error passes; a mean
       shift with its sign swapped fails; a difference just past and inside
       three joint errors, both signs; resolution just past and inside twice
       the bound, both signs; a reference with no, too few or garbled raw
       samples fails; the raw moments of a log-normal against their closed
       form; a moment miss, a missing moment row or a report without the
       check leaves the arc out; the delta-method errors of a Gaussian's moments are the
       textbook ones, and a log-normal's skewness error is the spread of its
       sample skewness over sets. A bootstrap of the raw samples, the first
       design, put the raw skewness's error at 0.022 for 23,000 samples at
       inv_1's rise delay at 0.6 V, where sets of 23,000 spread by 0.029, and
       the CI proof missed there (0.886 against 0.802, bound 0.073) while
       60,000 samples of the same point gave 0.860. With the delta method it
       passes at 0.084 against 0.093, a margin of a tenth of the bound.
   * - F-7
     - ``oxsigma/limits.py`` and ``oxsigma/reference.py`` imported each
       other.
     - low
     - ``limits`` owns the cell classes and the class misses
       (``limits.transition_misses_of``); ``reference`` no longer imports it.
     - ``tests/test_imports.py``: the package's import graph, built from its
       import statements, has no circle; a made-up pair of modules that import
       each other, and a circle of three, are found.
   * - F-8
     - The README was 833 lines, most of them run figures and studies.
     - medium
     - The README holds the design, the two commands, the tools, one results
       table naming its runs and the layout. The method, the runs and
       studies, CI and the package commands moved to ``doc/method.md``,
       ``doc/runs.md``, ``doc/ci.md`` and ``doc/commands.md``, each figure
       with its run; figures that no commit could be found for were left out.
     - The README's length (106 lines).
   * - P-1
     - Pin capacitance counted charge coupled back after a driver's delay
       ended: two-cell paths from 1.5 ns missed 10% (+14.3% on the
       library of 7725aa4).
     - high
     - Charge from the ramp's start to the input's delay threshold.
     - ``tests/test_timed_path.py``.
   * - B-3
     - Delay sigma checked at centres only: inv_1's fall delay 11.5% high
       inside cell [9, 8].
     - high
     - Check at a scan's worst point within 10% less estimator error; split
       misses; a table missing at the budget loses its LVF.
     - ``tests/test_between_reference.py``.
   * - B-4
     - Scan split nor2_2 B->Y by load across a slew rise; a21oi_2 B1->Y
       dropped for its class bound.
     - low
     - Split where Monte Carlo edge points miss; raw reference decides
       misses within 10%.
     - ``tests/test_between.py``, ``tests/test_between_reference.py``.
