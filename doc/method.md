# Characterisation method

This is how we characterise one corner, from the benches of an arc to the LVF
tables in the Liberty and the proofs that judge them. The figures of the runs
that shaped the method are in Runs and studies, and the commands in Package
commands.

## Benches and side states

Each arc is a set of benches:

- the switching pin,
- the side pins, tied to the rails in one sensitising state,
- the outputs.

Arcs, senses, every side state that sensitises an arc and the function string
come from a switch-level reading of the kit's transistor netlist (internal
nodes, such as mux2i_1's inverted select, settled stage by stage) and are
checked against the function string of the kit's Liberty. A deck that would
leave a side pin open is refused.

Several side states can sensitise an arc (a21oi_2's B1 has three, and mux2i_1's
A0, A1 and S two each), and both input edges can give the same output edge
(mux2i_1's S, non_unate). Every such way then runs nominally at every point.
Each delay table takes the way of greatest nominal delay and each transition
table the way of greatest nominal transition, and only the chosen ways run with
mismatch. The report gives the way chosen at every point. Thresholds, units and
the index grids come from the shipped Liberty header, read with liberty-parser.

fa_1 has two outputs. Each output carries its own load in every deck, at the
same place of its own index as the measured output's load in its index (the
COUT and SUM indexes differ in the fourth digit). The arcs of one input pin
share their Monte Carlo runs. The decks of a side state that switches both COUT
and SUM measure both, with the finer of their two steps and the longer of their
two windows, so the two arcs of that state share samples and runs.

ebufn_8's Z is three-state (`three_state : "(TE_B)"`, from the vectors where
the netlist leaves Z floating). A->Z is a combinational arc with TE_B low, and
TE_B->Z has two arcs.

- The enable bench (`three_state_enable`, TE_B falling) holds Z at the rail
  opposite its driven level through a switch (`oxsigma/decks/hold.sp`) that
  opens halfway to the start of the TE_B ramp, because a disabled Z otherwise
  floats at a level set by leakage.
- The disable bench (`three_state_disable`, TE_B rising) pulls Z toward the
  opposite rail through the 10 kOhm resistor of `oxsigma/decks/pull.sp`, and
  its delay runs to a change of Z of a tenth of the supply from the level it
  was driven to. Against that resistor a driven Z sits at 1.61 V (A high)
  rather than 1.8 V (nominal run at slew 0.01 ns and 0.39 pF, as
  `tests/test_three_state.py` runs it).

Following Liberty, the disable arc's `cell_rise` is Z leaving 0 and its
`cell_fall` is Z leaving 1, and it has no transition tables. Z's `capacitance`
is the charge over the whole edge and its window over the full swing, with the
driver off and the source on Z itself, the larger of the two levels of A.

## Nominal runs and the index

A mismatch-free deck (`tt`) runs every grid point of every side state first.
Its delays and transitions size each point's window and time step. The index
is then checked between its points. At the middle of every interval, and at the
centre of every cell, a nominal run is compared with the bilinear value of the
table, and an interval is split where the table (the slowest way at each
point) misses 80% of the arc bound (5% or 2 ps).

Each input pin's capacitance is the charge that the input source delivers
from the start of its ramp (0% of the swing) to the input's delay threshold
(`input_threshold_pct_rise` or `_fall`, 50% of the swing), divided by the
source's change of voltage in that time (half the supply): `integ i(vin)` from
the start of the ramp to the start plus the threshold's share of the 0-100%
ramp, over 0.9 V at 1.8 V. That is the charge that a driver delivers before its
own delay ends, so the driver's delay into the written capacitance is its delay
into the real pin. The charge that comes later, which the cell's own switching
couples back through its gate-to-drain capacitances, is not counted, because it
moves no driver's delay. The capacitance comes from one-point nominal runs of every
side state of the pin's first combinational arc at the middle of its grid
(slew 0.122 ns), and the largest is taken on each edge. TE_B, which has
three-state arcs only, takes its charge with both levels of A, in the same
window.

## Monte Carlo decks

