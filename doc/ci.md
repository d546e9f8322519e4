# Continuous integration

CI characterises a fixed sample of arcs on every landing, checks it the way the
library run is checked, and runs signoff on the sample it has just written and
on the committed library. `.ci/run` does all of it on a fresh machine that has the
tools of the README. The specification (section 8) asks that CI end within 60
minutes. The measured step times are in Runs and studies, section "CI step
times".

## The sample

The CI sample is fixed here and in `scripts/characterise`. It holds inv_1's
A->Y and nor2_2's A->Y at `tt_025C_1v80`, on the committed LVF index, with the
input pin capacitances of the two cells. nor2_2's B->Y and mux2i_1's S->Y left
it when the refined LVF index took the sample past CI's 60 minutes
(`spec:ci:nor2_2_b_and_mux_select_in_sample`), and fa_1 and ebufn_8 have no arc
in it, because of their cost (`spec:ci:fa_1_in_sample` and
`spec:ci:three_state_in_sample` in `signoff/pending`). Their sub-decks run in CI only in the tests
(`tests/test_full_adder.py`, `tests/test_three_state.py`).

The sample applies the library run's class reports and LVF index as the library
does. The sample's Liberty holds inv_1 whole and nor2_2 with its A->Y alone,
with their delay LVF tables and without their transition LVF tables. In the sample, the step by spread checks the delay
tables only, since the class reports leave every transition LVF table out
already.

CI checks the cells of `tests/cases/centres_ci.json` between grid points, as
the characterisation method, section "Cells checked in CI", describes.

The sigma proof of CI is given the same class reports (`prove-sigma
--sigma-report`), so that it proves the statistics that the sample's Liberty
run made, from that run's cached decks. The hinge terms run on inv_1's
transition tables there and at the 0.6 V point. The step check of a transition
table does not run in CI, since every one is left out before it.
`tests/test_directed.py` runs a directed deck against a Monte Carlo deck at
inv_1's point [2, 0].

## Steps of .ci/run

1. Install `python3-venv`, `patch` and `util-linux` with apt-get, check that
   ngspice, sta, yosys, signoff, git, setsid and flock are on the path, and set
   up `build/venv`.
2. Run `scripts/test` beside `scripts/characterise` (the CI sample).
3. Map `synth/small.v` with Yosys and time it with OpenSTA, on the sample and
   on the committed library.
4. Prove the sample's writer against the cache (`prove-writer`, at the kit
   points of `tests/cases/writer_points.json`, so that every nominal value
   there is compared as well) and its sigma tables, mean shifts and skewnesses
   against raw references (`prove-sigma`). The sigma proof fails where no point
   resolves the mean shift or the skewness to a factor of 2, and inv_1's point
   at 0.6 V resolves both.
5. Check `signoff/pending` against the `.omitted` lists of the sample and of
   the library (`check-pending`), each left-out arc or table under a row that
   quotes its reason.
6. Run `signoff run signoff/sample.toml` (the sample CI has just written, with
   its planted fault and a [[rebuilt]] entry against `liberty/sample/`) and
   `signoff run signoff/library.toml` (the committed library), both whole.
7. Print the time of every step, the last line of each signoff run and
   `signoff/pending`.

The tests run beside the sample's characterisation, so that the second core
works while the other step runs one deck at a time. They run in a process group
of their own, which `.ci/run` kills and waits for when any step fails, so no
pytest or ngspice run of theirs outlives CI (`tests/test_ci_run.py` makes the
characterisation of a copy fail and looks for them). `scripts/setup` takes a
lock, because both commands call it and must not install into `build/venv` at
once.

Only a last line of `SIGNOFF PASS` is signed off. A last line of SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`. signoff exits 0
on it, so CI does not fail on a pending row, and it prints `signoff/pending` at
its end so that what is not met is seen on every run.

## Mapping

Yosys maps with ABC's Liberty mapper and passes every cell with a left-out arc
as `-dont_use`, because ABC stops on an input without a timing arc. ABC also
needs three classes of whole single-output cells with a two-input AND or OR and
an inverter among them. On two cells it stops with "The current library is not
available" (`tests/test_mapping.py`). The committed library has them (inv_1,
nor2_2 and a21oi_2) and is mapped by ABC's Liberty mapper.

A Liberty short of that, such as the CI sample's with inv_1 whole and nor2_2's A->Y alone, is
mapped to ABC's NOR and NOT gates, which a techmap written from the Liberty
names. The NOR is nor2_2, or mux2i_1 with S and A1 on one input and A0 on the
other. The NOT is inv_1, or the NOR cell with its inputs tied, a whole cell
first. `synth/run.sh` says which, and `synth/equiv.tcl` proves every mapped
netlist against `synth/small.v` by SAT, reading each cell's function from the
Liberty.
