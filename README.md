# OxSigmaPredict

OxSigmaPredict characterises sky130_fd_sc_hd cells under the kit's transistor
mismatch and writes Liberty with LVF tables. It runs ngspice Monte Carlo decks
of each cell under `tt_mm`, fits a log-normal to the 200 samples of every grid
point, and writes nominal NLDM tables beside the mean shift, standard
deviation, skewness and early and late sigma of every delay and transition.

This is Release 1, the direct characteriser, on its first two cells
(`sky130_fd_sc_hd__inv_1` and `sky130_fd_sc_hd__nor2_2`) at the shipped corner
`tt_025C_1v80`. What is not built yet stands in `signoff/pending`.

## Commands

On a fresh machine with the tools below, these two commands do all the set-up:

| command | what it does |
|---|---|
| `scripts/characterise` | installs the Python dependencies into `build/venv` and writes `build/lib/tt_025C_1v80.lib`, with its report in `build/reports/` |
| `scripts/test` | installs the same and runs the tests (`pytest`), some of which run ngspice |

`.ci/run` runs both, then maps a small design with Yosys, times it with
OpenSTA, proves the writer against the cache and runs `signoff run
signoff/oxsigma.toml` whole on the Liberty it has just written.

The package runs from this tree as `build/venv/bin/python -m oxsigma`:

    python -m oxsigma characterise --corner tt_025C_1v80 --cells inv_1 nor2_2 [--jobs N]
    python -m oxsigma prove-writer --corner tt_025C_1v80 --cells inv_1 nor2_2 \
        --lib build/lib/tt_025C_1v80.lib --points tests/cases/writer_points.json
    python -m oxsigma check-pending signoff/pending --omitted build/lib/tt_025C_1v80.omitted

## Tools it needs

| tool | use |
|---|---|
| ngspice (45) | every simulation, in batch mode |
| the sky130A kit in `$PDK_ROOT` | the cells' SPICE netlists, LEF, the shipped Liberty header and grids, and `libs.tech/combined` device models |
| Python 3 with venv, and numpy, scipy, lmfit, liberty-parser and pytest from PyPI | the package and its tests |
| OpenSTA (`sta`) and Yosys | reading, timing and mapping with the written Liberty |
| `signoff` | the project's sign-off. It rereads the Liberty, compares it with the kit's tables and simulates delays and slews again. Only a last line of `SIGNOFF PASS` is signed off. |

## How a corner is characterised

Each arc is a bench: the switching pin, the side pins at the level that
sensitises the arc, and the output. Arcs, senses and the function string come
from a switch-level reading of the kit's transistor netlist and are checked
against the function string of the kit's Liberty. Thresholds, units and the
index grids come from the shipped Liberty header, read with liberty-parser.

A mismatch-free deck (`tt`) runs every grid point first. Its delays and
transitions size each point's window and time step. The index is then checked
between its points: at the middle of every interval, and at the centre of every
cell, a nominal run is compared with the bilinear value of the table, and an
interval is split where the table misses 80% of the arc bound (5% or 2 ps).

The Monte Carlo decks hold 200 instances of the cell under `tt_mm` with
`.option seed=11`, so every instance is one mismatch sample, at most 2000
transistors a deck. A deck covers the slews of one load, and every deck of a
bench draws exactly the same samples, which the decks' `delvto` probes show.
Each edge runs its own `tran`, which stops once every output has switched, and
`.measure` gives each output crossing and transition. A sample that does not
cross within its window is run once more with a window four times longer. A
point that still has a failed sample gets no value. A cell with such a point,
or with a nominal table that still misses between points after three rounds of
refinement, is left out of the Liberty and written with its reason to
`build/lib/CORNER.omitted`, and CI fails unless `signoff/pending` names it.

Delays are fitted as a log-normal in log space after adding the time from the
start of the input ramp to its threshold, because on slow ramps the delay
itself is often negative. Transitions are fitted as they are. The mean shift,
standard deviation, skewness and 3-sigma early and late sigma follow from the
fitted m and s, and the report gives the sample moments and the bootstrap 95%
half-width of each sigma estimator beside them.

Results are cached under `build/cache/`, keyed by the SHA-256 of the rendered
deck, the ngspice version line and the content of every included file.

## CI step times

Measured by `.ci/run` on a clean clone whose tree equals commit 933236e (the
"Liberty sample and report" commit) with an empty HOME, confined to two cores
with `taskset -c 0,1`, so the ngspice pool ran two workers as on a two-core
machine. The whole run took 33 min 15 s.

| step | seconds |
|---|---|
| install (apt packages, virtual environment, PyPI packages) | 42 |
| tests (`scripts/test`, 74 tests; most of the time goes to the two test files that run ngspice) | 171 |
| characterise (`scripts/characterise`, nominal, index refinement and Monte Carlo decks) | 1733 |
| synth (Yosys) | 0 |
| sta (OpenSTA, twice) | 0 |
| writer proof | 10 |
| pending check | 1 |
| signoff (`signoff run` whole, with the planted fault) | 38 |

Of the characterise step, the 21 Monte Carlo decks took 1910 s and the
nominal and refinement decks 1231 s, summed per deck while two ran at a time.
A two-core machine like this one therefore runs CI in about 35 minutes, within
the 60 minutes that the OxSigmaPredict specification (section 8) allows.

## Layout

| path | content |
|---|---|
| `oxsigma/` | the package, with the deck templates in `oxsigma/decks/` |
| `sta/`, `synth/` | the OpenSTA and Yosys scripts that CI runs on the written Liberty |
| `signoff/` | the sign-off configuration and the pending list |
| `reports/`, `liberty/` | committed short reports and Liberty samples, each naming the run that made it |
| `doc/design_review.rst` | the project's table of review findings |
| `tests/` | tests, with own inputs in `tests/cases/` and deliberate test bugs in `tests/faults/` |