The Monte Carlo decks hold 200 instances of the cell under `tt_mm` with
`.option seed=11`, so every instance is one mismatch sample, with at most 2000
transistors a deck. A cell with more devices splits its samples into sub-decks
with seeds of their own (71, 71 and 58 instances with seeds 11 to 13 for fa_1,
and 52, 52, 52 and 44 with seeds 11 to 14 for ebufn_8), and a sample is named
by its sub-deck's seed and its instance. A deck holds every point of its
sub-deck, and its load capacitors are altered where the load changes.

Each edge runs a separate `tran`, which stops once every output has switched and
writes the outputs to a binary raw file. The crossings are measured from that
file by a cubic through the four time points around each crossing, because
ngspice's linear `meas` was off by as much as the spread of the fastest
transitions. A sample that does not cross within its window is run once more
with a window four times longer. A point that still has a failed sample gets
no value.

Every deck reads the kit's model section (`tt` or `tt_mm`) through a subset
that `oxsigma/models.py` writes from the kit's text with only the cell's
device subcircuits. Reading the whole section took ngspice about 7 s of every
deck (7.2 s for an inv_1 Monte Carlo deck of commit 5ac8530 with its instances
taken out, on one core while another run used two). A test runs one deck on
both and finds the same values and threshold shifts. Every deck solves with
KLU. On one point of an fa_1 Monte Carlo deck of 1988 transistors, in a run of
this release before commit 108eb78, KLU gave the crossings of Sparse 1.3 within
3e-8 in half the analysis time.

Results are cached under `build/cache/`, keyed by the SHA-256 of the rendered
deck, the ngspice version line and the content of every included file.

## Threshold shifts

Every deck also prints the threshold shift (`delvto`) that the kit drew for
each transistor of each instance. The kit gives each transistor exactly one
mismatch variable. Its standard deviation follows from the kit's expression
for the device's type, W, L and multiplier, which `oxsigma/mismatch.py`
evaluates from the model files. A test draws 20,000 instances of each device of
inv_1 and holds the sample standard deviation within 1.5% of it.

## Statistics of a grid point

At each grid point, ln(t + offset) is fitted by least squares as a polynomial
in the standardized shifts z of the cell's devices. The offset is the time from
the start of the input ramp to its threshold, so every sample is positive, even
where a slow ramp makes the delay negative. The fit is linear in every device.
Three stages are added, each only where an F-test against the terms kept before
it finds it significant at 0.001:

1. the full quadratic of the six devices of largest linear coefficient,
2. the squares of every other device,
3. the full cubic of the four largest.

