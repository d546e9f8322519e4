# OxSigmaPredict

OxSigmaPredict characterises sky130_fd_sc_hd cells under the kit's transistor
mismatch and writes Liberty with LVF tables. For every arc it runs ngspice
Monte Carlo decks of the cell under `tt_mm`, fits the 200 samples of each grid
point as a polynomial in the threshold shifts that the kit drew for each
transistor, and writes nominal NLDM tables beside the mean shift, standard
deviation, skewness and early and late sigma of every delay and transition.
The LVF tables are checked between their grid points and against raw
references of many more samples, and an arc or table that misses is left out of
the Liberty and stands in `signoff/pending` by name. This is Release 1, the
direct characteriser (the specification, section 3), on the six cells of the
specification at the shipped corner `tt_025C_1v80`: inv_1, nor2_2, a21oi_2,
mux2i_1, the full adder fa_1 and the three-state buffer ebufn_8. The documents
in `doc/` give the characterisation method, the runs and studies behind the
committed files, CI and the package commands.

## Commands

On a fresh machine with the tools below, these two commands do all the set-up:

| command | what it does |
|---|---|
| `scripts/characterise` | installs the Python dependencies into `build/venv` and characterises the CI sample (inv_1's A->Y and nor2_2's A->Y) on the committed LVF index, with its fixed centres checked between grid points, into `build/lib/sample/tt_025C_1v80.lib` with its report in `build/reports/sample/` |
| `scripts/test` | installs the same and runs the tests (`pytest`), some of which run ngspice |

The library run is `scripts/characterise --library [--jobs N]`. It
characterises every built cell into `liberty/`, with its LVF index and its
report in `reports/`, and then the sample from the same cache into
`liberty/sample/` and `reports/sample/`. It is resumable from its cache.

`.ci/run` is CI. It runs both commands side by side, maps and times a small
design with Yosys and OpenSTA on the sample and on the committed library,
proves the sample's writer and sigma tables, runs signoff on the sample and on
the committed library, and prints `signoff/pending`. The package commands
(`python -m oxsigma characterise`, `prove-writer`, `prove-sigma`,
`grid-reference`, `check-pending`, `index-outcomes`) are described in Package
commands, and CI in Continuous integration.

## Tools it needs

| tool | use |
|---|---|
| ngspice (45) | every simulation, in batch mode |
| the sky130A kit in `$PDK_ROOT` | the cells' SPICE netlists, LEF, the shipped Liberty header and grids, and `libs.tech/combined` device models |
| Python 3.11 or later with venv, and numpy, scipy, lmfit, liberty-parser and pytest from PyPI | the package and its tests, installed by both commands at the versions of `pyproject.toml` |
| OpenSTA (`sta`) and Yosys | reading, timing and mapping with the written Liberty |
| `signoff` | the project's sign-off (the specification, section 9). It rereads the Liberty, compares it with the kit's tables and simulates delays and slews again. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. What is not met yet stands in `signoff/pending`, which CI prints. |

`.ci/run` also installs `python3-venv`, `patch` and `util-linux` with apt-get
and needs `git` on the path.

## Results

The table gives the committed library `liberty/tt_025C_1v80.lib`, one row per
cell of the specification at `tt_025C_1v80`. An arc counts as written when its
timing group is in the Liberty, and the LVF columns count the delay and
transition tables that carry LVF. The kit median error is the median of
|own - kit| / |kit| against the kit's tables (bound 25% for plain netlists).
The error between grid points is the worst delay sigma error of a written
table at its checks in the cells of the final LVF index, each at the point
where a first-order scan puts the bilinear error largest; each class's bound
is 10% less its estimator's error at the raw references (the specification,
section 6, and the method, section "LVF tables between grid points").

| cell | arcs written | delay / transition tables with LVF | kit median error | worst delay sigma error between grid points (bound) | run |
|---|---|---|---|---|---|
| inv_1 | 1 of 1 | 2 of 2 / 0 of 2 | 11.3% | 8.1% (8.74%) | library run of a03e465, `reports/tt_025C_1v80.md` |
| nor2_2 | 2 of 2 | 4 of 4 / 0 of 4 | 4.9% | 6.5% (6.58%) | library run of a03e465 |
| a21oi_2 | 3 of 3 | 6 of 6 / 0 of 6 | 6.8% | 6.6% (6.58%, within it before rounding) | library run of a03e465 |
| mux2i_1 | 2 of 3 (S->Y left out) | 4 of 4 / 0 of 4 | 6.9% | 5.9% (5.95%) | library run of a03e465 |
| fa_1 | 0 of 6 | 0 / 0 | not run | not run | `signoff/pending` |
| ebufn_8 | 0 of 3 | 0 / 0 | not run | not run | `signoff/pending` |

`signoff run signoff/library.toml` gave this library SIGNOFF OPEN, open only on
the presence rows of fa_1 and ebufn_8, with a kit median error of 6.82% over
its entries (run on the Liberty of the library run of a03e465). Its nominal
tables and pin capacitances are those of the library of 4b338c1, on which
timed paths of two to four cells (inv_1 and nor2_2) were within 5.2% of
ngspice in all 34 cases run (bound 10%; `doc/runs.md`), 18 of them in
`tests/test_timed_path.py`. Every delay table of the four cells carries its LVF
tables. Every transition LVF table is left out, because they miss between grid
points and every class's transition references miss. Each left-out table and
mux2i_1's S->Y stand in `liberty/tt_025C_1v80.omitted` and `signoff/pending`.
Raw references at eleven points inside the LVF cells of inv_1, nor2_2 B->Y and
a21oi_2 B1->Y hold the written delay tables within 8.2%
(`reports/tt_025C_1v80_between_reference.md`, made by `prove-between`), where
the library of 4b338c1 was 12.2% off at one of inv_1's points and that of
10c9b48 left nor2_2 B->Y's rise delay and a21oi_2 B1->Y's delay tables out.
`doc/runs.md` gives the runs, their figures and their cost.

## Layout

| path | content |
|---|---|
| `oxsigma/` | the package, with the deck templates in `oxsigma/decks/` |
| `scripts/` | the two commands, the set-up they share and `terms_round0` |
| `.ci/run` | CI |
| `sta/`, `synth/` | the OpenSTA and Yosys scripts that CI runs on the written Liberty |
| `signoff/` | the sign-off configurations (`sample.toml` for the CI sample, `library.toml` for the committed library) and the pending list |
| `liberty/`, `reports/` | the committed library, its LVF index and its reports, with the committed sample in `liberty/sample/` and `reports/sample/`, each naming the run that made it |
| `doc/method.md` | the characterisation method |
| `doc/runs.md` | runs and studies |
| `doc/ci.md` | continuous integration |
| `doc/commands.md` | package commands |
| `doc/design_review.rst` | the project's table of review findings |
| `tests/` | tests, with own inputs in `tests/cases/` and deliberate test bugs in `tests/faults/` |
| `build/` | made by the commands and not committed: the virtual environment, the cache, the CI sample and signoff's output |
