# OxSigmaPredict

OxSigmaPredict characterises sky130_fd_sc_hd cells under the kit's transistor
mismatch and writes Liberty with LVF tables. It runs ngspice Monte Carlo decks
of each cell under `tt_mm`, fits the 200 samples of every grid point as a
polynomial in the threshold shifts that the kit drew for each transistor, and
writes nominal NLDM tables beside the mean shift, standard deviation, skewness
and early and late sigma of every delay and transition.

This is Release 1, the direct characteriser, on the six cells of the
specification at the shipped corner `tt_025C_1v80`: `sky130_fd_sc_hd__inv_1`,
`nor2_2`, `a21oi_2`, `mux2i_1`, the full adder `fa_1` (two outputs) and the
three-state buffer `ebufn_8`. Arcs whose fits or references miss are left out
of the Liberty (see "Library run"). What is not built yet, and what is left out,
stands in `signoff/pending`. The LVF tables are checked between their grid
points (see "LVF tables between grid points"): an arc's LVF index gains points
where a delay table misses there, and an output edge's transition LVF tables
that miss are left out of the arc, which keeps its nominal tables.

## Commands

On a fresh machine with the tools below, these two commands do all the set-up:

| command | what it does |
|---|---|
| `scripts/characterise` | installs the Python dependencies into `build/venv` and characterises the CI sample on the committed LVF index, with its fixed centres checked between grid points, written to `build/lib/sample/tt_025C_1v80.lib` with its report in `build/reports/sample/` |
| `scripts/test` | installs the same and runs the tests (`pytest`), some of which run ngspice |

The library run is `scripts/characterise --library [--jobs N]`. It
characterises every built cell at `tt_025C_1v80` into
`liberty/tt_025C_1v80.lib`, checks its LVF tables at every grid-cell centre
and writes each arc's LVF index to `liberty/tt_025C_1v80.lvf_index.json`, with
its report in `reports/tt_025C_1v80.md`, and then writes the sample from the same cache into
`liberty/sample/` and `reports/sample/`, so the committed library and the
committed sample come from one commit. It is resumable: a killed run starts
again from its cache. Both runs print one line per finished deck to standard
error, with the decks done and left and the ngspice core-seconds so far.