The terms are chosen once per table, that is per output edge and quantity of
an arc at a corner (`stats.table_terms`). The devices are ranked once, by the
size of their linear coefficient averaged over the table's points. The F-test
then runs at every point of the table's index with that ranking, and every
point, centre, added index point and reference point of the table is fitted
with every term that any of its points keeps. The set is kept whole and holds at
most what the full rule names (111 terms for ebufn_8's 38 devices). Chosen per
point, the terms changed from one point to the next where the F-test kept
another stage, and the check between grid points measured those jumps as
interpolation error (design review DR28). Both ways are compared in Runs and
studies, section "Terms per point and per table". A reference at a condition
whose table is not built (the sub-threshold points) keeps the terms of its own
point. The report gives the coefficients of a table's fits against the 200
samples that carry them.

The statistics are those of the fitted polynomial under standard normal z, on
2^20 scrambled Sobol draws with a fixed seed:

- mean, standard deviation and skewness,
- the 0.135% and 99.865% quantiles, from which early sigma = (mean - low
  quantile) / 3 and late sigma = (high quantile - mean) / 3.

A point whose rms fit residual exceeds a tenth of its fitted standard deviation
is run again with a step four times finer. If it then exceeds its cell class's
residual limit (section "Residual limits"), it fails with both figures in the
report.

## What is left out

An arc is left out of the Liberty when it has a failed point, a delay fit over
its class's residual limit after the finer-step run, a missed delay reference,
a delay check between grid points that cannot be decided, or a nominal table
that still misses between points after three rounds of refinement. It is written with its reason to `CORNER.omitted` beside the
Liberty file, and CI fails unless `signoff/pending` names it. A cell is left
out once every arc of one of its outputs is.

A transition table is treated apart (design review DR29). A transition point
whose fit is over its class's limit leaves out that table's LVF tables. A
missed or undecided transition reference leaves out the transition LVF tables
of every arc of its class. Those arcs keep their delay LVF tables and every
nominal table, and each left-out table is written as `CELL ARC/EDGE_transition`
with its figures. A delay table whose LVF still misses between grid points
where its refinement stopped is left out in the same way, as
`CELL ARC/EDGE_delay` (section "LVF tables between grid points").

## Transitions

A transition's spread can be a few tenths of a percent of the transition
itself (inv_1's rise transition at [2, 0] has 0.06 ps on 17.9 ps in the grid
reference of commit 8f67e4b), which is the order of the simulator's time
error at a step of a tenth of the transition. A transition can also fold over
in a shift, as inv_1's rise transition does with its pfet shift. Three parts of
the flow deal with that: directed decks, the step by spread and hinge terms.

### Directed decks

A directed deck (`oxsigma/directed.py`, template `oxsigma/decks/directed.sp`)
is a Monte Carlo deck whose model subset has the kit's one mismatch draw of
each device, `AGAUSS(0,1.0,1)` in its threshold expression, replaced by the
subcircuit parameter `mm_z`. Its cell netlist hands each device the value
`z_<device>` of its cell instance, so each instance takes exactly the
standardized shifts given to it. `tests/test_directed.py` checks three things,
on decks of 12 instances:

- every shift at zero gives the nominal deck's crossings within 1e-4 of the
  transition,
- a shift of +1 prints the device's nominal shift plus its sigma from the kit's
  expression,
- Monte Carlo samples given their printed shifts give their crossings back
  within 1e-4 of the transition.

Note that a directed deck of 20 instances does not give a 200-instance deck's
values back that closely, because the simulator then takes other time points.

### Step by spread

The step of each table follows its measured spread (`montecarlo.step_check`).
At every point of a table whose fitted standard deviation is below 3% of its
nominal value, the 10 samples of lowest and the 10 of highest fitted value run
in two directed decks, at the table's step and at a quarter of it. Where any of
them moves, against their mean move, by more than a tenth of the fitted
standard deviation, every point of the table runs again at the quarter step, at
most twice. A table that still moves fails, which leaves out its arc for a delay
table and its LVF tables for a transition table.

Every point below 3% is checked, not only the point of least spread, because
the tail samples of another point can move far more. At inv_1's rise
transition they did so at [2, 0] against [3, 1], its point of least spread
(design review DR32). The centres and added points between grid points, and
the raw references, run at their table's step. A table that the run leaves out
already (its arc missed a delay reference, or its class a transition reference)
is not checked. The corner report lists every table with its smallest relative
spread, the points checked, the largest tail move of each round and the step it
ended at.

### Hinge terms

Transition tables add hinge terms max(0, z - k) and max(0, k - z) in the
shifts of the four devices of largest linear coefficient, with knots from -1.5
to 1.5 in steps of 0.5. They come after the polynomial's stages, one at a time
while the Bayesian information criterion falls, at most six a point, and each
knot needs at least 20 of the point's samples on either side. Each point of the
table's index runs the stage, and the table's term set takes the six hinges
that the most points keep. A hinge and its mirror (same device and knot) count
as one, since with the linear term they span the same.

Taking every hinge that any point kept made 23 hinges and 78 terms in mux2i_1's
S->Y transition table at [3, 3] in a CI run of commit 0d9b8e4, whose bootstrap
then met a singular resample and stopped the sigma proof. With the six kept, a
hinge below -1.5 sigma, taken for a few tail samples, was all zero in a resample
and stopped it again, hence the 20 samples a side. Delay tables take no hinges.

### Grid reference

`python -m oxsigma grid-reference` is the reference of the estimator at inv_1's
points. It runs a 33 by 33 grid of the two devices' shifts from -4.5 to 4.5
sigma in directed decks, at the step given and at a quarter of it, interpolates
it bilinearly and integrates it under the kit's Gaussian
(`oxsigma/quadrature.py`). A grid statistic that moves by more than 1% at the
quarter step decides nothing. Its results are in Runs and studies, section
"Grid reference of inv_1".

## LVF tables between grid points

A timer reads every `ocv_*` table bilinearly, so a sigma that is right at the
grid points and wrong between them is wrong on every path that lands between
them. The library run therefore checks its LVF tables between their points
(`oxsigma/between.py`, and the architecture, section "Sigma proof", subsection
"Between grid points").

The bilinear error of a sigma table is not largest at a cell's centre. Where
the load takes over from the input slew, the sigma bends along a ridge, and
in the wide cells the error peaks off the centre, often on a cell's edge. So
each delay table is checked where its own error is largest.

- A scan finds that place. At every point of a lattice of quarter intervals
  in linear units (25 points a cell), a directed deck gives the first-order
  standard deviation of the delay: the same deck as the Monte Carlo one, with
  one instance at zero shift and one for each device at +1 and at -1 sigma
  (`oxsigma/scan.py`), so 2n + 1 instances a point for n devices. The lattice
  point where the bilinear value of the cell's corners is furthest from that
  value, relative to it, is the cell's check point. A tie goes to the first
  point in lattice order. Edge points count for both neighbouring cells.
- A Monte Carlo run at the check point on the Liberty runs' seeds draws the
  same 200 mismatch samples. Their statistics are compared with the bilinear
  value of the written tables, as OpenSTA computes it (`tests/test_between.py`
  compares the two at a table whose corners all differ). Because both sides
  use the same samples, the difference is the interpolation's error, not
  sampling noise.
- The estimator's own error at the grid points comes on top of that error.
  The delay tables' standard deviation and early and late sigma must
  therefore hold within 10% less the largest sigma error that the raw
  references of the cell's class measured on delay tables at the corner (only
  references that hold count, since a missed one leaves its arc out). The
  report prints each class's figure and bound. A class without a held delay
  reference at the corner has no bound, and its delay checks cannot be
  decided. The mean (the NLDM value plus the mean shift) must be within 5% or
  2 ps, whichever is larger.
