# Package commands

The README's two commands wrap the package. The package runs from this tree as
`build/venv/bin/python -m oxsigma`, once `scripts/characterise` or
`scripts/test` has set up `build/venv`.

## The library run

`scripts/characterise --library [--jobs N]` characterises every built cell at
`tt_025C_1v80` into `liberty/tt_025C_1v80.lib`. It checks its LVF tables at
every grid-cell centre and writes each arc's LVF index to
`liberty/tt_025C_1v80.lvf_index.json`, with its report in
`reports/tt_025C_1v80.md`. It then writes the sample from the same cache into
`liberty/sample/` and `reports/sample/`, so the committed library and the
committed sample come from one commit. The run is resumable, and a killed run
starts again from its cache. Both this run and the CI sample print one line per
finished deck to standard error, with the decks done and left and the ngspice
core-seconds so far.

Further arguments of `scripts/characterise` go to `oxsigma characterise`
(`--jobs N`, `--offline`, and `--bootstrap`, which adds the estimator's
bootstrap to the report).

## Naming arcs

A `--cells` item is CELL for every arc of a cell, or CELL:ARC[,ARC] for some.
An ARC is one of:

- PIN, for the arcs from a pin,
- PIN/OUTPUT, for those to one output,
- PIN/OUTPUT/KIND, for one timing type (combinational, enable or disable).

For example `fa_1:CIN/COUT` and `ebufn_8:TE_B/Z/disable`.

## Commands

Characterise a corner, with the class reports of the sigma proof, an output
folder for the Liberty and one for the report, and either writing the LVF index
or reading one (with a list of centres to check):

    python -m oxsigma characterise --corner tt_025C_1v80 --cells inv_1 nor2_2:A \
        --sigma-report reports/tt_025C_1v80_sigma_library_inverter.json ... [--out DIR] [--reports DIR] \
        [--jobs N] [--bootstrap] [--offline] [--lvf-index-out FILE | --lvf-index FILE [--centres FILE]]

Prove the written tables against statistics of the cached samples at fixed
points:

    python -m oxsigma prove-writer --corner tt_025C_1v80 --cells inv_1 nor2_2:A \
        --lib build/lib/sample/tt_025C_1v80.lib --points tests/cases/writer_points.json \
        --omitted build/lib/sample/tt_025C_1v80.omitted --lvf-index liberty/tt_025C_1v80.lvf_index.json \
        --sigma-report reports/tt_025C_1v80_sigma_library_inverter.json ...

Prove the sigma tables against raw references, as CI does, or for one class of
the library run, with `--plan` to print what each reference's rule asks without
running it and `--raw-from` to take the raw figures from a committed report:

    python -m oxsigma prove-sigma --corner tt_025C_1v80 --points tests/cases/sigma_points_ci.json [--plan]
    python -m oxsigma prove-sigma --corner tt_025C_1v80 --points tests/cases/sigma_points_library_mux.json \
        --class MUX --name tt_025C_1v80_sigma_library_mux [--jobs N] [--plan] \
        [--raw-from reports/tt_025C_1v80_sigma_library_mux.json]

Judge a written Liberty's delay LVF tables between their grid points: at each
point, a raw reference of the way of greatest nominal delay there, with the
sigma proof's seeds, step check and size rule, against the bilinear value of the
written `ocv_std_dev_cell_*` and early and late `ocv_sigma_cell_*` tables. A
point whose delay LVF tables the Liberty leaves out still runs its reference,
and its rows miss as absent. The report names the Liberty's digest, and
`tests/test_between_reference.py` refuses it for another Liberty:

    python -m oxsigma prove-between --corner tt_025C_1v80 --lib liberty/tt_025C_1v80.lib \
        --points tests/cases/between_points.json --name tt_025C_1v80_between_reference --reports reports [--jobs N]

Run the directed grid that is the reference of the estimator at inv_1's points:

    python -m oxsigma grid-reference --corner tt_025C_1v80 --cell inv_1 --arc A-\>Y \
        --points tests/cases/grid_points_inverter.json --share 160 [--name NAME] [--jobs N]

Check `signoff/pending` against the `.omitted` list of a Liberty run. Every
cell and arc that the list leaves out must stand in `signoff/pending`:

    python -m oxsigma check-pending signoff/pending --omitted build/lib/sample/tt_025C_1v80.omitted --name sample

Give an LVF index written before it carried outcomes each arc's outcome, from
its run's report and `.omitted` list:

    python -m oxsigma index-outcomes --lvf-index liberty/tt_025C_1v80.lvf_index.json \
        --report reports/tt_025C_1v80.md --omitted liberty/tt_025C_1v80.omitted

`scripts/terms_round0` runs the first check between grid points with the terms
chosen per point or per table, for the comparison in Runs and studies, section
"Terms per point and per table".