The CI sample is fixed here and in `scripts/characterise`: every arc of inv_1
and nor2_2, and mux2i_1's S->Y (two side states and the non_unate arc, so the
side-state search runs in CI), at `tt_025C_1v80`, with the input pin
capacitances of the three cells. fa_1 and ebufn_8 have no arc in it (see "CI
step times"), and their sub-decks run in CI only in the tests
(`tests/test_full_adder.py`, `tests/test_three_state.py`). The sample applies
the library run's class reports and LVF index as the library does, so
mux2i_1's S->Y, whose MUX reference is undecided, is characterised in CI but
left out of the sample's Liberty, and the sample's Liberty holds inv_1 and
nor2_2 whole, with their delay LVF tables and without their transition LVF
tables. CI checks the centres of `tests/cases/centres_ci.json`: the last grid
cell of every sample arc on its final LVF index and mux2i_1's S->Y cell
[0, 1]. S->Y's two centres are not run, because that arc is left out of the
sample already, and the run prints so. The tests run beside the sample in
`.ci/run`. In the sample, the step by spread checks the delay tables only,
since the class reports leave every transition LVF table out already. The
sigma proof of CI is given the same class reports (`prove-sigma
--sigma-report`), so that it proves the statistics that the sample's Liberty
run made, from that run's cached decks. The hinge terms run on inv_1's
transition tables there and at the 0.6 V point; the step check of a
transition table does not run in CI, since every one is left out before it.
A run of commit 0d9b8e4 whose sigma proof had no class report refined
nor2_2's and mux2i_1's tables the Liberty had left out and ran its
references at their refined steps: the sigma proof alone took more than
10,000 ngspice core-seconds, and the whole CI 6704 s.
`tests/test_directed.py` runs a directed deck against a Monte Carlo
deck at inv_1's point [2, 0].

`.ci/run` runs both commands, then maps a small design with Yosys and times it
with OpenSTA on the sample and on the committed library, proves the sample's
writer against the cache, proves its sigma tables against raw references, and
runs `signoff run signoff/sample.toml` (the sample CI has just written, with
its planted fault and a [[rebuilt]] entry against `liberty/sample/`) and
`signoff run signoff/library.toml` (the committed library) whole. Yosys maps
with ABC's Liberty mapper and passes every cell with a left-out arc as
`-dont_use`, because ABC stops on an input without a timing arc. ABC also needs
three classes of whole single-output cells with a two-input AND or OR and an
inverter among them (on two cells it stops with "The current library is not
available", `tests/test_mapping.py`). The committed library has them (inv_1,
nor2_2 and a21oi_2) and is mapped by ABC's Liberty mapper. A Liberty short of
that (the CI sample's, with inv_1 and nor2_2 alone) is mapped to ABC's NOR
and NOT gates, which a techmap written from
the Liberty names: the NOR is nor2_2, or mux2i_1 with S and A1 on one input
and A0 on the other, and the NOT is inv_1, or the NOR cell with its inputs
tied, a whole cell first. `synth/run.sh` says which, and `synth/equiv.tcl`
proves every mapped netlist against `synth/small.v` by SAT, reading each
cell's function from the Liberty.

The package runs from this tree as `build/venv/bin/python -m oxsigma`. A
`--cells` item is CELL for every arc of a cell, or CELL:ARC[,ARC] for some. An
ARC is PIN for the arcs from a pin, PIN/OUTPUT for those to one output, and
PIN/OUTPUT/KIND for one timing type (combinational, enable or disable), as in
`fa_1:CIN/COUT` and `ebufn_8:TE_B/Z/disable`:

    python -m oxsigma characterise --corner tt_025C_1v80 --cells inv_1 nor2_2 mux2i_1:S \
        --sigma-report reports/tt_025C_1v80_sigma_library_inverter.json ... [--out DIR] [--reports DIR] \
        [--jobs N] [--bootstrap] [--offline] [--lvf-index-out FILE | --lvf-index FILE [--centres FILE]]
    python -m oxsigma prove-writer --corner tt_025C_1v80 --cells inv_1 nor2_2 mux2i_1:S \
        --lib build/lib/sample/tt_025C_1v80.lib --points tests/cases/writer_points.json \
        --omitted build/lib/sample/tt_025C_1v80.omitted --lvf-index liberty/tt_025C_1v80.lvf_index.json \
        --sigma-report reports/tt_025C_1v80_sigma_library_inverter.json ...
    python -m oxsigma prove-sigma --corner tt_025C_1v80 --points tests/cases/sigma_points_ci.json [--plan]
    python -m oxsigma prove-sigma --corner tt_025C_1v80 --points tests/cases/sigma_points_library_mux.json \
        --class MUX --name tt_025C_1v80_sigma_library_mux [--jobs N] [--plan] \
        [--raw-from reports/tt_025C_1v80_sigma_library_mux.json]
    python -m oxsigma grid-reference --corner tt_025C_1v80 --cell inv_1 --arc A-\>Y \
        --points tests/cases/grid_points_inverter.json --share 160 [--name NAME] [--jobs N]
    python -m oxsigma check-pending signoff/pending --omitted build/lib/sample/tt_025C_1v80.omitted --name sample
    python -m oxsigma index-outcomes --lvf-index liberty/tt_025C_1v80.lvf_index.json \
        --report reports/tt_025C_1v80.md --omitted liberty/tt_025C_1v80.omitted

## Tools it needs

| tool | use |
|---|---|
| ngspice (45) | every simulation, in batch mode |
| the sky130A kit in `$PDK_ROOT` | the cells' SPICE netlists, LEF, the shipped Liberty header and grids, and `libs.tech/combined` device models |
| Python 3 with venv, and numpy, scipy, lmfit, liberty-parser and pytest from PyPI | the package and its tests |
| OpenSTA (`sta`) and Yosys | reading, timing and mapping with the written Liberty |
| `signoff` | the project's sign-off. It rereads the Liberty, compares it with the kit's tables and simulates delays and slews again. Only a last line of `SIGNOFF PASS` is signed off. |

## How a corner is characterised

Each arc is a set of benches: the switching pin, the side pins tied to the
rails in one sensitising state, and the outputs. Arcs, senses, every side state
that sensitises an arc and the function string come from a switch-level
reading of the kit's transistor netlist (internal nodes, such as mux2i_1's
inverted select, settled stage by stage) and are checked against the function
string of the kit's Liberty. A deck that would leave a side pin open is
refused. Where several side states sensitise an arc (a21oi_2's B1 has three,
mux2i_1's A0, A1 and S two each), or both input edges give the same output
edge (mux2i_1's S, non_unate), every way runs nominally at every point, each
output edge's tables take the slowest way by nominal delay, and only that way
runs with mismatch. The report gives the way chosen at every point. Thresholds, units and the
index grids come from the shipped Liberty header, read with liberty-parser.

fa_1 has two outputs. Each output carries its own load in every deck, at the
same place of its own index as the measured output's load in its index (the
COUT and SUM indexes differ in the fourth digit). The arcs of one input pin
share their Monte Carlo runs: the decks of a side state that switches both
COUT and SUM measure both, with the finer of their two steps and the longer of
their two windows, so the two arcs of that state share samples and runs.

ebufn_8's Z is three-state (`three_state : "(TE_B)"`, from the vectors where
the netlist leaves Z floating). A->Z is a combinational arc with TE_B low.
TE_B->Z has two arcs. The enable bench (`three_state_enable`, TE_B falling)
holds Z at the rail opposite its driven level through a switch
(`oxsigma/decks/hold.sp`) that opens halfway to the start of the TE_B ramp,
because a disabled Z otherwise floats at a level set by leakage. The disable
bench (`three_state_disable`, TE_B rising) pulls Z toward the opposite rail
through the 10 kOhm resistor of `oxsigma/decks/pull.sp`, and its delay runs to
a change of Z of a tenth of the supply from the level it was driven to. Against
that resistor a driven Z sits at 1.61 V (A high) rather than 1.8 V (nominal run
at slew 0.01 ns and 0.39 pF, as `tests/test_three_state.py` runs it). Following
Liberty, the disable arc's `cell_rise` is Z leaving 0 and its `cell_fall` Z
leaving 1, and it has no transition tables. Z's `capacitance` is the charge over
swing with the driver off and the source on Z itself, the larger of the two
levels of A.

A mismatch-free deck (`tt`) runs every grid point of every side state first. Its delays and
transitions size each point's window and time step. The index is then checked
between its points: at the middle of every interval, and at the centre of every
cell, a nominal run is compared with the bilinear value of the table, and an
interval is split where the table (the slowest way at each point) misses 80%
of the arc bound (5% or 2 ps). Each input pin's capacitance is the charge
drawn from the input source over a full ramp divided by the swing, from
one-point nominal runs of every side state of the pin's first combinational
arc at the middle of its grid, the largest on each edge. TE_B, which has
three-state arcs only, takes its charge with both levels of A.

The Monte Carlo decks hold 200 instances of the cell under `tt_mm` with
`.option seed=11`, so every instance is one mismatch sample, at most 2000
transistors a deck. A cell with more devices splits its samples into sub-decks
of their own seeds (fa_1: 71, 71 and 58 instances with seeds 11 to 13;
ebufn_8: 52, 52, 52 and 44 with seeds 11 to 14), and a sample is named by its
sub-deck's seed and its instance. A deck holds every point of its sub-deck, and
its load capacitors are altered where the load changes. Each edge runs its own `tran`, which
stops once every output has switched and writes the outputs to a binary raw
file. The crossings are measured from that file by a cubic through the four
time points around each crossing, because ngspice's linear `meas` was off by
as much as the spread of the fastest transitions. A sample that does not cross
within its window is run once more with a window four times longer. A point
that still has a failed sample gets no value.

Every deck reads the kit's model section (`tt` or `tt_mm`) through a subset
that `oxsigma/models.py` writes from the kit's text with only the cell's own
device subcircuits, because reading the whole section took ngspice about 7 s
of every deck (7.2 s for an inv_1 Monte Carlo deck of commit 5ac8530 with its
instances taken out, on one core while another run used two). A test runs one
deck on both and finds the same values and threshold shifts. Every deck solves
with KLU, which on one point of an fa_1 Monte Carlo deck of 1988 transistors,
from a run of this release before commit 108eb78, gave the crossings of Sparse
1.3 within 3e-8 in half the analysis time.

Every deck also prints the threshold shift (`delvto`) that the kit drew for
each transistor of each instance. The kit gives each transistor exactly one
mismatch variable, and its standard deviation follows from the kit's own
expression for the device's type, W, L and multiplier, which
`oxsigma/mismatch.py` evaluates from the model files. A test draws 20,000
instances of each device of inv_1 and holds the sample standard deviation
within 1.5% of it.

At each grid point, ln(t + offset) is fitted by least squares as a polynomial
in the standardized shifts z of the cell's devices, where the offset is the
time from the start of the input ramp to its threshold (so every sample is
positive, even where a slow ramp makes the delay negative). The fit is linear
in every device. The full quadratic of the six devices of largest linear
coefficient, the squares of every other device and the full cubic of the four
largest are added, each stage only where an F-test against the terms kept
before it finds it significant at 0.001. The terms are chosen once per table
(an arc's output edge and quantity at a corner, `stats.table_terms`): the
devices are ranked once, by the size of their linear coefficient averaged
over the table's points, the F-test runs at every point of the table's own
index with that ranking, and every point, centre, added index point and
reference point of the table is then fitted with every term that any of its
points keeps. The set is kept whole and holds at most what the full rule
names (111 terms for ebufn_8's 38 devices). Chosen per point, the terms
changed from one point to the next where the F-test kept another stage, and
the check between grid points measured those jumps as interpolation error
(design review DR28; the comparison of both ways is
`reports/tt_025C_1v80_terms.md`, section "Library run" below). A reference
at a condition whose table is not built (the sub-threshold points) keeps the
terms of its own point. The report gives the coefficients of a table's fits
against the 200 samples that carry them. The statistics are those of the fitted polynomial
under standard normal z, on 2^20 scrambled Sobol draws with a fixed seed:
mean, standard deviation, skewness, and the 0.135% and 99.865% quantiles, from
which early sigma = (mean - low quantile) / 3 and late sigma = (high quantile -
mean) / 3. A point whose rms fit residual exceeds a tenth of its fitted
standard deviation is run again with a step four times finer. If it then
exceeds its cell class's residual limit (see "Residual limits"), it fails with
both figures in the report.

An arc with a failed point, a delay fit over its class's residual limit
after the finer-step run, a delay reference's miss, or a nominal table that
still misses between points after three rounds of refinement is left out of
the Liberty and written with its reason to `CORNER.omitted` beside the
Liberty file, and CI fails unless `signoff/pending` names it. A cell is left
out once every arc of one of its outputs is. A transition table is treated
apart (design review DR29): a transition point whose fit is over its class's
limit leaves out that table's LVF tables, and a transition reference's miss
(or an undecided one) leaves out the transition LVF tables of every arc of
its class; those arcs keep their delay LVF tables and every nominal table,
and each left-out table is written as `CELL ARC/EDGE_transition` with its
figures.

## Transitions: step by spread, hinge terms and directed decks

A transition's spread can be a few tenths of a percent of the transition
itself (inv_1's rise transition at [2, 0]: 0.06 ps on 17.9 ps), which is the
order of the simulator's own time error at a step of a tenth of the
transition, and a transition can fold over in a shift (it rises with inv_1's
pfet shift up to about -0.5 sigma and falls beyond it). Three parts of the
flow deal with that.

A directed deck (`oxsigma/directed.py`, template `oxsigma/decks/directed.sp`)
is a Monte Carlo deck whose model subset has the kit's one mismatch draw of
each device, `AGAUSS(0,1.0,1)` in its threshold expression, replaced by the
subcircuit parameter `mm_z`, and whose cell netlist hands each device the
value `z_<device>` of its cell instance. Each instance then takes exactly the
standardized shifts given to it. `tests/test_directed.py` checks that every
shift at zero gives the nominal deck's crossings within 1e-4 of the
transition, that +1 prints the device's nominal shift plus its sigma from the
kit's expression, and that Monte Carlo samples given their printed shifts
give their crossings back within 1e-4 of the transition (both decks of 12
instances). Note that a directed deck of 20 instances does not give a
200-instance deck's values back that closely, because the simulator then
takes other time points: inv_1's fall transition at [2, 1] moved by 6.7e-6 ns
at a step of a tenth of the transition.

The step of each table follows its measured spread
(`montecarlo.step_check`). At every point of a table whose fitted standard
deviation is below 3% of its nominal value, the 10 samples of lowest and the
10 of highest fitted value run in two directed decks, at the table's step and
at a quarter of it. Where any of them moves, against their mean move, by more
than a tenth of the fitted standard deviation, every point of the table runs
again at the quarter step, at most twice, and a table that still moves fails
(its delay table's arc, or its transition table's LVF, is left out). Every
point below 3% is checked, not only the point of least spread: at inv_1's
rise transition, directed grids at a tenth and a fortieth of the transition
put the tail moves at 0.45 of the standard deviation at [2, 0] and at 0.06 at
[3, 1], its point of least spread. The centres and added points between grid
points, and the raw references, run at their table's step. A table that the
run leaves out already (its arc missed a delay reference, or its class a
transition reference) is not checked. The corner report lists every table
with its smallest relative spread, the points checked, the largest tail move
of each round and the step it ended at.

Transition tables add hinge terms max(0, z - k) and max(0, k - z) in the
shifts of the four devices of largest linear coefficient, knots from -1.5 to
1.5 in steps of 0.5, after the polynomial's stages, one at a time while the
Bayesian information criterion falls, at most six a point, each knot with at
least 20 of the point's samples on either side. Each point of the
table's index runs the stage, and the table's term set takes the six hinges
that the most points keep, a hinge and its mirror (same device and knot)
counted as one, since with the linear term they span the same. Every hinge
that any point kept made 23 hinges and 78 terms in mux2i_1's S->Y transition
table at [3, 3] in that run of commit 0d9b8e4, whose bootstrap then met a
singular resample and stopped the sigma proof; with the six kept, a hinge
below -1.5 sigma, taken for a few tail samples, was all zero in a resample
and stopped it again, hence the 20 samples a side. Delay tables take no hinges.

`python -m oxsigma grid-reference` is the reference of the estimator at
inv_1's points. It runs a 33 by 33 grid of the two devices' shifts from -4.5
to 4.5 sigma in directed decks, at the step given and at a quarter of it,
interpolates it bilinearly and integrates it under the kit's Gaussian
(`oxsigma/quadrature.py`). A grid statistic that moves by more than 1% at the
quarter step decides nothing. `reports/tt_025C_1v80_grid_inv_1.md` (commit
8f67e4b, grids at a 160th of the transition and at a 640th, 6740 ngspice
core-seconds) gives it at the inverter's four reference points and four more,
[0, 0], [6, 6], [0, 6] and [6, 0], both edges, against the estimator of the
release before (terms per table, no hinge, every table at a tenth of the
transition) and the new one. The delay sigmas are within 1.5% either way. The
transition sigmas where the two differ most:

| point | table | release before: std / early / late | new | new table's step |
|---|---|---|---|---|
| [2, 0] | rise transition | +9.4% / +69.0% / -13.9% | +0.6% / +4.4% / -1.0% | a 160th |
| [2, 2] | fall transition | -3.5% / -10.7% / +13.7% | +0.3% / +5.9% / +1.5% | a 40th |
| [0, 0] | fall transition | +0.1% / -12.9% / +10.2% | -0.1% / -9.2% / +1.9% | a 40th |
| [6, 0] | fall transition | -2.1% / -1.7% / +0.6% | -1.5% / +9.9% / +1.3% | a 40th |

Three grid tables moved by more than 1% between a 160th and a 640th of the
transition ([2, 0] both edges, by up to 1.69%, and [6, 0] fall, by up to
2.56%), so those three decide nothing at that step. They ran again at a 640th
and a 2560th (`reports/tt_025C_1v80_grid_inv_1_fine.md`, commit 23a090b,
6445 ngspice core-seconds). There [2, 0]'s rise transition and [6, 0]'s fall
transition are decided, and [2, 0]'s fall transition still moved by up to
1.82%:

| point | table | release before: std / early / late | new | new table's step |
|---|---|---|---|---|
| [2, 0] | rise transition | +10.3% / +71.9% / -14.5% | +1.4% / +6.2% / -1.7% | a 160th |
| [6, 0] | fall transition | +0.2% / +0.9% / +1.6% | +0.8% / +12.8% / +2.2% | a 40th |

So the new estimator misses [6, 0]'s early fall transition sigma by 12.8%,
where the release before was within 1%. That table's transitions are left out
of the library for other reasons, and the miss stands in `signoff/pending`
(`spec:release1:transition_estimator_grid`). 'New' in both tables is the
estimator of commits 8f67e4b and 23a090b, whose tables took every hinge that
a point kept. Commit 5c133d9 keeps six a table and takes a knot only with 20
samples on either side (inv_1's knots at -1.5 and 1.5 drop out); neither grid
comparison was rerun with it.

## LVF tables between grid points

A timer reads every `ocv_*` table bilinearly, so a sigma that is right at the
grid points and wrong between them is wrong on every path that lands between
them. The library run therefore checks its LVF tables between their points
(`oxsigma/between.py`; the architecture, section "Sigma proof", "Between grid
points"). At the centre of every grid cell of an arc's LVF index (the
geometric mean of the cell's two slews and of its two loads), a Monte Carlo run
on the Liberty runs' own seeds draws the same 200 mismatch samples, and their
statistics are compared with the bilinear value of the written tables, as
OpenSTA computes it (`tests/test_between.py` compares the two at a table whose
corners all differ): standard deviation, early and late sigma within 10%
relative, and the mean (the NLDM value plus the mean shift) within 5% or 2 ps,
whichever is larger. Because both sides use the same samples, the difference
is the interpolation's error, not sampling noise. A centre whose fit leaves
more than its class's residual limit after the finer-step run, or that has a
failed sample, cannot decide the check, which then fails.

- Where a delay table misses at a centre and the four corners of the centre's
  cell share one way (side state and input edge), the centre's slew and load
  join the arc's LVF index, for at most three rounds, and every new point runs
  as the kit's points did (every way nominally, the slowest with mismatch). An
  arc whose delay tables still miss after the third round is left out and
  listed by name with every centre that missed. The LVF index of an arc can so
  differ from its NLDM index, and every LVF table writes its own `index_1` and
  `index_2`; the skewness table follows the others.
- A transition table that misses at a centre of the final index has its LVF
  tables left out of the arc, which keeps its nominal transition table, and
  stands in `signoff/pending` as `omitted:CORNER:CELL/ARC/EDGE_transition`
  with every centre that missed. Added points do not close those misses:
  transition sigma has a narrow valley where the transition's sensitivity to a
  threshold changes sign (design review B-1 and DR27).
- A cell whose corners take more than one way straddles a change of the chosen
  way (mux2i_1's S->Y, design review DR25). No added point removes that jump,
  so such a cell is run at its centre with each of its ways and reported with
  the bilinear value beside both ways' direct values, never refined. The error
  named is that against the way of larger nominal value at the centre. Its
  design (state-dependent timing groups, or the way of larger late quantile)
  is not built, and `spec:release1:lvf_straddling_way_change` says so.
- An arc that is left out already (a failed point, a fit past its class's
  limit, a missed raw reference, or its cell left out) writes no LVF table, so
  its centres are not run; the report says so for each.

The library run writes each arc's LVF index to
`liberty/tt_025C_1v80.lvf_index.json`, with the points added in each round,
the transition tables it left out and the outcome of its check: passed,
failed with every centre that missed, or not checked with the reason (the arc
was left out already). The CI sample, the sample that the library run writes
and the writer proof replay its rounds for the arcs that passed, so their
decks are the library run's (design review DR26). An arc that failed or was
not checked there is left out again with those reasons, and runs no added
point, whatever this run finds, because nothing says that its LVF tables hold
between grid points. An entry without an outcome stops the run (design review
DR31). The report says "not checked in this run" for an arc that holds no
check of its own, with the outcome that the index gives it.

CI then checks the fixed centres of `tests/cases/centres_ci.json` (one per arc
of the sample in the last interval of both axes, and mux2i_1's S->Y cell
[0, 1]) and fails on a miss of a table that the index keeps, or on a centre
that cannot be decided. An empty list is refused. The pass line counts only
the decided tables that are written and whose cell does not straddle a change
of way, and a run that decides none fails. On the sample, mux2i_1's S->Y is
left out already (its MUX reference is undecided), so its two listed centres
are reported and not judged; the decided tables are the delay tables of inv_1
and nor2_2 at the last cell of their final LVF index, whose transition LVF
tables are left out and reported.

The committed index was written by the library run at commit d0fec7f with
each arc's outcome, from that run's own check. 9 arcs passed (inv_1's A->Y,
nor2_2's two arcs, a21oi_2's three, mux2i_1's A0->Y and A1->Y, and fa_1's
CIN->COUT), 4 failed (fa_1's A->COUT, B->COUT, A->SUM and CIN->SUM) and 5
were not checked, being left out already (mux2i_1's S->Y, fa_1's B->SUM and
ebufn_8's three arcs). The index of commit b135274, before it
carried outcomes, took them offline from its run's report and `.omitted` list
by `python -m oxsigma index-outcomes` (commit b2eac07), because that run's
cache was not on the machine; the command stays for such an index.

The LVF tables are thus proven at their grid points against the raw
references of the sigma proof (below), exactly against the cached samples by
the writer proof, and between their grid points by this check. The writer
proof compares every value at its points except the nominal value at a point
that a round of the LVF index added and that the nominal index lacks, and it
prints how many values it left and why. A point of the kit's index that the
nominal index lacks fails it.

## Residual limits

The residual share of a point (rms fit residual over fitted standard
deviation) is only a proxy for the estimator's error, while a raw reference
measures that error itself. Every cell class (inverter: inv_1, NOR/AOI:
nor2_2 and a21oi_2, MUX: mux2i_1, adder: fa_1, three-state: ebufn_8) starts
at a limit of a tenth. At a corner, a class's limit rises to the highest
residual share among its raw references at that corner, but only when every
value that every one of those references compares is within 10% and decided
at a quarter of the reference's step (section "Sigma proof"). One miss
keeps the whole class at a tenth, because the share does not order the
errors. A point past its class's limit still fails. The finer-step
rerun still starts at a tenth, so the samples that a reference judges are
those of the finer step wherever the share passed a tenth.

`oxsigma/limits.py` reads the limits from the class reports of the library
run's sigma proof (`prove-sigma --class CLASS`), which `scripts/characterise`
passes to `characterise --sigma-report`. A report that is missing or garbled,
or that holds a point of another class, stops the run before anything is
simulated. The characterisation report gives each class's limit with the
references that set it.

## Sigma proof

`prove-sigma` compares the 200-sample statistics with raw references drawn
from sub-decks with their own seeds (100,000 onwards). A reference's size is
checked against what the point's fitted distribution asks for, so that its own
standard error is at most a third of the 10% bound: (kurtosis - 1) / (4 e^2)
samples for the standard deviation, with e = 0.033, and for each 3-sigma
quantile the standard error sqrt(p (1 - p) / n) / f(q) of the quantile plus
that of the mean, with the density f at the quantile taken from the fitted
distribution. A reference smaller than its rule asks is refused before it
runs, and `prove-sigma --plan` prints what the rule asks at every point
without running a reference.

A reference must also measure more accurately than the samples it judges, and
its size covers only its sampling error. Every reference point therefore runs
its first whole sub-decks again at a quarter of its step, as many as hold 2000
samples (29 sub-decks of 71 for fa_1's 28 devices, 2059 samples), never more
than the reference holds. They are the reference's own first sub-decks with the
same seeds, and the run checks that both steps drew the same threshold shifts.
Each compared statistic of those samples is taken at both steps, and where it
moves by more than 3.3% (a third of the bound) the reference is undecided,
which counts as a miss. The report gives the move of every value in the
column "move at a quarter step", and the JSON rows carry `step_move`,
`step_samples`, `step_share` (the finer share of the transition),
`step_coarse`, `step_fine`, `decided` and `undecided`. A report row without
`step_move` has no finer-step samples and is read as undecided, so it leaves
its arc out and keeps its class at a tenth. That holds for every row of the
class reports written at dc3da71, before the step check.

The cached raw samples of the committed class reports are no longer on this
machine, and running them again would cost tens of core-hours.
`prove-sigma --raw-from OLD.json` therefore takes each row's raw figure and
sample count from a committed report of the same corner, matched by the
point's cell, pins, kind, index, supply and temperature, and by edge, quantity
and statistic. A point or row that the report lacks, or a count that differs
from the point's, stops the run before anything is simulated, and a side state
and input edge that differ from those this run chooses stop it before its
reference decks run. The estimates are computed as in a full run, and only the
step check's first sub-decks are simulated, once at the reference's step and
once at a quarter of it. The new report's first line names the old report and
the old report's own first line. With `--raw-from`, `--plan` also prices the
two runs from the old report's core-seconds over its raw samples (the sum of
its points' counts), times the rerun's samples at the reference's step and
four times as much at the quarter step. That is an upper bound, because the
old figure also holds the estimate and nominal decks.

| points | where |
|---|---|
| `tests/cases/sigma_points_ci.json`: the standard deviation of inv_1 (last slew), nor2_2's B->Y and mux2i_1's S->Y at 1.8 V, 2000 samples each, and early and late sigma of inv_1's rising output at 0.6 V and 25 C, 23,000 samples | CI |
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

Each class file runs as `prove-sigma --class CLASS --name tt_025C_1v80_sigma_library_NAME`. A point names
its arc by pins and, for a three-state arc, `"kind": "enable"` or `"disable"`, and its `[i, j]` counts on the
kit's index, whatever points the arc's LVF index adds. At the corner, a reference
runs the bench that the Liberty run used, watching every output that its side state switched there (fa_1's
COUT and SUM), so its step and window follow the same rule as the samples it judges.

The report gives, at each reference point, the estimate, the raw reference,
the fit with linear terms only, the first release's log-normal on the same
samples and the bootstrap half-width of the estimator.

An arc that misses a raw reference of the library run is left out of the
Liberty: `scripts/characterise` passes the committed class reports
(`reports/tt_025C_1v80_sigma_library_CLASS.json`) to `characterise
--sigma-report`, which drops the arc's timing group and lists it in
`CORNER.omitted`, and `signoff/pending` must name it under
`omitted:CORNER:CELL/ARC` (signoff takes a row that starts with a
configuration's file name, `library` among them, as one of its own), or under
the cell's presence row where the cell goes with it. The writer proof then
checks that the arc is absent.

The class reports read by this library run. Those of the inverter, NOR/AOI
and MUX classes were written by `prove-sigma --raw-from` at commits b224e00
(inverter, MUX) and 86a59a2 (NOR/AOI, MUX at 0.6 V), which their first lines
name: the estimates with the terms chosen per table, from the library run's
cache, and the step check's first sub-decks simulated at both steps, against
the raw figures of the reports written at dc3da71 (terms per point), whose raw
samples are no longer on this machine. Those runs simulated 534, 3198, 2657 and
1075 ngspice core-seconds (7464 in all, 2.1 core-hours), against the upper
bounds of 1406, about 9900, about 6700 and about 2400 that `--plan`'s formula
gives. The adder's report was written the same way at commit d78ba17: 15,679
core-seconds simulated (184 decks, 2874 s on six workers while other runs
shared the machine), against the bound of 73,308. The three-state report is
still that of dc3da71, with no step check: every one of its values reads as
undecided. Its step check would cost at most 37,465 core-seconds by the same
formula, and would not bring A->Z back, since with the terms per table A->Z's
fall delay reference (10,400 samples) is smaller than the 10,469 its rule now
asks (`spec:release1:reference_step_three_state`).

Against the same raw figures, the terms per table changed nine compared
values by more than a point (computed with `oxsigma.compare.sigma_rows` from
the reports of dc3da71 and those above; the MUX class at 0.6 V from b7fdd41's,
with no change past a point): nor2_2's A->Y fall transition late sigma at
[2, 2] from +10.9% to +12.5%, a21oi_2's A1->Y rise transition early sigma at
[5, 2] from +4.1% to -6.5%, mux2i_1's S->Y rise delay at [2, 2] from +2.4% to
-0.8% (early) and from -0.6% to -5.6% (late), fa_1's CIN->COUT fall transition
at [5, 0] from -6.2% to -0.6% (early) and from -7.2% to +3.3% (late), and
B->SUM at [4, 2]: its fall delay early sigma from +2.4% to +11.5%, a miss, and
its fall transition from -10.2% to -5.1% (early) and from +3.2% to -3.8%
(late). B->SUM's fall delay table takes the full rule's 91 terms, where its
point alone kept 49 (design review DR28). The worst delay error of the MUX
class went from 3.9% to 5.6%, and the adder's from 3.7% to 11.5%; the
inverter's and NOR/AOI class's are unchanged.

| class | worst error of a delay value | transition values | largest move at a quarter step | outcome |
|---|---|---|---|---|
| inverter | -1.3% (early sigma of the rise delay at [2, 0], 40,000 samples), every delay value decided | +15.2% (late sigma of the fall transition at [2, 2], 38,000), and the rise transition at [2, 0] undecided (late sigma moved +17.6%, early -10.6%) | +17.6% (late sigma of the rise transition at [2, 0]) | inv_1 keeps its delay LVF tables; the class's transition LVF tables are left out, limit a tenth |
| NOR/AOI | +3.4% (early sigma of a21oi_2 A1->Y's fall delay at [5, 2]), every delay value decided | +32.2% and +12.5% (late sigma of nor2_2's fall transitions at B->Y [1, 1] and A->Y [2, 2]), +11.2% at B->Y [6, 0] whose early sigma moved +5.8%, and a21oi_2's A1->Y [5, 2] and nor2_2's B->Y [1, 1] references smaller than their rule now asks (21,774 and 27,409 samples, against 19,000 and 26,500) | +5.8% | nor2_2 and a21oi_2 keep their delay LVF tables; the class's transition LVF tables are left out, limit a tenth |
| MUX | -5.6% (late sigma of S->Y's rise delay at [2, 2]), undecided: it moved +5.4% at a quarter step | within 5.1% | +5.4% | S->Y is left out; A0->Y and A1->Y are kept, limit a tenth |
| MUX at 0.6 V | +2.1% (S->Y at [0, 1], 72,300 samples) | within 4.0% | -0.3% | every value decided and within 10% |
| adder | +11.5% (early sigma of B->SUM's fall delay at [4, 2], 11,200 samples; +2.4% with terms per point) | within 5.1%, and CIN->COUT's [5, 0] reference smaller than its rule now asks (10,900 samples, against 18,856) | -1.09% | B->SUM is left out on its delay miss; CIN->COUT is kept; the class's transition LVF tables are left out, limit a tenth |
| three-state | no step check | no step check | none | every value undecided: ebufn_8's A->Z and enable arc are left out, and with A->Z the cell |

Results are cached under `build/cache/`, keyed by the SHA-256 of the rendered
deck, the ngspice version line and the content of every included file.

## Library run

The committed library, its LVF index, report and sample were written again at
commit 23a090b by the library run's two commands with `--cells inv_1 nor2_2
a21oi_2 mux2i_1` (fa_1 and ebufn_8 left out of the run, see
`signoff/pending`) and `--jobs 7`: 1137 decks simulated, 993 cached, 8007 s
wall-clock, 34,130 ngspice core-seconds of decks used. The step by spread
refined four tables to a 40th of the transition (nor2_2 A->Y, a21oi_2 B1->Y
and mux2i_1 A1->Y rise delay, mux2i_1 A1->Y fall transition), passed 13,
and did not check 19 (spread of 3% or more, or left out already). The same
four cells are written, with delay LVF tables only, and the delay tables
still hold between grid points at every centre (worst 9.8%). The paragraphs
below describe the run of commit d0fec7f that this one replaced.

The committed library `liberty/tt_025C_1v80.lib`, its LVF index
`liberty/tt_025C_1v80.lvf_index.json`, `reports/tt_025C_1v80.md` and the
sample under `liberty/sample/` and `reports/sample/` were written by
`scripts/characterise --library --jobs 6` at commit d0fec7f, whose header and
report name it: terms chosen per table, transition misses kept to transition
tables, and the class reports above, the adder's with its step check. It ran
28 decks and took 1283 from a cache that stopped runs of commits f51e63c,
b224e00, 4dcd064 and d78ba17 had filled (the last two were stopped while
fa_1's rounds of added index points ran, once to let the adder's report
change which fa_1 arcs run). The report gives the ngspice seconds of every
deck used: 151,694 core-seconds (42.1 core-hours), of which fa_1 took
115,536 (82,170 between grid points), ebufn_8 17,119, mux2i_1 7054, a21oi_2
6305, nor2_2 4702 and inv_1 979. These are wall-clock seconds per deck while
up to fourteen decks and statistics runs shared eight cores, so they overstate
a deck's own cost; even so, from an empty cache the run would take about
5 h 16 min on eight cores, past the four hours of one corner
(`spec:release1:library_run_four_hours`). The price per class from the report
of b135274 was 152, 4893, 6764, 37,176 and 33,018 core-seconds (inverter,
NOR/AOI, MUX, adder, three-state); the adder's came out three times its
price, because fa_1's arcs came back and each ran two rounds of added points.

`signoff run signoff/library.toml` gives SIGNOFF OPEN on it, with only the
presence rows of fa_1 and ebufn_8 open (logic 4 of 4, arcs 73 of 73,
reference passed), and a kit median error of 6.82% over 3236 entries
(signoff's figure). Per cell, recomputed from signoff's reference table
(`build/signoff/library/models/reference.tt_025C_1v80.csv`) as the median of
|own - kit| / |kit|: inv_1 11.3%, nor2_2 4.9%, a21oi_2 6.8% (A1->Y 9.3%,
A2->Y 7.4%, B1->Y 4.9%) and mux2i_1 6.9% (A0->Y 6.2%, A1->Y 8.2%). The
library's whole single-output cells now make three classes with an inverter
and a two-input gate, so Yosys maps `synth/small.v` onto it with ABC's
Liberty mapper (a21oi_2 x3, inv_1 x4, nor2_2 x3, mux2i_1 as `-dont_use`), and
`synth/equiv.tcl` proves the netlist.

Between grid points (the report's section "LVF tables between grid points";
sigma error is the largest of the standard deviation's, early and late
sigma's relative errors at a centre whose cell's corners share a way; round 0
is the first check on the kit's index, "final" the final LVF index):

| arc | delay sigma, worst / median, round 0 | delay, final | points added (slews, loads) | transition sigma, round 0, then final | outcome |
|---|---|---|---|---|---|
| inv_1 A->Y | 17.0% / 1.1% (2 of 72 miss) | 9.8% / 0.4% (0 of 180) | 4, 3 in three rounds | 540.2% / 9.4%, then 309.9% / 4.5% (44 of 176 miss) | written, with delay LVF; transition LVF left out |
| nor2_2 A->Y | 11.4% / 0.9% (1 of 72) | 8.4% / 0.7% (0 of 128) | 2, 2 in two rounds | 241.5% / 4.8%, then 127.9% / 2.5% (33 of 125) | written; transition LVF left out |
| nor2_2 B->Y | 15.2% / 0.9% (3 of 72) | 8.8% / 0.4% (0 of 220) | 4, 5 in two rounds | 124.1% / 6.4%, then 256.9% / 2.7% (41 of 217) | written; transition LVF left out |
| a21oi_2 A1->Y | 14.9% / 1.0% (1 of 72) | 9.0% / 0.7% (0 of 98) | 1, 1 | 68.1% / 4.4%, then 68.1% / 3.9% (23 of 98) | written; transition LVF left out |
| a21oi_2 A2->Y | 7.3% / 1.2% (0 of 72) | the same | 0, 0 | 63.9% / 1.8% (18 of 72) | written; transition LVF left out |
| a21oi_2 B1->Y | 14.6% / 0.9% (3 of 72) | 8.2% / 0.8% (0 of 144) | 3, 2 | 95.1% / 3.7%, then 137.3% / 2.4% (23 of 144) | written; transition LVF left out |
| mux2i_1 A0->Y | 10.1% / 0.9% (1 of 72) | 9.7% / 0.6% (0 of 98) | 1, 1 | 46.7% / 3.8%, then 46.7% / 3.5% (18 of 98) | written; transition LVF left out |
| mux2i_1 A1->Y | 10.1% / 0.9% (1 of 72) | 9.6% / 0.6% (0 of 98) | 1, 1 | 47.7% / 4.1%, then 47.7% / 3.4% (18 of 98) | written; transition LVF left out |
| fa_1 A->COUT | 21.4% / 1.2% (1 of 72) | 30.1% / 0.4% (8 of 198) | 5, 3 in two rounds | 24.8% / 1.5%, then 13.4% / 0.2% | left out: a third round would take its index to 17 x 14 points, past 196 |
| fa_1 B->COUT | 21.1% / 1.3% (3 of 64) | 21.2% / 0.4% (15 of 226) | 5, 5 in two rounds | 15.1% / 2.7%, then 11.3% / 0.2% | left out: 17 x 18 points |
| fa_1 CIN->COUT | 8.3% / 1.1% (0 of 59) | the same | 0, 0 | 27.7% / 4.4% (6 of 52) | passed; out with its cell |
| fa_1 A->SUM | 30.5% / 1.6% (5 of 72) | 25.6% / 0.7% (13 of 154) | 5, 1 | 18.3% / 2.0%, then 11.1% / 1.5% | left out: 22 x 11 points |
| fa_1 CIN->SUM | 22.0% / 1.6% (3 of 72) | 38.9% / 0.9% (45 of 306) | 11, 3 in two rounds | 27.8% / 1.7%, then 37.4% / 0.2% | left out: 34 x 14 points |

mux2i_1's S->Y (its undecided MUX reference), fa_1's B->SUM (its +11.5%
delay reference miss) and ebufn_8's arcs (their undecided three-state
references) were left out before their centres ran. fa_1's arcs also hold
17 to 101 straddling centres each, reported beside the bilinear value. Where
fa_1's rounds added points, its delay misses grew (CIN->SUM from 3 to 45, at
centres the rounds themselves added): its delay spread is not bilinear at the
loads where its output stage changes, and the rounds do not converge there.

The same centres, first check, with terms chosen per point (commit f51e63c's
code) and per table (this code), are set side by side in
`reports/tt_025C_1v80_terms.md` (written by `python -m oxsigma.compare` from
two runs of `scripts/terms_round0 ... --cells a21oi_2 mux2i_1 ebufn_8` at
commit d78ba17 and this library run's report; the per-point class reports
there are those committed at b7fdd41, read with `git show`). Terms per table
changed the worst round-0 sigma error of the delay tables little: ebufn_8's
disable arc 55.0% to 45.6% (7 of 72 miss both ways), A->Z 32.8% to 32.6%,
mux2i_1's S->Y 10.9% to 12.2%, every other arc within 0.1 point. It cut the
transition misses of ebufn_8's enable arc from 17 to 8 (worst 151.3% to
49.9%) and of A->Z from 10 to 7. At ebufn_8's disable arc the plain
200-sample standard deviation at the centre misses its corners' bilinear
value by as much as the fit does (+34.0% against +33.9% at round 0's cell
[2, 5]), so those misses are in the table's shape, not in the estimator.

Centres decided (misses), and the worst and median sigma error, both ways
(from `reports/tt_025C_1v80_terms.md`; "not checked" is an arc that commit
f51e63c's class reports left out before its centres ran):

| arc | table | round 0, terms per point | round 0, terms per table |
|---|---|---|---|
| a21oi_2 A1->Y | delay | not checked | 72 (1 miss), 14.9% / 1.0% |
| a21oi_2 A1->Y | transition | not checked | 72 (20 miss), 68.1% / 4.4% |
| a21oi_2 A2->Y | delay | not checked | 72 (0 miss), 7.3% / 1.2% |
| a21oi_2 A2->Y | transition | not checked | 72 (18 miss), 63.9% / 1.8% |
| a21oi_2 B1->Y | delay | 72 (3 miss), 14.6% / 0.9% | 72 (3 miss), 14.6% / 0.9% |
| a21oi_2 B1->Y | transition | 72 (17 miss), 94.4% / 3.9% | 72 (17 miss), 95.1% / 3.7% |
| ebufn_8 A->Z | delay | 72 (3 miss), 32.8% / 0.9% | 72 (3 miss), 32.6% / 0.7% |
| ebufn_8 A->Z | transition | 72 (10 miss), 37.5% / 1.1% | 69 (7 miss), 37.5% / 0.8% |
| ebufn_8 TE_B->Z:disable | delay | 72 (7 miss), 55.0% / 1.2% | 72 (7 miss), 45.6% / 1.4% |
| ebufn_8 TE_B->Z:enable | delay | 72 (0 miss), 8.1% / 0.7% | 72 (0 miss), 8.1% / 0.7% |
| ebufn_8 TE_B->Z:enable | transition | 72 (17 miss), 151.3% / 1.2% | 63 (8 miss), 49.9% / 1.1% |
| mux2i_1 A0->Y | delay | 72 (1 miss), 10.1% / 0.8% | 72 (1 miss), 10.1% / 0.9% |
| mux2i_1 A0->Y | transition | 72 (16 miss), 46.3% / 3.7% | 72 (16 miss), 46.7% / 3.8% |
| mux2i_1 A1->Y | delay | 72 (1 miss), 10.1% / 0.9% | 72 (1 miss), 10.1% / 0.9% |
| mux2i_1 A1->Y | transition | 72 (16 miss), 47.2% / 4.0% | 72 (16 miss), 47.7% / 4.1% |
| mux2i_1 S->Y | delay | 65 (1 miss), 10.9% / 1.4% | 65 (1 miss), 12.2% / 1.4% |
| mux2i_1 S->Y | transition | 47 (20 miss), 65.0% / 5.5% | 47 (19 miss), 66.1% / 4.8% |

The library holds four of the six cells: inv_1, nor2_2 and a21oi_2 whole,
and mux2i_1 with A0->Y and A1->Y, all without their transition LVF tables.
What is left out stands in `signoff/pending` by name with its figures:

| cell | left out | why |
|---|---|---|
| every written cell | the transition LVF tables of every arc | each class's transition references miss or are undecided (inverter, NOR/AOI, adder, three-state), and every table misses between grid points anyway (design review B-1) |
| mux2i_1 | S->Y | its rise delay reference at [2, 2] is undecided: late sigma moved +5.4% at a quarter of the step |
| fa_1 | the cell | B->SUM's early fall delay sigma at [4, 2] is 11.5% above 11,200 raw samples, so SUM keeps no arc after A->SUM and CIN->SUM miss between grid points within the point budget; A->COUT and B->COUT miss there too, and only CIN->COUT passes |
| ebufn_8 | the cell | every value of the three-state class's report is undecided (no step check), and A->Z's fall delay reference is smaller than its rule now asks |

## Memory of a deck

Every Monte Carlo deck holds up to 2000 devices, about 1.3 GB in ngspice, and
each run sizes its worker pool by the memory free when it starts. Runs that
share the machine must therefore be given `--jobs` so that their decks fit
together (at most 13 on this machine's 24 GB), or the kernel ends one of them
(design review W-2).

## Cost of a deck

The same decks of inv_1 rendered by commit 514ab9a (before this work) and by
commit 108eb78, each run alone on one core with `taskset` while other cores ran
the library run, and timed as the CPU seconds of ngspice plus, for the later
decks, of measuring the crossings from their raw files:

| deck | before | after |
|---|---|---|
| Monte Carlo, 200 instances, per grid point and input edge | 1.55 s (load 9.5 fF, 7 slews, 21.7 s) | 0.46 s (every point, 98 runs, 29.8 s of ngspice and 15.1 s of measuring) |
| nominal, per grid point (25 points from [0, 0]) | 0.50 s (12.4 s) | 0.038 s (0.9 s) |
| nominal, per grid point (24 points from [3, 4]) | 0.40 s (9.7 s) | 0.106 s (2.5 s) |

Most of the cut is the model subset (every deck read the kit's whole section in
about 7 s) and the measurement from raw files instead of 5600 `meas` commands;
the transient step is unchanged. Per 200-sample grid point and input edge, the
library run's Monte Carlo decks (seven at a time on eight cores) took 0.6 s for
inv_1, 2.0 s for nor2_2, 2.7 to 3.2 s for a21oi_2 and mux2i_1, 17 s for fa_1
with one output measured and 22 s with both, and 12 to 24 s for ebufn_8.

## CI step times

`.ci/run` runs the tests beside the sample's characterisation, so that the
second core works while the other step runs one deck at a time. The tests run
in a process group of their own, which `.ci/run` kills and waits for when any
step fails, so no pytest or ngspice run of theirs outlives CI
(`tests/test_ci_run.py` makes the characterisation of a copy fail and looks
for them). `scripts/setup` takes a lock, because both commands call it and
must not install into `build/venv` at once. Each run
below is a clean clone with an empty HOME, confined to two cores with
`taskset`, so the ngspice pool ran two workers as on a two-core machine.

At commit 831d119 the sample still held ebufn_8's TE_B->Z disable arc, and
the sample's fixed centres between grid points and mux2i_1's refined LVF index
had joined it. The whole run took 57 min 43 s (3463 s), 2 min 17 s inside the
60 minutes: install 31 s, characterise 2864 s (5494 ngspice core-seconds, with
the tests beside it, which took 1769 s by pytest's count), synth and sta 4 s,
writer proof 14 s, sigma proof 470 s, pending checks 6 s, `signoff run
signoff/sample.toml` 67 s and `signoff run signoff/library.toml` 7 s. Both
ended SIGNOFF OPEN, open only on pending rows. The disable arc took 2853
ngspice core-seconds of the library run's sample, was out of the sample's
Liberty (its cell has no combinational arc there) and so was not checked
between grid points. It was moved out of the sample to leave more than two
minutes of margin, and `spec:ci:three_state_in_sample` says so.

This release's sample (inv_1 and nor2_2 whole on their final LVF index,
mux2i_1's S->Y) was run at commit 518a090 the same way, on cores 2 and 3:
characterise took 2688 s (182 decks, 4327 ngspice core-seconds by its own
count at the last deck) with the tests beside it (333 tests, 1744 s), and the
run stopped at the writer proof after 2762 s, on a crash that commit fb22a78
mends. The sigma proof, which now reruns its references' first sub-decks at
a quarter of the step, and the two signoff runs did not run on two cores, so
this release has no whole two-core figure (`spec:ci:two_core_hour`). The
same run of fb22a78 on all eight cores (while a two-core run of the last
steps shared two of them for part of it) passed in 1983 s: install 52,
characterise 1385 (tests 1207 beside it), synth and sta 4, writer proof 21
(286 values), sigma proof 432, pending checks 6, signoff sample 78 and
library 5, both SIGNOFF OPEN on pending rows only.

The sample without it, at commit 35880f6, a clean clone with an empty HOME on
cores 2 and 3 while the other cores stood idle:

| step | seconds |
|---|---|
| install (apt packages, virtual environment, PyPI packages) | 40 |
| characterise (`scripts/characterise`, the sample: nominal runs of every side state, index refinement, Monte Carlo and finer-step decks, the LVF index's added points, the fixed centres, the capacitance decks and the statistics; 140 decks, 2382 ngspice core-seconds) | 1569 |
| tests (`scripts/test`, 293 tests and 4 listed misses, beside characterise; 1251 s by pytest's count) | 1253 |
| synth and sta, on the sample and on the committed library (mapping and its SAT proof) | 3 |
| writer proof (151 values, and the 4 nominal values of S->Y's added point [2, 2] not compared) | 9 |
| sigma proof (`prove-sigma` on `tests/cases/sigma_points_ci.json`, 16 values; 65 decks, 648 ngspice core-seconds) | 390 |
| pending checks (sample and library) | 5 |
| `signoff run signoff/sample.toml` whole, with the planted fault | 50 |
| `signoff run signoff/library.toml` whole | 5 |

The whole run took 34 min 32 s (2072 s) and ended with SIGNOFF OPEN for both
configurations, open only on pending rows. A run of commit 99811c6 the same
way took 39 min 52 s (2392 s: characterise 1851 s, tests 1517 s beside it,
sigma proof 434 s), with the same verdicts and the same decks. The between-points check passed on
3 decided tables (1 straddling and 4 left-out transition tables reported). The
run of e3594ab on the same two cores took 40 min 38 s (characterise 1865 s,
tests 1568 s beside it, sigma proof 461 s), while other runs shared the
machine for part of it.

A sample that also held fa_1's CIN->COUT took 7000 core-seconds in a run at commit 108eb78, 3761 of them for
fa_1, which is why the sample holds no fa_1 arc (design review T-4).

The library run's class references are not part of CI. Each report gives the
ngspice core-seconds of every deck it used, as each deck took when it ran.
These are wall-clock seconds per deck while other runs shared the eight cores:

| class report | decks used | ngspice core-seconds of every deck used |
|---|---|---|
| inverter (`reports/tt_025C_1v80_sigma_library_inverter.md`) | 234 | 5,731 |
| NOR/AOI (`reports/tt_025C_1v80_sigma_library_nor_aoi.md`) | 787 | 25,718 |
| MUX (`reports/tt_025C_1v80_sigma_library_mux.md`) | 516 | 10,040 |
| MUX at 0.6 V (`reports/tt_025C_1v80_sigma_library_mux_subthreshold.md`) | 738 | 17,292 |
| adder (`reports/tt_025C_1v80_sigma_library_adder.md`) | 694 | 78,684 |
| three-state (`reports/tt_025C_1v80_sigma_library_three_state.md`) | 548 | 46,185 |

The reference decks that the 2026-12-21 session simulated, each run priced
with `prove-sigma --plan` first and run with `--jobs` so that at most eleven
decks shared the machine:

| run | decks simulated | ngspice core-seconds |
|---|---|---|
| mux2i_1 S->Y at 0.6 V, 30,000 samples, then 72,300 | 128 and 424 | 3,753 and 10,250 |
| ebufn_8 enable rise transition at [6, 3], 14,600 samples | 283 | 11,029 |
| the study's three points (nor2_2 B->Y [1, 1] and [6, 0], inv_1 [2, 2]) | 232 | 5,493 |
| fa_1 B->SUM at [4, 2], 11,200 samples | 160 | 8,308 |
| fa_1 CIN->COUT at [5, 0], 10,900 samples (both side states) | 302, in three runs (two were stopped to change their worker count) | 41,949 |

The test suite (`scripts/test` in the work tree at commit dc3da71, while five
reference decks ran on the other cores) gave 221 passed and 4 listed misses in
981 s.

## Layout

| path | content |
|---|---|
| `oxsigma/` | the package, with the deck templates in `oxsigma/decks/` |
| `sta/`, `synth/` | the OpenSTA and Yosys scripts that CI runs on the written Liberty |
| `signoff/` | the sign-off configurations (`sample.toml` for the CI sample, `library.toml` for the committed library) and the pending list |
| `liberty/`, `reports/` | the committed library, its LVF index (`tt_025C_1v80.lvf_index.json`, written by the library run and naming its command) and its reports, with the committed sample in `liberty/sample/` and `reports/sample/`, each naming the run that made it |
| `doc/design_review.rst` | the project's table of review findings |
| `tests/` | tests, with own inputs in `tests/cases/` and deliberate test bugs in `tests/faults/` |