- Transition tables, and cells whose corners take more than one way, are
  checked at the cell's centre (the geometric mean of its two slews and of its
  two loads) within 10%, as before. Every transition LVF table of the library
  is left out already for its class's references.

A check point whose fit leaves more than its class's residual limit after the
finer-step run, that has a failed sample, or whose scan failed at a lattice
point cannot decide the check, which then fails. The 200-sample runs go in
decks of 16 points and the scan in decks of 8 points, side by side.

- Where a delay table misses and the four corners of its cell share one way
  (side state and input edge), the cell is split at the middle of its slew
  interval, of its load interval, or of both, and those points join the
  arc's LVF index, for at most four rounds. The Monte Carlo miss decides the
  split, because the first-order scan does not see every bend of the sigma.
  We run four more 200-sample points on the Liberty runs' seeds, on the
  cell's edges at the check point's slew and load. On a load edge the
  bilinear value is the slew's linear interpolation alone, and on a slew edge
  the load's. An axis whose two edge points miss by more than half the bound
  (the worse of the sigma error over the bound and the mean's share of its
  bound) is split alone, and the cell is split along both axes where both or
  neither do. A check point that lies on an edge of its cell misses along
  that edge. At nor2_2's B->Y rise delay and 0.5 fF, for example, the plain
  200-sample standard deviation climbs from 0.435 to 0.525 ps between slews
  of 0.0553 and 0.0596 ns, which the first-order scan does not show, so a
  split chosen by the scan went by load and left that rise in place. Cells of
  one interval share its middle, so a row of misses adds one slew. Every new
  point runs as the kit's points did (every way nominally, the chosen way
  with mismatch). The LVF index of an arc can so differ from its NLDM index,
  and every LVF table writes its own `index_1` and `index_2`. The skewness
  table follows the others.
