"""The model subset gives a deck the same values as the kit's library, and refuses what it cannot find."""

import pytest

from oxsigma import cells, decks, libread, measure, models, montecarlo, ngspice

DEVICES = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]


def _run(kit, corner, folder, library):
    cell, netlist, grids, _ = montecarlo.describe(kit, corner, "inv_1")
    bench = decks.bench_for(cell, cells.arcs(cell)[0], kit.full_name)
    thresholds = decks.Thresholds.from_header(libread.read_header(kit.liberty("tt_025C_1v80")))
    point = decks.Point(0, 0.05, 0.005, 25.0, 1.8)
    edges = decks.planned(point, thresholds, {1: 2e-11, 2: 3e-11}, {1: 2e-11, 2: 3e-11}, 10)
    deck = decks.render_montecarlo(bench, [point], {0: edges}, thresholds, library, "tt_mm", "cell.sp", 11, 3)
    folder.mkdir()
    (folder / "cell.sp").write_text(netlist)
    if library == decks.MODELS:
        (folder / decks.MODELS).write_text(models.subset(kit.models, "tt_mm", DEVICES))
    result = ngspice.run(deck, folder)
    values, failed = measure.measure(folder, decks.deck_measurements(bench, [point], {0: edges}, thresholds, 3))
    return result.probes, values, failed


def test_a_deck_on_the_subset_gives_the_values_of_the_kit_library(kit, corner, tmp_path, needs_ngspice):
    full = _run(kit, corner, tmp_path / "kit", str(kit.models))
    subset = _run(kit, corner, tmp_path / "subset", decks.MODELS)
    assert len(full[0]) == 6 and len(full[1]) == 12 and not full[2]
    assert subset == full


def test_the_subset_keeps_only_the_named_devices(kit):
    text = models.subset(kit.models, "tt_mm", DEVICES)
    heads = [line.split()[1].lower() for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert sorted(heads) == DEVICES
    assert text.splitlines()[2] == ".lib tt_mm" and text.rstrip().endswith(".endl tt_mm")


def test_a_device_that_the_section_lacks_is_refused(kit):
    with pytest.raises(models.ModelError, match="defines no subcircuit sky130_fd_pr__nokit"):
        models.subset(kit.models, "tt_mm", DEVICES + ["sky130_fd_pr__nokit"])


def test_a_section_that_the_library_lacks_is_refused(kit):
    with pytest.raises(models.ModelError, match="has no section 'nokit_mm'"):
        models.subset(kit.models, "nokit_mm", DEVICES)


def test_a_missing_include_is_refused(tmp_path):
    library = tmp_path / "lib.spice"
    library.write_text(".lib tt\n.include missing.spice\n.endl tt\n")
    with pytest.raises(models.ModelError, match="cannot read model file"):
        models.subset(library, "tt", DEVICES)
