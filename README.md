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
| `scripts/characterise` | installs the Python dependencies into `build/venv` and characterises the CI sample (every arc of inv_1 and nor2_2, and mux2i_1's S->Y) on the committed LVF index, with its fixed centres checked between grid points, into `build/lib/sample/tt_025C_1v80.lib` with its report in `build/reports/sample/` |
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
timing group is in the Liberty. The LVF columns count the written arcs that
carry delay and transition LVF tables. The kit median error is the median of
|own - kit| / |kit| against the kit's tables, and the error between grid points
is the worst delay sigma error at a grid-cell centre of the final LVF index.
The specification (section 6) bounds the first at 25% for plain netlists and
the second at 10% relative.

| cell | arcs written | arcs with delay / transition LVF | kit median error | worst delay sigma error between grid points | run |
|---|---|---|---|---|---|
| inv_1 | 1 of 1 | 1 / 0 | 11.3% | 9.8% | library run of 4b338c1, `reports/tt_025C_1v80.md` |
| nor2_2 | 2 of 2 | 2 / 0 | 4.9% | 8.8% | library run of 4b338c1 |
| a21oi_2 | 3 of 3 | 3 / 0 | 6.8% | 9.0% | library run of 4b338c1 |
| mux2i_1 | 2 of 3 (S->Y left out) | 2 / 0 | 6.9% | 9.7% | library run of 4b338c1 |
| fa_1 | 0 of 6 | 0 / 0 | not run | not run | `signoff/pending` |
| ebufn_8 | 0 of 3 | 0 / 0 | not run | not run | `signoff/pending` |

`signoff run signoff/library.toml` gave this library SIGNOFF OPEN, open only on
the presence rows of fa_1 and ebufn_8, with a kit median error of 6.82% over
3236 entries (the per-cell medians above are of the same entries). The sigma
tables of nor2_2's A->Y and mux2i_1's A1->Y are judged by references run at
their tables' own step (a 40th of the transition). mux2i_1's S->Y is left out:
its rise delay sigma at [2, 2] is within 10% of a reference at a 40th, but its
mean shift there misses the raw samples.
Timed paths of two to four cells (inv_1 and nor2_2) from input slews of 0.01
to 1.5 ns, timed by OpenSTA on this library, are within 5.2% of ngspice runs
of the same netlists in all 34 cases run (the specification, section 6, bounds
a path at 10%; library run of 4b338c1, `doc/runs.md`). Each input pin's capacitance there is the charge to the input's
delay threshold, and `tests/test_timed_path.py` holds 18 of the cases.
The error between grid points in the table is measured at the geometric centre
of each grid cell only. Inside inv_1's last LVF cell, at slew 0.863 ns and load
0.125 pF, the written fall delay's standard deviation is 11.5% and its early
sigma 12.2% above a raw reference of 40,000 samples, and its late sigma 8.8%
(`reports/tt_025C_1v80_between_reference.md`, made by `prove-between`). The two
misses are listed misses of `tests/test_between_reference.py`.
Every written arc's transition LVF tables are left out, because they miss
between grid points and every class's transition references miss. Each stands
in `liberty/tt_025C_1v80.omitted` and `signoff/pending`. The committed LVF
index, `liberty/tt_025C_1v80.lvf_index.json`, was written by the same library
run of 4b338c1, as its `generated_by` note says. It holds entries for inv_1,
nor2_2, a21oi_2 and mux2i_1 only (eight arcs passed, mux2i_1's S->Y not
checked) and none for fa_1 or ebufn_8. `doc/runs.md` gives the run's figures
and cost.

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