- The refinement stops after the fourth round or where the next round would
  take the index past ten times the kit's points. A delay miss of the final
  index that is past its class's bound but within 10%, with its mean within
  its bound, is then decided by a raw reference at the check point. It runs
  16,000 samples of the check's way in sub-decks with the reference seeds, at
  the table's step, and more, up to 64,000, where the rule of the sigma
  proof asks more of its samples. Its first sub-decks run again at a quarter
  of the step. A miss whose standard deviation and early and late sigma all
  hold within 10% of the raw values, each decided at the finer step and at
  the size its rule asks, no longer counts. The class's bound is a
  sufficient test, and the raw reference decides what it leaves open against
  the specification's 10%. A table with a miss past 10%, or with more than
  eight misses, runs no raw reference.
- A delay table that still misses at a check of the final index then has its
  LVF tables left out, and the arc keeps its nominal table (design review
  B-3). It stands in `signoff/pending` as `omitted:CORNER:CELL/ARC/EDGE_delay`
  with the reason that stopped the refinement and every check that missed,
  each with its raw reference where one ran. A delay check that cannot be
  decided still leaves the whole arc out.
- A transition table that misses at a centre of the final index has its LVF
  tables left out of the arc, which keeps its nominal transition table. It
  stands in `signoff/pending` as `omitted:CORNER:CELL/ARC/EDGE_transition` with
  every centre that missed. Added points do not close those misses, because
  transition sigma has a narrow valley where the transition's sensitivity to a
  threshold changes sign (design review B-1 and DR27).
- A cell whose corners take more than one way straddles a change of the chosen
  way (mux2i_1's S->Y, design review DR25). No added point removes that jump,
  so such a cell is run at its centre with each of its ways and reported with
  the bilinear value beside both ways' direct values, and it is never refined.
  The error named is that against the way of larger nominal value at the
  centre. Its design (state-dependent timing groups, or the way of larger late
  quantile) is not built, and `spec:release1:lvf_straddling_way_change` says
  so.
- An arc that is left out already (a failed point, a fit past its class's
  limit, a missed raw reference, or its cell left out) writes no LVF table, so
  it runs no scan or check between grid points. The report says so for each.

### The LVF index

The library run writes each arc's LVF index to
`liberty/tt_025C_1v80.lvf_index.json`, with the points added in each round, the
transition tables it left out and the outcome of its check. The outcome is
passed, failed with every check that missed, or not checked with the reason
(the arc was left out already). The CI sample, the sample that the library run
writes and the writer proof replay its rounds for the arcs that passed, so
their decks are the library run's (design review DR26). An arc that failed or
was not checked there is left out again with those reasons and runs no added
point, whatever this run finds, because nothing says that its LVF tables hold
between grid points. An entry without an outcome stops the run (design review
DR31). The report says "not checked in this run" for an arc that holds no check
of its own, with the outcome that the index gives it.

The committed index was written by the library run of commit a03e465, as its
`generated_by` note says. It holds entries for inv_1, nor2_2, a21oi_2 and
mux2i_1 only. Eight arcs passed with both delay tables (inv_1's A->Y, nor2_2's
A->Y and B->Y, a21oi_2's A1->Y, A2->Y and B1->Y, and mux2i_1's A0->Y and
A1->Y), and mux2i_1's S->Y was not checked, being left out already on its raw
reference. fa_1 and ebufn_8 have no entry, because that run did not
characterise them. An index written before it carried outcomes (that of commit
b135274) took them offline from its run's report and `.omitted` list by
`python -m oxsigma index-outcomes` (commit b2eac07), because that run's cache
was not on the machine. The command stays for such an index.

### Cells checked in CI

CI checks the fixed grid cells of `tests/cases/centres_ci.json`, one per arc of
the sample in the last interval of both axes.
Each listed cell is scanned and checked as in the library run, with no
refinement. CI fails on a miss of a table that the index keeps, or on a check
that cannot be decided. An empty list is refused. The pass line counts only
the decided tables that are written and whose cell does not straddle a change
of way, and a run that decides none fails. The decided tables are the delay
tables of inv_1's A->Y and nor2_2's A->Y in the last cell of their final LVF
index, whose transition LVF tables are left out and reported.

The LVF tables are thus proven at their grid points against the raw references
of the sigma proof, exactly against the cached samples by the writer proof, and
between their grid points by this check. The writer proof compares every value
at its points except the nominal value at a point that a round of the LVF index
added and that the nominal index lacks, and it prints how many values it left
and why. A point of the kit's index that the nominal index lacks fails it.

## Residual limits

The residual share of a point (rms fit residual over fitted standard deviation)
is only a proxy for the estimator's error, while a raw reference measures that
error itself. Every cell class starts at a limit of a tenth. The classes are
inverter (inv_1), NOR/AOI (nor2_2 and a21oi_2), MUX (mux2i_1), adder (fa_1) and
three-state (ebufn_8).

At a corner, a class's limit rises to the highest residual share among its raw
references at that corner, but only when every value that every one of those
references compares is within 10% and decided at a quarter of the reference's
step (section "Sigma proof"). One miss keeps the whole class at a tenth, because
the share does not order the errors. A point past its class's limit still
fails. The finer-step rerun still starts at a tenth, so the samples that a
reference judges are those of the finer step wherever the share passed a tenth.

Raw figures whose step is coarser than the step that their table now runs at
are another reference (section "Stale raw figures"), so they count as misses
here too. A run reads the limits before it simulates, when no table's step is
known yet. Once every table's step is known it reads them again, and where a
class's limit would then be lower than the one its fits were judged at, the run
stops and asks for the stale references to run again first.

`oxsigma/limits.py` owns the cell classes and reads the limits from the class
reports of the library run's sigma proof (`prove-sigma --class CLASS`), which `scripts/characterise`
passes to `characterise --sigma-report`. A report that is missing or garbled,
or that holds a point of another class, stops the run before anything is
simulated. The characterisation report gives each class's limit with the
references that set it.

## Sigma proof

`prove-sigma` compares the 200-sample statistics with raw references drawn
from sub-decks with seeds of their own (100,000 onwards). A reference's size is
checked against what the point's fitted distribution asks for, so that its
standard error is at most a third of the 10% bound (the specification,
section 6):

- (kurtosis - 1) / (4 e^2) samples for the standard deviation, with e = 0.033,
- for each 3-sigma quantile, the standard error sqrt(p (1 - p) / n) / f(q) of
  the quantile plus that of the mean, with the density f at the quantile taken
  from the fitted distribution.

A reference smaller than its rule asks is refused before it runs, and
`prove-sigma --plan` prints what the rule asks at every point without running a
reference.

### Step check of a reference

A reference must also measure more accurately than the samples it judges, and
its size covers only its sampling error. Every reference point therefore runs
its first whole sub-decks again at a quarter of its step, as many as hold 2000
samples (29 sub-decks of 71 for fa_1's 28 devices, 2059 samples), and never
more than the reference holds. They are the reference's first sub-decks with
the same seeds, and the run checks that both steps drew the same threshold
shifts. Each compared statistic of those samples is taken at both steps. Where
it moves by more than 3.3% (a third of the bound), the reference is undecided,
which counts as a miss.

The report gives the move of every value in the column "move at a quarter
step". The JSON rows carry `step_move`, `step_samples`, `step_share` (the finer
share of the transition), `step_coarse`, `step_fine`, `decided` and
`undecided`. A report row without `step_move` has no finer-step samples and is
read as undecided, so it leaves its arc out and keeps its class at a tenth.
That holds for every row of the class reports written at dc3da71, before the
step check.

### Stale raw figures

The step by spread can run a table at a finer step than its reference ran at.
The reference then no longer judges the samples that the Liberty holds. A report
row records the share of its raw figures' step check (`raw_step_share`, or
`step_share` for a reference that ran whole), and the figures are stale where
that share is below four times the share that the row's table now runs at
(`reference.stale_reason`). In the library run of 23a090b, nor2_2's A->Y and
mux2i_1's A1->Y rise delay tables ran at a 40th of the transition, where their
class references had run at a tenth, so those references asked a step check at
160 or finer.

A stale row counts as a miss wherever a class report is read. `characterise`
reads the reports once before it simulates, to leave out the tables of arcs
that missed before their step check, and once more after every table's step is
known, where stale rows join the misses. An arc whose delay reference is stale
is left out of the Liberty with the reason, and runs no centre between grid
points, until its reference runs again at its table's step.

### Raw figures from a committed report

The cached raw samples of the committed class reports are no longer on this
machine, and running them again would cost tens of core-hours.
`prove-sigma --raw-from OLD.json` therefore takes each row's raw figure and
sample count from a committed report of the same corner. Rows are matched by
the point's cell, pins, kind, index, supply and temperature, and by edge,
quantity and statistic. A point or row that the report lacks, or a count that
differs from the point's, stops the run before anything is simulated. A side
state and input edge that differ from those this run chooses stop it before its
reference decks run. The estimates are computed as in a full run, and only the
step check's first sub-decks are simulated, once at the step that the raw
figures ran at and once at a quarter of it, whatever step their table now runs
at. Raw figures that name no step check share, or whose tables of one side
state name different shares, are refused, and so is a point whose `share` asks
another step of the raw figures that it keeps (`reference.raw_share` and
`reference.check_share`). A committed
row that was undecided stays undecided: the new row carries the larger of the
committed move and the move of this run, so it decides only where both did. The
new report's first line names the old report and that report's first line.

`--rerun delay` (or `transition`) runs the whole reference again where the
committed raw figures of a table of that quantity are stale or undecided. That
side state runs all its samples at the step that its table now runs at, with a
step check at a quarter of it, and every table of the side state takes the new
figures. The other side states keep their committed figures. The misses of the
report being rerun do not settle tables of those quantities before this run's
step check, so an arc that its own undecided reference had left out is
step-checked as it will be in the library run.

With `--raw-from`, `--plan` also prices the runs from the core-seconds of the
run that simulated the raw figures (the old report's own, or those of the full
run that it read them from) over their raw samples, times the samples of each
run and the ratio of its step to the raw figures' step. That is an upper bound,
because the old figure also holds the estimate and nominal decks and a step n
times finer takes at most n times as many time points. Where the old report's
figures came through more than one `--raw-from` run, no report names that run,
and the plan gives no price.

### Reference points

| points | where |
|---|---|
| `tests/cases/sigma_points_ci.json`: the standard deviation of inv_1 (last slew) and nor2_2's A->Y at 1.8 V, 2000 samples each (nor2_2's B->Y and mux2i_1's S->Y until the CI sample lost them), and early and late sigma of inv_1's rising output at 0.6 V and 25 C, 23,000 samples | CI |
| `tests/cases/sigma_points_library_inverter.json`: early and late sigma at inv_1 [1, 1] (25,000 samples) and at the class's worst residual point, the rise transition at [2, 0] (40,000), the fall transition at [2, 2] (38,000), at 1.8 V, and at [0, 1] at 0.6 V and 25 C (60,000) | library run, `reports/tt_025C_1v80_sigma_library_inverter.md` |
| `tests/cases/sigma_points_library_nor_aoi.json`: nor2_2's A->Y at [2, 2] and B->Y at [5, 4] (25,000 samples), the class's worst residual point, a21oi_2's A1->Y rise transition at [5, 2] (19,000), and nor2_2's B->Y fall transition at [1, 1] (26,500) and [6, 0] (20,400), at 1.8 V, and nor2_2's A->Y at [0, 1] at 0.6 V (40,000) | library run, `reports/tt_025C_1v80_sigma_library_nor_aoi.md` |
| `tests/cases/sigma_points_library_mux.json`: mux2i_1's S->Y at [2, 2], A0->Y at [5, 4] and the class's worst residual point, A1->Y's fall transition at [2, 0] (15,000 samples), at 1.8 V | library run, `reports/tt_025C_1v80_sigma_library_mux.md` |
| `tests/cases/sigma_points_library_mux_subthreshold.json`: mux2i_1's S->Y at [0, 1] at 0.6 V and 25 C, every table (72,300 samples, which the fall transition's rule asks) | library run, `reports/tt_025C_1v80_sigma_library_mux_subthreshold.md` |
| `tests/cases/sigma_points_library_adder.json`: the fall tables of fa_1's CIN->COUT at [5, 0], the class's worst residual point (10,900 samples), and of B->SUM at [4, 2] (11,200), at 1.8 V | library run, `reports/tt_025C_1v80_sigma_library_adder.md` |
| `tests/cases/sigma_points_library_three_state.json`: ebufn_8's A->Z at [5, 0] (10,400 samples) and the class's worst residual point, the enable arc's rise transition at [6, 3] (14,600), at 1.8 V | library run, `reports/tt_025C_1v80_sigma_library_three_state.md` |

The fall transition of inv_1 at [2, 2] and nor2_2's B->Y points are not worst
residual points. A study of the inverter's miss (design review W-1) named them
from signs in the 200 samples, and their references were run to test those
signs.

A point may name `share`, a step finer than its table's, where its reference at
the table's own step moved too much at a quarter of it to decide. mux2i_1's
S->Y rise tables at [2, 2] ask a 40th of the transition, while their table runs
at a tenth (its late delay sigma moved +5.37% between a tenth and a 40th in the
class report written at b224e00). Raw figures coarser than that step are stale
there as well. Each class file runs as `prove-sigma --class CLASS --name
tt_025C_1v80_sigma_library_NAME`. A point names its arc by pins and, for a
three-state arc, `"kind": "enable"` or `"disable"`. Its `[i, j]` counts on the
kit's index, whatever points the arc's LVF index adds. At the corner, a
reference runs the bench that the Liberty run used, watching every output that
its side state switched there (fa_1's COUT and SUM), so its step and window
follow the same rule as the samples it judges.

The report gives, at each reference point, the estimate, the raw reference, the
fit with linear terms only, the first release's log-normal on the same samples
and the bootstrap half-width of the estimator.

### Mean shift and skewness

`signoff` does not simulate the mean shift, the standard deviation or the
skewness, and the sigma proof above holds only the standard deviation and early
and late sigma against raw samples. At every reference point the proof
therefore also compares the mean shift (the fitted mean minus the nominal run's
value) and the skewness that the Liberty writes with the raw samples at the
reference's step. These are the whole reference where it was simulated, or its
first sub-decks (about 2000 samples) where the raw figures came from a
committed report. The check asks whether the raw samples could have come from
the written distribution, so the standard errors of their mean and skewness
are those of as many samples of that distribution, by the delta method on its
central moments up to the sixth (`reference.null_errors`). A bootstrap of the
raw samples reads the tail from the samples themselves and comes out low for a
skewed distribution (0.022 against 0.029 at inv_1's rise delay at 0.6 V, with
23,000 samples; "Runs and studies", section "Class reports of 7725aa4"). The
estimate's own error is the spread of the mean and skewness over the
estimator's bootstrap resamples. A moment passes within three joint standard
errors (`reference.judge_moment`).

A check with few samples can pass a wrong value, so each row also says whether
it resolves a factor of 2, which it does where the raw value lies more than
twice its bound from zero. A halved or doubled estimate then misses, and so does
one of the wrong sign. `prove-sigma` fails where no point of the run resolves
the mean shift or the skewness. At 1.8 V the mean shift of a delay is at most
about a picosecond and resolved nowhere with the samples at hand, so the
points at 0.6 V carry it. A moment miss leaves out the arc (a delay table) or its class's
transition LVF tables (a transition table), as a sigma miss does. A report
written before the moment check holds no moment rows, and its tables count as
misses with the reason "no moment check".

### A missed reference

An arc that misses a raw reference of the library run is left out of the
Liberty. `scripts/characterise` passes the committed class reports
(`reports/tt_025C_1v80_sigma_library_CLASS.json`) to `characterise
--sigma-report`, which drops the arc's timing group and lists it in
`CORNER.omitted`. `signoff/pending` must then name it under
`omitted:CORNER:CELL/ARC`, or under the cell's presence row where the cell goes
with it. The row's reason must begin with the reason of the `.omitted` list,
and only a note after it (the run that made it) may follow, so that
`check-pending` fails on a row that quotes the figures of an older run. signoff takes a row that starts with a configuration's file name,
`library` among them, as one of its own. The writer proof then checks that the
arc is absent.
